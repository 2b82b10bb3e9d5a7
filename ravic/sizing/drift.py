"""Drift of INT over empty cycles through the swing on the pixel, at the 1000-step setting (design review O1)."""

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ravic.sizing import characterise, runner
from ravic.sizing.characterise import relative

ROOT = runner.ROOT
BUILD = ROOT / "build" / "drift"
TABLE = ROOT / "doc" / "drift_sky130.csv"
PLOT = ROOT / "doc" / "drift_sky130.svg"
CORNERS = ("slow_hot", "fast_cold")
SETTING = 1000
CYCLES = 20
LEVELS = 11
MAX_JOBS = 2

# Counted cycles before the empty ones. From CASN at the short form's casn_low the 30th
# count lay 0.5 % from the calibrated step at tt.
COUNTED = 30

# The short form's step is held flat this far past its top and bottom levels.
OVERHANG = 0.05

# every empty cycle must move INT by less than this, in fine steps
LIMIT = 0.1

# A counted cycle must move INT by the short form's step at that level within this.
AGREEMENT = 0.1

# Q is looked at from 2.2 ns into each cycle, after RST_INC has let the latch go,
# so that a Q left high by the cycle before does not count.
Q_FROM = 2.2e-9


class DriftError(ValueError):
    pass


# calibration

@dataclass
class Calibration:
    corner: runner.Corner
    v_gain: float
    starts: np.ndarray
    steps: np.ndarray
    seconds: float
    reused: bool

    def step_at(self, level):
        """The short form's step at an INT level, between its two nearest levels, held flat a little past the ends."""
        order = np.argsort(self.starts)
        starts, steps = self.starts[order], self.steps[order]
        if not starts[0] - OVERHANG <= level <= starts[-1] + OVERHANG:
            raise DriftError(f"{level:.4f} V lies outside the short form's levels "
                             f"{starts[0]:.4f} to {starts[-1]:.4f} V")
        return float(np.interp(level, starts, steps))


def reference_levels(output, setting=SETTING):
    """Start and step of each of the short form's levels of one setting, level 0 (top) first."""
    try:
        records = characterise.level_records(output, setting)
    except characterise.CharacteriseError as error:
        raise DriftError(f"the short form's {setting}-step setting: {error}") from None
    return np.array([start for start, _ in records]), np.array([step for _, step in records])


def _finished(deck, corner, folder, netlists):
    """The output of an earlier run of exactly this deck in `folder` that ended cleanly, or None."""
    folder = Path(folder)
    try:
        written = (folder / "run.sp").read_text()
        output = (folder / "run.log").read_text()
    except OSError:
        return None
    title, _, body = deck.partition("\n")
    includes = "".join(f".include {Path(path).resolve()}\n" for path in netlists)
    if written != f"{title}\n{runner.header(corner)}{includes}{body}":
        return None
    for marker in ("Error", "error:", "Fatal"):
        if any(marker in line and "checkvalid" not in line for line in output.splitlines()):
            return None
    return output


def calibrate(corner, folder, netlist, reuse=True):
    """V_GAIN of the 1000-step setting and the step at each level, from the short form on the pixel.

    The short form takes most of the study's time, so a finished run of the same deck in the
    same folder is read again rather than repeated.
    """
    deck, netlists = characterise.pixel_bench(characterise.read_deck("counter.sp"), netlist)
    output = _finished(deck, corner, folder, netlists) if reuse else None
    seconds, reused = 0.0, output is not None
    if output is None:
        result, seconds = characterise.timed_run(deck, corner, folder, netlists=netlists)
        output = result.output
    figures = runner.figures(output)
    name = f"v_gain_{SETTING}"
    if name not in figures:
        raise DriftError(f"{folder}: the short form did not calibrate the {SETTING}-step setting")
    starts, steps = reference_levels(output)
    return Calibration(corner, figures[name], starts, steps, seconds, reused)


# one run

@dataclass
class Run:
    reads: np.ndarray
    casn: np.ndarray
    q_peaks: np.ndarray
    seconds: float = 0.0


