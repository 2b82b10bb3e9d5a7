"""Readout by charge: INT swept over the swing and read through SEL into the column charge amplifier stand-in."""

import argparse
import math
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ravic.sizing import characterise, runner
from ravic.sizing.characterise import relative

ROOT = runner.ROOT
BUILD = ROOT / "build" / "readout" / os.environ.get("PYTEST_XDIST_WORKER", "")
TABLE = ROOT / "doc" / "readout_sky130.csv"
PLOT = ROOT / "doc" / "readout_sky130.svg"
CELL = "gated_counter_pixel"
WAVES = "readout_waves.txt"
COMMAND = "python3 -m ravic.sizing.readout"

# a fine step is the swing over this, the step of the 1000-step setting
FINE_STEPS = 1000
LEVELS = 11
JOBS = 3

# criteria, in fine steps
DEVIATION_LIMIT = 0.5
RESIDUE_LIMIT = 0.1

# INT must hold its preset this closely (V) until SEL rises
PRESET_TOLERANCE = 0.1e-3

FIGURES = ("v_col", "c_f", "int_start", "t_before", "t_end")
COLUMNS = ("corner", "level", "v_int_v", "charge_fc", "fit_fc", "deviation_steps", "residue_uv", "residue_steps",
           "settle_ns")


class ReadoutError(ValueError):
    pass


@dataclass
class Level:
    v_int: float
    charge: float
    residue: float
    settle: float = math.nan


@dataclass
class Summary:
    slope: float
    offset: float
    deviations: np.ndarray
    deviation_steps: float
    deviation_at: float
    residue_steps: float
    residue_at: float

    @property
    def passes(self):
        return deviation_within(self.deviation_steps) and residue_within(self.residue_steps)


# one level

def levels(corner, swing, count):
    """count evenly spaced levels from the bottom of the swing to VDD."""
    if count < 2 or not swing > 0:
        raise ReadoutError(f"can't place {count} levels over a swing of {swing} V")
    return [corner.vdd - swing + swing * index / (count - 1) for index in range(count)]


def deck(level, netlist=None):
    """The readout bench with INT preset to `level`, and the netlists to run it on."""
    text = characterise.set_params(characterise.read_deck("readout.sp"), int_start=level)
    return characterise.pixel_bench(text, netlist)


def read_level(path, figures, fine):
    """Read charge, INT's residue and its settling time, from one run's printed figures and wave file.

    The charge is what C_F took from the column between the moment before SEL rises and
    the end of the read, positive where INT started above V_COL. The settling time runs
    from that moment to the last one at which INT lay farther than the residue limit
    (RESIDUE_LIMIT fine steps of `fine` volts) from V_COL; it is infinite where INT is
    still outside at the end.
    """
    path = Path(path)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ReadoutError(f"{path.parent}: no figure {missing[0]} was printed")
    values = {name: float(figures[name]) for name in FIGURES}
    if not all(math.isfinite(value) for value in values.values()) or not values["c_f"] > 0 \
            or not 0 < values["t_before"] < values["t_end"]:
        raise ReadoutError(f"{path.parent}: bad bench figures {values}")
    try:
        time, (level, out, _) = characterise.read_table(path, 3)
    except characterise.CharacteriseError as error:
        raise ReadoutError(str(error)) from None
    if np.any(np.diff(time) <= 0):
        raise ReadoutError(f"{path}: time does not increase")
    if time[0] > values["t_before"] or time[-1] < values["t_end"] * (1 - 1e-9):
        raise ReadoutError(f"{path}: record runs {time[0]:.3g} to {time[-1]:.3g} s, "
                           f"not {values['t_before']:.3g} to {values['t_end']:.3g} s")

    before = float(np.interp(values["t_before"], time, level))
    if abs(before - values["int_start"]) > PRESET_TOLERANCE:
        raise ReadoutError(f"{path}: INT is at {before:.6f} V before SEL rises, preset {values['int_start']:.6f} V")
    out_before = float(np.interp(values["t_before"], time, out))
    out_end = float(np.interp(values["t_end"], time, out))
    level_end = float(np.interp(values["t_end"], time, level))
    return Level(before, values["c_f"] * (out_before - out_end), level_end - values["v_col"],
                 settling(time, level, values["v_col"], RESIDUE_LIMIT * fine, values["t_before"], values["t_end"]))


