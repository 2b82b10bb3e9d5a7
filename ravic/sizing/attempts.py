"""Counter topologies tried before the pulsed cascode, rerun on the schematic for doc/counter_sky130.md.

Both fill INC through M_TX itself, so that M_TX's threshold sets INC's start as well as its end
level: INC is reset to VSS, TX carries V_GAIN during the count and V_TX during the transfer, and a
switch holds M_TX's drain at V_R during the count as the source of that fill. The cascode's gate is
pulsed and closed by Q like M_TX's. "reset" puts the held drain on the cascode's source, so CASN
is reset in every count. "split" puts a second, weaker device with the cascode's gate between the
two, so the cascode's source keeps its level from count to count. "ratio" is the adopted counter
with C_INC : C_INT = 4 : 5, run through the project's own short form.

    python3 -m ravic.sizing.attempts reset      step at the top, middle and bottom of the swing
    python3 -m ravic.sizing.attempts split      the same, and the spread over 20 mismatch samples
    python3 -m ravic.sizing.attempts ratio      equation (3)'s slope at tt and slow_hot against 0.8
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ravic.sizing import runner

ROOT = runner.ROOT
WORK = ROOT / "build" / "attempts"
NFET, PFET, MIM = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"
CYCLE = 10e-9
READ = 9.95e-9
COUNTS = 8
SAMPLES = 20

# per topology: device sizes in um, bias levels in V
SIZES = {
    "reset": dict(w_tx=0.42, l_tx=0.8, w_cas=0.6, l_cas=0.5, v_tx=0.95, v_cas=1.2, v_r=1.0),
    "split": dict(w_tx=0.42, l_tx=0.8, w_cas=1.0, l_cas=1.0, v_tx=0.95, v_cas=1.2, v_r=0.55, w_split=0.42, l_split=0.15),
}

# cycle in ns: (rise, fall) of each pulse
PULSES = {"RST_INC": (0.05, 2.0), "CNT": (2.9, 4.7), "FILL": (2.9, 4.55), "TXB": (4.9, 9.75), "CAS": (5.1, 9.55)}


class AttemptError(RuntimeError):
    pass


def subcircuit(kind, sizes):
    s = sizes
    lines = [
        f".subckt attempt RST_INC Q CNT TX V_R CAS VDD VSS",
        f"XMQN Q_B Q VSS VSS {NFET} w=0.42 l=0.15",
        f"XMQP Q_B Q VDD VDD {PFET} w=0.84 l=0.15",
        f"XMRI INC RST_INC VSS VSS {NFET} w=0.42 l=0.15",
        f"XMTGN TX Q GTX VSS {NFET} w=0.42 l=0.15",
        f"XMTGP TX Q_B GTX VDD {PFET} w=0.42 l=0.15",
        f"XMOFF GTX Q_B VSS VSS {NFET} w=0.42 l=0.15",
        f"XMCGN CAS Q GCAS VSS {NFET} w=0.42 l=0.15",
        f"XMCGP CAS Q_B GCAS VDD {PFET} w=0.42 l=0.15",
        f"XMCOFF GCAS Q_B VSS VSS {NFET} w=0.42 l=0.15",
        f"XMTX CASN GTX INC VSS {NFET} w={s['w_tx']} l={s['l_tx']}",
        f"XMHOLD CASN CNT V_R VSS {NFET} w=0.42 l=0.15",
        f"XCINC INC VSS {MIM} w=2 l=2 m=2",
        f"XCINT INT VSS {MIM} w=2 l=2 m=5",
    ]
    if kind == "reset":
        lines.append(f"XMCAS INT GCAS CASN VSS {NFET} w={s['w_cas']} l={s['l_cas']}")
    elif kind == "split":
        lines.append(f"XMSPLIT CASB GCAS CASN VSS {NFET} w={s['w_split']} l={s['l_split']}")
        lines.append(f"XMCAS INT GCAS CASB VSS {NFET} w={s['w_cas']} l={s['l_cas']}")
        # keeps the CAS edges from driving the held node below VSS
        lines.append(f"XMCC VDD CASB VDD VDD {PFET} w=1 l=1")
    else:
        raise AttemptError(f"no topology {kind!r}")
    return "\n".join(lines + [".ends"]) + "\n"


def source(name, node, reference, level, counts):
    points = []
    rise, fall = PULSES[name]
    for count in range(counts + 1):
        start = count * CYCLE
        points += [(start + rise * 1e-9, "0"), (start + (rise + 0.1) * 1e-9, level),
                   (start + fall * 1e-9, level), (start + (fall + 0.1) * 1e-9, "0")]
    text = " ".join(f"{time:.5e} {value}" for time, value in points)
    return f"V{name} {node} {reference} PWL(0 0 {text})\n"


def deck(kind, sizes, v_gain, start, counts=COUNTS):
    """Counted cycles from INT at `start`; INT's fall is read after each count, 9.95 ns into its cycle."""
    text = f"* counter attempt {kind}\n" + subcircuit(kind, sizes)
    text += f".param v_gain={v_gain} v_tx={sizes['v_tx']} v_cas={sizes['v_cas']} v_r={sizes['v_r']}\n"
    text += "Vdd VDD 0 {vdd}\nVss VSS 0 0\nVr V_R 0 {v_r}\nVq Q 0 {vdd}\n"
    text += source("RST_INC", "RST_INC", "0", "{vdd}", counts)
    text += source("CNT", "CNT", "0", "{vdd}", counts)
    text += source("FILL", "FILL", "0", "{v_gain}", counts)
    text += source("TXB", "TX", "FILL", "{v_tx}", counts)
    text += source("CAS", "CAS", "0", "{v_cas}", counts)
    text += "Xdut RST_INC Q CNT TX V_R CAS VDD VSS attempt\n"
    text += f".ic v(xdut.int)={start}\n"
    text += ".options reltol=1e-6 vntol=1e-7 abstol=1e-13 method=gear\n"
    reads = [READ + CYCLE * count for count in range(counts)]
    text += ".control\nset num_threads=1\n"
    text += f"tran 20p {counts * CYCLE + 0.5e-9:.5e} 0 20p\n"
    # meas keeps about seven digits, so INT is read from its start
    text += f"let rise = {start} - v(xdut.int)\n"
    for index, time in enumerate(reads):
        text += f"meas tran read_{index} find rise at={time:.5e}\n"
    return text + ".endc\n.end\n"