def cycle_peaks(time, wave, period, start, count, phase=Q_FROM):
    """Largest value of a wave in each of `count` cycles from `start`, from `phase` to the cycle's end."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    peaks = []
    for index in range(count):
        begin = start + index * period + phase
        end = start + (index + 1) * period
        if time[0] > begin or time[-1] < end:
            raise DriftError(f"record ends before cycle {index} does")
        inside = (time > begin) & (time < end)
        edges = np.interp([begin, end], time, wave)
        peaks.append(max(float(np.max(wave[inside], initial=-np.inf)), *edges))
    return np.array(peaks)


def read_run(path, t_cycle, skipped, counted, cycles):
    """INT and CASN at each read and Q's peak in each cycle, from a run's waves.txt, after `skipped` cycles."""
    if skipped != int(skipped) or skipped < 0:
        raise DriftError(f"{path}: {skipped} skipped cycles is not a whole count")
    first = skipped * t_cycle
    try:
        time, (level, casn, q) = characterise.read_table(path, 3)
        reads = characterise.staircase(time, level, t_cycle, characterise.SAMPLE_PHASE, first)
        casn_reads = characterise.staircase(time, casn, t_cycle, characterise.SAMPLE_PHASE, first)
    except characterise.CharacteriseError as error:
        raise DriftError(str(error)) from None
    total = counted + cycles
    if len(reads) != total + 1:
        raise DriftError(f"{path}: record holds {len(reads) - 1} cycles, expected {total}")
    return Run(reads, casn_reads, cycle_peaks(time, q, t_cycle, first, total))


def simulate(corner, folder, netlist, v_gain, int_start, casn_start, counted, cycles=CYCLES):
    deck = characterise.set_params(characterise.read_deck("pixel_empty.sp"), v_gain=v_gain, int_start=int_start,
                                   casn_start=casn_start, counted=counted, cycles=cycles)
    deck, netlists = characterise.pixel_bench(deck, netlist)
    result, seconds = characterise.timed_run(deck, corner, folder, netlists=netlists)
    found = read_run(Path(folder) / "waves.txt", result["t_cycle"], 0, counted, cycles)
    found.seconds = seconds
    return found


# figures

def movements(reads, counted, step):
    """Each empty cycle's change of INT in fine steps, the counted cycles left out."""
    reads = np.asarray(reads, dtype=float)
    if reads.ndim != 1 or len(reads) < counted + 2 or not np.all(np.isfinite(reads)):
        raise DriftError(f"need {counted + 2} or more finite reads")
    if not step > 0:
        raise DriftError(f"step {step} is not positive")
    return np.diff(reads[counted:]) / step


def largest(moves):
    """The signed movement of largest size."""
    try:
        return characterise.largest_change(moves)
    except characterise.CharacteriseError as error:
        raise DriftError(str(error)) from None


def within_limit(moves, limit=LIMIT):
    moves = np.asarray(moves, dtype=float)
    if moves.ndim != 1 or len(moves) == 0 or not np.all(np.isfinite(moves)):
        raise DriftError("no movements to judge")
    return bool(np.all(np.abs(moves) < limit))


def quiet(q_peaks, vdd):
    """Whether Q stayed below half the supply in every empty cycle."""
    q_peaks = np.asarray(q_peaks, dtype=float)
    if q_peaks.ndim != 1 or len(q_peaks) == 0 or not np.all(np.isfinite(q_peaks)):
        raise DriftError("no Q peaks to judge")
    return bool(np.all(q_peaks < vdd / 2))


def agreement(counted_step, reference_step, tolerance=AGREEMENT):
    """A counted cycle's fall of INT against the short form's step: the relative error and whether it is within."""
    if not (math.isfinite(counted_step) and reference_step > 0):
        raise DriftError(f"can't compare {counted_step} with {reference_step}")
    error = counted_step / reference_step - 1
    return error, abs(error) <= tolerance


def levels(vdd, swing, count):
    if count < 2:
        raise DriftError("need two or more levels")
    return [vdd - index * swing / (count - 1) for index in range(count)]


# table and plot

@dataclass
class Row:
    corner: str
    level: float
    vdd: float
    v_gain: float
    run: Run
    counted: int
    moves: np.ndarray
    counted_move: float
    reference: float

    @property
    def empty_start(self):
        """INT at the first read of the empty cycles."""
        return float(self.run.reads[self.counted])

    @property
    def depth(self):
        return self.vdd - self.empty_start

    @property
    def q_peak(self):
        """Q's peak over the empty cycles."""
        return float(np.max(self.run.q_peaks[self.counted:]))


def verdict(row):
    if not math.isfinite(row.reference):
        return "fail"
    good = within_limit(row.moves) and quiet(row.run.q_peaks[row.counted:], row.vdd)
    good = good and bool(np.all(row.run.q_peaks[:row.counted] > row.vdd / 2))
    good = good and agreement(-row.counted_move, row.reference)[1]
    return "pass" if good else "fail"