def settling(time, level, target, limit, start, end):
    """Time from `start` until `level` stays within `limit` of `target` up to `end`."""
    if not limit > 0:
        raise ReadoutError(f"settling limit {limit} V")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    error = np.abs(np.interp(points, time, level) - target)
    outside = np.nonzero(error > limit)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(points) - 1:
        return math.inf
    fraction = (error[last] - limit) / (error[last] - error[last + 1])
    return float(points[last] + fraction * (points[last + 1] - points[last]) - start)


# summary

def worst(values):
    """Index and value of the entry of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise ReadoutError("need one or more finite values")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def fit(v_int, charge):
    """Slope (F), offset (C) and each level's deviation (C) from the least-squares line."""
    v_int = np.asarray(v_int, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if v_int.shape != charge.shape or v_int.ndim != 1 or len(v_int) < 3:
        raise ReadoutError("need three or more levels, one charge each")
    if not (np.all(np.isfinite(v_int)) and np.all(np.isfinite(charge))):
        raise ReadoutError("level or charge not finite")
    if len(np.unique(v_int)) != len(v_int):
        raise ReadoutError("two levels are the same")
    slope, offset = np.polyfit(v_int, charge, 1)
    if not slope > 0:
        raise ReadoutError(f"the read charge does not rise with INT (slope {slope * 1e15:.3g} fF)")
    return float(slope), float(offset), charge - (offset + slope * v_int)


def summarise(found, swing):
    """Slope and the worst deviation and residue, both in fine steps, with the level of each."""
    if not swing > 0:
        raise ReadoutError(f"swing {swing} V")
    fine = swing / FINE_STEPS
    v_int = [level.v_int for level in found]
    slope, offset, deviations = fit(v_int, [level.charge for level in found])
    deviation_index, deviation = worst(deviations)
    residue_index, residue = worst([level.residue for level in found])
    return Summary(slope, offset, deviations, deviation / slope / fine, v_int[deviation_index],
                   residue / fine, v_int[residue_index])


def deviation_within(steps):
    return abs(steps) <= DEVIATION_LIMIT


def residue_within(steps):
    return abs(steps) <= RESIDUE_LIMIT


# table and plot

def write_table(path, runs, command, netlist):
    lines = [f"# generated by {command}", f"# netlist {relative(netlist)}", ",".join(COLUMNS)]
    for name, (found, summary, swing) in runs.items():
        fine = swing / FINE_STEPS
        for index, (level, deviation) in enumerate(zip(found, summary.deviations)):
            line = summary.offset + summary.slope * level.v_int
            lines.append(f"{name},{index},{level.v_int:.6f},{level.charge * 1e15:.6f},{line * 1e15:.6f},"
                         f"{deviation / summary.slope / fine:.4f},{level.residue * 1e6:.3f},{level.residue / fine:.5f},"
                         f"{level.settle * 1e9:.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Levels by corner from a table that write_table wrote: (V_INT, charge in C, residue in V)."""
    path = Path(path)
    if not path.is_file():
        raise ReadoutError(f"missing {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith(f"# generated by {COMMAND}") or lines[2] != ",".join(COLUMNS):
        raise ReadoutError(f"{path}: not a table of {COMMAND}")
    found = {}
    for line in lines[3:]:
        fields = line.split(",")
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError
            v_int, charge, residue = float(fields[2]), float(fields[3]) * 1e-15, float(fields[6]) * 1e-6
            settle = float(fields[8]) * 1e-9
            if not all(math.isfinite(value) for value in (v_int, charge, residue)) or math.isnan(settle):
                raise ValueError
        except ValueError:
            raise ReadoutError(f"{path}: garbled line {line!r}") from None
        found.setdefault(fields[0], []).append(Level(v_int, charge, residue, settle))
    if not found:
        raise ReadoutError(f"{path}: no levels")
    return found


def write_plot(path, runs, command):
    """Read charge with its fitted line, and the deviation from the line in fine steps, against V_INT."""
    width, height, margin, gap = 380, 220, 55, 70
    colours = {"slow_hot": "#d62728", "tt": "#1f77b4", "fast_cold": "#2ca02c"}
    every = [level for found, _, _ in runs.values() for level in found]
    low = math.floor(min(level.v_int for level in every) * 10) / 10
    high = math.ceil(max(level.v_int for level in every) * 10) / 10
    charges = [level.charge * 1e15 for level in every]
    charge_low = math.floor(min(charges) / 10) * 10
    charge_high = math.ceil(max(charges) / 10) * 10
    worst_steps = max(abs(deviation / summary.slope / (swing / FINE_STEPS))
                      for _, summary, swing in runs.values() for deviation in summary.deviations)
    span = max(DEVIATION_LIMIT * 1.2, math.ceil(worst_steps * 10) / 10)

    def x(volts, panel):
        return margin + panel * (width + gap) + (volts - low) / (high - low) * width

    def y(value, bottom, top):
        return margin + (top - value) / (top - bottom) * height

    # The command's options carry double hyphens, which an XML comment may not hold, so
    # it goes on the first line as the plot's description.
    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{2 * width + gap + 2 * margin}" '
             f'height="{height + 2 * margin + 20}" font-family="sans-serif" font-size="11">'
             f"<desc>generated by {command}</desc>"]
    panels = (("read charge (fC)", charge_low, charge_high), ("deviation from the line (fine steps)", -span, span))
    for panel, (title, bottom, top) in enumerate(panels):
        left = x(low, panel)
        parts.append(f'<rect x="{left}" y="{margin}" width="{width}" height="{height}" fill="none" stroke="black"/>')
        parts.append(f'<text x="{left + width / 2}" y="{margin - 8}" text-anchor="middle">{title}</text>')
        parts.append(f'<text x="{left + width / 2}" y="{margin + height + 32}" text-anchor="middle">V_INT (V)</text>')
        tick = low
        while tick <= high + 1e-9:
            parts.append(f'<text x="{x(tick, panel):.1f}" y="{margin + height + 14}" text-anchor="middle">{tick:.1f}</text>')
            tick += 0.2
        for value in (bottom, (bottom + top) / 2, top):
            parts.append(f'<text x="{left - 6}" y="{y(value, bottom, top) + 4:.1f}" text-anchor="end">{value:g}</text>')
        if panel == 1:
            for limit in (-DEVIATION_LIMIT, DEVIATION_LIMIT):
                parts.append(f'<line x1="{left}" y1="{y(limit, bottom, top):.1f}" x2="{left + width}" '
                             f'y2="{y(limit, bottom, top):.1f}" stroke="#999" stroke-dasharray="3,3"/>')
            parts.append(f'<line x1="{left}" y1="{y(0, bottom, top):.1f}" x2="{left + width}" '
                         f'y2="{y(0, bottom, top):.1f}" stroke="#ccc"/>')
    for number, (name, (found, summary, swing)) in enumerate(runs.items()):
        colour = colours.get(name, "#555555")
        fine = swing / FINE_STEPS
        ends = [found[0].v_int, found[-1].v_int]
        line = [(summary.offset + summary.slope * volts) * 1e15 for volts in ends]
        parts.append(f'<line x1="{x(ends[0], 0):.1f}" y1="{y(line[0], charge_low, charge_high):.1f}" '
                     f'x2="{x(ends[1], 0):.1f}" y2="{y(line[1], charge_low, charge_high):.1f}" '
                     f'stroke="{colour}" stroke-width="1"/>')
        deviation_points = [(x(level.v_int, 1), y(deviation / summary.slope / fine, -span, span))
                            for level, deviation in zip(found, summary.deviations)]
        parts.append('<polyline points="' + " ".join(f"{px:.1f},{py:.1f}" for px, py in deviation_points)
                     + f'" fill="none" stroke="{colour}" stroke-width="1"/>')
        charge_points = [(x(level.v_int, 0), y(level.charge * 1e15, charge_low, charge_high)) for level in found]
        for px, py in charge_points + deviation_points:
            parts.append(f'<circle cx="{px:.1f}" cy="{py:.1f}" r="2.5" fill="{colour}"/>')
        parts.append(f'<text x="{margin + 8}" y="{margin + 16 + 14 * number}" fill="{colour}">{name}, slope '
                     f'{summary.slope * 1e15:.2f} fF</text>')
    parts.append(f'<text x="{x(low, 1) + 6}" y="{margin + height - 8}" fill="#777">dashed: criterion, '
                 f'{DEVIATION_LIMIT:g} fine step</text>')
    parts.append("</svg>")
    Path(path).write_text("\n".join(parts) + "\n")


# command

def default_netlist():
    """The extracted pixel, extracted afresh from the current layout."""
    return characterise.extract(CELL)


def sweep(corner, swing, count, netlist, jobs=JOBS, folder=None):
    """Each level in its own folder, at most `jobs` runs at once; returns the levels and the core-seconds."""
    folder = BUILD / corner.name if folder is None else Path(folder)

    def work(item):
        index, level = item
        text, netlists = deck(level, netlist)
        result = runner.run(text, corner, folder / f"level_{index:02d}", netlists=netlists)
        return read_level(result.folder / WAVES, result.figures, swing / FINE_STEPS)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        found = list(pool.map(work, enumerate(levels(corner, swing, count))))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return found, seconds


def report(name, found, summary, seconds):
    verdict = "passes" if summary.passes else "fails"
    slowest = max(found, key=lambda level: level.settle)
    return (f"{name}: slope {summary.slope * 1e15:.3f} fF, deviation from the line {summary.deviation_steps:+.4f} "
            f"fine step at {summary.deviation_at:.3f} V (limit {DEVIATION_LIMIT:g}), residue "
            f"{summary.residue_steps:+.5f} fine step at {summary.residue_at:.3f} V (limit {RESIDUE_LIMIT:g}), "
            f"settled to the limit within {slowest.settle * 1e9:.1f} ns at {slowest.v_int:.3f} V, "
            f"{verdict}, {seconds:.1f} core-s")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="slow_hot", help="corners, with commas between them")
    parser.add_argument("--levels", type=int, default=LEVELS)
    parser.add_argument("--netlist", type=Path, default=None,
                        help="pixel netlist (default: extract the pixel's layout afresh)")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--plot", type=Path, default=PLOT)
    args = parser.parse_args(argv)

    command = f"{COMMAND} --corner {args.corner} --levels {args.levels}"
    if args.netlist is not None:
        command += f" --netlist {relative(args.netlist)}"
    try:
        if args.levels < LEVELS:
            raise ReadoutError(f"the swing is read at {LEVELS} levels or more, not {args.levels}")
        if not 1 <= args.jobs <= JOBS:
            raise ReadoutError(f"at most {JOBS} runs at once")
        corners = runner.corners()
        names = args.corner.split(",")
        unknown = [name for name in names if name not in corners]
        if unknown:
            raise ReadoutError(f"no corner {unknown[0]} in the limits")
        swing = characterise.bench_params()["swing"]
        netlist = default_netlist() if args.netlist is None else args.netlist
        runs = {}
        status = 0
        for name in names:
            found, seconds = sweep(corners[name], swing, args.levels, netlist, args.jobs)
            summary = summarise(found, swing)
            runs[name] = (found, summary, swing)
            print(report(name, found, summary, seconds))
            if not summary.passes:
                status = 1
        write_table(args.table, runs, command, netlist)
        write_plot(args.plot, runs, command)
        print(f"wrote {relative(args.table)} and {relative(args.plot)} from {relative(netlist)}")
        return status
    except (ReadoutError, characterise.CharacteriseError, runner.RunError) as error:
        print(f"readout: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