def last_step(kind, sizes, corner, v_gain, start, folder, seed=None):
    result = runner.run(deck(kind, sizes, v_gain, start), corner, folder, seed=seed)
    falls = [result[f"read_{index}"] for index in range(COUNTS)]
    return falls[-1] - falls[-2]


def calibrate(kind, sizes, corner, target, folder):
    """V_GAIN at which the settled step at mid-swing is `target`; the step falls as V_GAIN rises."""
    start = corner.vdd - 0.5 + COUNTS * target

    def error(v_gain):
        step = last_step(kind, sizes, corner, v_gain, start, folder)
        return math.log(max(step, 1e-9) / target)

    low, high = sizes["v_tx"] - 0.3, sizes["v_tx"] + 0.4
    at_low, at_high = error(low), error(high)
    if not (at_low > 0 > at_high):
        raise AttemptError(f"{kind} at {corner.name}: no V_GAIN between {low} and {high} V gives {target * 1e3:g} mV")
    for _ in range(30):
        middle = low + (high - low) * at_low / (at_low - at_high)
        middle = min(max(middle, low + 0.05 * (high - low)), high - 0.05 * (high - low))
        at_middle = error(middle)
        if abs(at_middle) < 0.003:
            return middle
        if at_middle > 0:
            low, at_low = middle, at_middle
        else:
            high, at_high = middle, at_middle
    raise AttemptError(f"{kind} at {corner.name}: calibration to {target * 1e3:g} mV did not converge")


def swing_profile(kind, corner_name="tt", target=1e-3):
    corner = runner.corners()[corner_name]
    sizes = SIZES[kind]
    folder = WORK / kind / corner_name
    v_gain = calibrate(kind, sizes, corner, target, folder / "calibrate")
    steps = []
    for name, level in (("top", corner.vdd - 0.02), ("middle", corner.vdd - 0.5), ("bottom", corner.vdd - 0.98)):
        steps.append(last_step(kind, sizes, corner, v_gain, level + COUNTS * target, folder / name))
    return v_gain, steps


def spread(kind, target, jobs, corner_name="tt"):
    corner = runner.corners()[corner_name]
    sizes = SIZES[kind]
    folder = WORK / kind / f"spread_{target * 1e3:g}mV"
    v_gain = calibrate(kind, sizes, corner, target, folder / "calibrate")
    start = corner.vdd - 0.5 + COUNTS * target
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(last_step, kind, sizes, corner, v_gain, start, folder / f"seed_{seed}", seed)
                for seed in range(1, SAMPLES + 1)]
        steps = np.array([run.result() for run in runs])
    return v_gain, float(steps.mean()), float(steps.std(ddof=1) / steps.mean())


# the ratio attempt's bias, in V
RATIO_BIAS = {"v_tx": 0.85, "v_cas": 1.05, "tx_ns": 5.0, "v_gain_lo": 0.0, "v_gain_hi": 0.455, "prime_cycles": 16}


def ratio_slopes(jobs):
    """Slope of the step against V_GAIN between the 10- and 30-step settings with C_INC of four units."""
    from ravic.sizing import counter

    folder = WORK / "ratio"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = counter.write_schematic(folder, {"c_inc_units": 4})
    corners = runner.corners()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {name: pool.submit(counter.run_bench, folder / name, corners[name], netlist, RATIO_BIAS)
                for name in ("tt", "slow_hot")}
        found = {name: run.result() for name, run in runs.items()}
    slopes = {}
    for name, figures in found.items():
        if "v_gain_10" not in figures or "v_gain_30" not in figures:
            raise AttemptError(f"ratio at {name}: the 10- and 30-step settings did not calibrate")
        slopes[name] = (1 / 10 - 1 / 30) / (figures["v_gain_30"] - figures["v_gain_10"])
    return slopes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("topology", choices=sorted(SIZES) + ["ratio"])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corner", default="tt", help="corner of the swing profile; the spread runs at tt")
    args = parser.parse_args(argv)
    try:
        if args.topology == "ratio":
            for name, slope in ratio_slopes(args.jobs).items():
                print(f"ratio at {name}: slope {slope:.3f} V/V against 0.8, {(slope / 0.8 - 1) * 100:+.1f} %")
            return 0
        v_gain, (top, middle, bottom) = swing_profile(args.topology, args.corner)
        print(f"{args.topology} at {args.corner}, V_GAIN {v_gain:.4f} V: step {top * 1e6:.2f} / {middle * 1e6:.2f} / "
              f"{bottom * 1e6:.2f} uV at the top, middle and bottom, bottom against top {(bottom / top - 1) * 100:+.2f} %")
        if args.topology == "split" and args.corner == "tt":
            for target in (10e-3, 1e-3):
                v_gain, mean, relative = spread(args.topology, target, args.jobs)
                print(f"split at tt, V_GAIN {v_gain:.4f} V: {SAMPLES} samples, mean step {mean * 1e6:.1f} uV, "
                      f"sigma/mean {relative * 100:.2f} %")
    except (AttemptError, runner.RunError) as error:
        print(f"attempts: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