def write_table(path, rows, command, netlist):
    width = max(len(row.moves) for row in rows)
    lines = [f"# generated by {command}",
             f"# netlist {relative(netlist)}, movements in fine steps of 1 mV, INT read 1.9 ns into each cycle",
             "corner,vdd_v,v_gain_v,level_v,int_empty_v,counted,last_counted_steps,reference_steps,largest_steps,"
             "mean_steps,largest_later_steps,q_peak_v,core_s,verdict," + ",".join(f"cycle_{index + 1}" for index in range(width))]
    for row in rows:
        lines.append(f"{row.corner},{row.vdd:g},{row.v_gain:.6f},{row.level:.4f},{row.empty_start:.6f},{row.counted},"
                     f"{row.counted_move:+.4f},{row.reference:.4f},{largest(row.moves):+.5f},{np.mean(row.moves):+.5f},"
                     f"{largest(row.moves[1:]):+.5f},{row.q_peak:.4f},{row.run.seconds:.1f},{verdict(row)},"
                     + ",".join(f"{move:+.5f}" for move in row.moves))
    Path(path).write_text("\n".join(lines) + "\n")


def write_plot(path, rows, command, swing, limit=LIMIT):
    """Each empty cycle's movement against INT's depth below VDD, a corner to a colour.

    The left panel holds every cycle against the limits, with the first cycle after the counts
    drawn as a ring. The right panel enlarges the later cycles, whose movement is too small to
    see beside the limits.
    """
    width, height, margin, gap = 380, 260, 55, 70
    colours = {"slow_hot": "#d62728", "fast_cold": "#1f77b4", "tt": "#2ca02c"}
    names = list(dict.fromkeys(row.corner for row in rows))
    later = max(float(np.max(np.abs(row.moves[1:]))) for row in rows)
    spans = (max(1.5 * limit, 1.1 * max(float(np.max(np.abs(row.moves))) for row in rows)),
             max(1e-3, 1.2 * later))

    def x(depth, panel):
        return margin + panel * (width + gap) + depth / swing * width

    def y(steps, panel):
        return margin + (spans[panel] - steps) / (2 * spans[panel]) * height

    parts = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{2 * width + gap + 2 * margin + 40}" '
             f'height="{height + 2 * margin + 20}" font-family="sans-serif" font-size="11">'
             f"<title>generated by {command}</title>"]
    titles = (f"every one of the {CYCLES} empty cycles, the first after the counts as a ring",
              f"empty cycles 2 to {CYCLES}, enlarged")
    for panel, title in enumerate(titles):
        span = spans[panel]
        parts.append(f'<rect x="{x(0, panel)}" y="{y(span, panel)}" width="{width}" height="{height}" '
                     'fill="none" stroke="black"/>')
        parts.append(f'<line x1="{x(0, panel)}" y1="{y(0, panel):.1f}" x2="{x(swing, panel)}" y2="{y(0, panel):.1f}" '
                     'stroke="#999"/>')
        parts.append(f'<text x="{x(0, panel)}" y="{margin - 10}">{title}</text>')
        for tick in np.linspace(0, swing, 6):
            parts.append(f'<text x="{x(tick, panel):.1f}" y="{y(-span, panel) + 14:.1f}" '
                         f'text-anchor="middle">{tick:.1f}</text>')
        for tick in np.linspace(-span, span, 5):
            parts.append(f'<text x="{x(0, panel) - 5}" y="{y(tick, panel) + 4:.1f}" '
                         f'text-anchor="end">{tick:+.{3 if panel == 0 else 4}f}</text>')
        parts.append(f'<text x="{x(swing / 2, panel)}" y="{y(-span, panel) + 30:.1f}" text-anchor="middle">'
                     'INT below VDD at the first empty cycle (V)</text>')
    for bound in (-limit, limit):
        parts.append(f'<line x1="{x(0, 0)}" y1="{y(bound, 0):.1f}" x2="{x(swing, 0)}" y2="{y(bound, 0):.1f}" '
                     'stroke="black" stroke-dasharray="5,3"/>')
        parts.append(f'<text x="{x(0, 0) + 4}" y="{y(bound, 0) - 4:.1f}">limit {bound:+g} step</text>')
    parts.append(f'<text x="{margin}" y="{margin - 30}">movement of INT per cycle in fine steps (1 mV), '
                 'INT read 1.9 ns into each cycle, line: mean of cycles 2 to 20</text>')

    # each corner's points are set a few pixels aside so that the corners don't hide each other
    for order, corner in enumerate(names):
        colour = colours.get(corner, "#555555")
        aside = (order - (len(names) - 1) / 2) * 6
        mine = sorted((row for row in rows if row.corner == corner), key=lambda row: row.depth)
        for panel in (0, 1):
            for row in mine:
                centre = x(row.depth, panel) + aside
                if panel == 0:
                    parts.append(f'<circle cx="{centre:.1f}" cy="{y(row.moves[0], 0):.1f}" r="3" fill="none" '
                                 f'stroke="{colour}"/>')
                for move in row.moves[1:]:
                    parts.append(f'<circle cx="{centre:.1f}" cy="{y(move, panel):.1f}" r="1.6" fill="{colour}"/>')
            points = " ".join(f"{x(row.depth, panel) + aside:.1f},{y(float(np.mean(row.moves[1:])), panel):.1f}"
                              for row in mine)
            parts.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.2"/>')
        parts.append(f'<text x="{x(swing, 1) + 6}" y="{margin + 16 * order + 10}" fill="{colour}">{corner}</text>')
    parts.append("</svg>")
    Path(path).write_text("\n".join(parts) + "\n")


# jobs

def _calibrate(job):
    corner, folder, netlist, reuse = job
    return calibrate(corner, folder, netlist, reuse)


def _level(job):
    """Counted cycles, then the empty ones, from one level of the swing."""
    corner, level, calibration, netlist, casn_start, counted, step = job
    folder = BUILD / f"{corner.name}_{round((corner.vdd - level) * 1000):04d}mv"

    # INT starts above the level by about what the counted cycles take, so that the
    # empty cycles begin near it
    start = min(corner.vdd, level + 0.9 * counted * step)
    found = simulate(corner, folder, netlist, calibration.v_gain, start, casn_start, counted)
    last = counted - 1

    # a level the short form doesn't reach gives no reference, which fails the row
    try:
        reference = calibration.step_at(found.reads[last]) / step
    except DriftError as error:
        print(f"{folder.name}: {error}")
        reference = float("nan")
    return Row(corner.name, level, corner.vdd, calibration.v_gain, found, counted,
               movements(found.reads, counted, step), (found.reads[last + 1] - found.reads[last]) / step, reference)


# command

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=list(CORNERS))
    parser.add_argument("--levels", type=int, default=LEVELS)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--netlist", type=Path, default=characterise.PIXEL_EXTRACTED)
    parser.add_argument("--counted", type=int, default=COUNTED, help="counted cycles before the empty ones")
    parser.add_argument("--fresh", action="store_true", help="run the short form even where a finished run exists")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--plot", type=Path, default=PLOT)
    args = parser.parse_args(argv)
    command = "python3 -m ravic.sizing.drift " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        return study(args, command.strip())
    except (DriftError, characterise.CharacteriseError, runner.RunError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1


def study(args, command):
    corners = runner.corners()
    unknown = [name for name in args.corner if name not in corners]
    if unknown:
        raise DriftError(f"no corner {unknown[0]} in the limits")
    if not 1 <= args.jobs <= MAX_JOBS:
        raise DriftError(f"--jobs must be 1 to {MAX_JOBS}")
    if args.counted < 2:
        raise DriftError("--counted must be 2 or more")
    netlist = args.netlist.resolve()
    if not characterise.holds_pixel(netlist):
        raise DriftError(f"{relative(netlist)} does not define gated_counter_pixel")
    swing = characterise.bench_params()["swing"]
    step = swing / SETTING

    # one worker process per job
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        calibrations = dict(zip(args.corner, pool.map(
            _calibrate, [(corners[name], BUILD / f"short_{name}", netlist, not args.fresh) for name in args.corner])))
        for name, found in calibrations.items():
            how = "reused" if found.reused else f"{found.seconds:.0f} core-s"
            print(f"{name}: V_GAIN {found.v_gain:.6f} V at the {SETTING}-step setting (short form, {how})")

        casn_start = characterise.bench_params()["v_cas"] - 0.85
        jobs = [(corners[name], level, calibrations[name], netlist, casn_start, args.counted, step)
                for name in args.corner for level in levels(corners[name].vdd, swing, args.levels)]
        rows = list(pool.map(_level, jobs))

    write_table(args.table, rows, command, netlist)
    write_plot(args.plot, rows, command, swing)
    failed = 0
    for row in rows:
        outcome = verdict(row)
        failed += outcome != "pass"
        error = -row.counted_move / row.reference - 1
        print(f"{row.corner} INT {row.empty_start:.4f} V ({row.depth:.3f} V down): largest {largest(row.moves):+.4f}, "
              f"mean {np.mean(row.moves):+.4f} step a cycle, Q peak {row.q_peak:.3f} V; last counted cycle "
              f"{row.counted_move:+.4f} step against the short form's {row.reference:.4f} ({error * 100:+.1f} %); "
              f"{row.run.seconds:.0f} core-s, {outcome}")
    print(f"wrote {relative(args.table)} and {relative(args.plot)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
