#!/usr/bin/env python3
"""Counter figures from the raw lines that benches/counter.sp leaves in run.log."""

import os
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

# datasheet C_INC/C_INT; a constant of the bench so that a wrong C_INT shows in eq3
RATIO = 0.4
SETTINGS = ("lo", "10", "100", "1000", "hi")
FRAMED = ("10", "100", "1000")
# the 1000-step frame again, its priming cycles without a photon
DARK = "dark"
DARK_SETTING = "1000"
LEVELS = 11

# The short form resolves 10 uV, 1 % of a 1 mV step. A step must be several
# resolutions above zero to be told apart from a step that reverses, and the
# bench's extrapolation of CASN's settling must stay small enough that its own
# error stays under the resolution.
RESOLUTION = 10e-6
SMALLEST_STEP = 5 * RESOLUTION
LARGEST_CORRECTION = 5 * RESOLUTION

# A coarser step is resolved to the same share of itself, 1 %, so its
# extrapolation may grow with it: 5 % of the step, 50 uV at a 1 mV step.
LARGEST_CORRECTION_SHARE = 0.05
BOLTZMANN_EV = 8.617333262e-5
ZERO_CELSIUS = 273.15


class PostError(ValueError):
    pass


@dataclass
class Level:
    v_gain: float
    start: float
    step: float
    casn: float
    inc: float
    int: float
    correction: float = None

    @property
    def middle(self):
        return self.start - self.step / 2


@dataclass
class Frame:
    v_gain: float
    casn: float
    phase: float
    steps: np.ndarray


@dataclass
class StartUp:
    counts: int
    voltages: np.ndarray
    lost: float
    reached_bottom: bool


@dataclass
class Run:
    temp: float
    supply: float
    swing: float
    calibrated: dict
    levels: dict
    frames: dict

    @property
    def top(self):
        return self.supply

    @property
    def bottom(self):
        return self.supply - self.swing


def _numbers(fields, count, line):
    if len(fields) != count:
        raise PostError(f"garbled line: {line!r}")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise PostError(f"garbled line: {line!r}") from None
    if not all(np.isfinite(values)):
        raise PostError(f"garbled line: {line!r}")
    return values


def parse(text):
    corner = None
    calibrated = {}
    levels = {name: {} for name in SETTINGS}
    corrections = {}
    headers = {}
    counts = {name: {} for name in FRAMED + (DARK,)}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("counter_"):
            continue
        kind, rest = fields[0], fields[1:]

        if kind == "counter_corner":
            if corner is not None:
                raise PostError("counter_corner printed twice")
            corner = _numbers(rest, 3, line)
        elif kind == "counter_cal":
            target, v_gain, step_uv = _numbers(rest, 3, line)
            if target in calibrated:
                raise PostError(f"setting {target:g} calibrated twice")
            calibrated[target] = (v_gain, step_uv * 1e-6)
        elif kind == "counter_level":
            if not rest or rest[0] not in levels:
                raise PostError(f"garbled line: {line!r}")
            index, v_gain, start, step_uv, casn, inc, int_ = _numbers(rest[1:], 7, line)
            if index != int(index) or not 0 <= index < LEVELS:
                raise PostError(f"garbled line: {line!r}")
            table = levels[rest[0]]
            if int(index) in table:
                raise PostError(f"level {int(index)} of setting {rest[0]} printed twice")
            table[int(index)] = Level(v_gain, start, step_uv * 1e-6, casn, inc, int_)
        elif kind == "counter_drift":
            if not rest or rest[0] not in levels:
                raise PostError(f"garbled line: {line!r}")
            index, correction_uv = _numbers(rest[1:], 2, line)
            if index != int(index) or not 0 <= index < LEVELS:
                raise PostError(f"garbled line: {line!r}")
            if (rest[0], int(index)) in corrections:
                raise PostError(f"drift of level {int(index)} of setting {rest[0]} printed twice")
            corrections[(rest[0], int(index))] = correction_uv * 1e-6
        elif kind == "counter_frame":
            if not rest or rest[0] not in counts:
                raise PostError(f"garbled line: {line!r}")
            v_gain, casn, phase_ns, total = _numbers(rest[1:], 4, line)
            if total != int(total) or total < 2 or phase_ns < 0:
                raise PostError(f"garbled line: {line!r}")
            if rest[0] in headers:
                raise PostError(f"frame of setting {rest[0]} printed twice")
            headers[rest[0]] = (v_gain, casn, phase_ns * 1e-9, int(total))
        elif kind == "counter_count":
            if not rest or rest[0] not in counts:
                raise PostError(f"garbled line: {line!r}")
            index, step_uv = _numbers(rest[1:], 2, line)
            if index != int(index) or index < 1:
                raise PostError(f"garbled line: {line!r}")
            if int(index) in counts[rest[0]]:
                raise PostError(f"count {int(index)} of the frame of setting {rest[0]} printed twice")
            counts[rest[0]][int(index)] = step_uv * 1e-6
        elif kind not in ("counter_trial", "counter_retry"):
            raise PostError(f"garbled line: {line!r}")

    if corner is None:
        raise PostError("no counter_corner line")
    temp, supply, swing = corner
    if swing <= 0:
        raise PostError(f"swing {swing} is not positive")
    for name, table in levels.items():
        missing = [index for index in range(LEVELS) if index not in table]
        if missing:
            raise PostError(f"setting {name} lacks levels {missing}")
        for index, level in table.items():
            if (name, index) not in corrections:
                raise PostError(f"level {index} of setting {name} has no counter_drift line")
            level.correction = corrections[(name, index)]
            if abs(level.correction) > max(LARGEST_CORRECTION, LARGEST_CORRECTION_SHARE * level.step):
                raise PostError(f"CASN had not settled at level {index} of setting {name}: "
                                f"{level.correction * 1e6:.1f} uV of the step extrapolated")
    frames = {}
    for name in FRAMED + (DARK,):
        if name not in headers:
            if name == DARK and not counts[name]:
                continue
            raise PostError(f"setting {name} has no frame start")
        v_gain, casn, phase, total = headers[name]
        if sorted(counts[name]) != list(range(1, total + 1)):
            raise PostError(f"the frame of setting {name} should hold counts 1 to {total}, "
                            f"holds {len(counts[name])}")
        frames[name] = Frame(v_gain, casn, phase, np.array([counts[name][index] for index in range(1, total + 1)]))
    for target in (10, 30):
        if target not in calibrated:
            raise PostError(f"the {target}-step setting was not calibrated")
    return Run(temp, supply, swing, calibrated, levels, frames)


def step_profile(levels, top, bottom, smallest=SMALLEST_STEP):
    """Knots over the swing and the step there; the step is linear between knots."""
    ordered = sorted(levels.values(), key=lambda level: level.middle)
    steps = np.array([level.step for level in ordered])
    if np.any(steps <= 0):
        raise PostError("a step is not positive, so the staircase never reaches full swing")
    if np.any(steps < smallest):
        raise PostError(f"a step of {np.min(steps) * 1e6:.2f} uV is below {smallest * 1e6:g} uV, "
                        "too close to the short form's resolution to tell from one that reverses")
    middles = np.array([level.middle for level in ordered])
    if np.any(np.diff(middles) <= 0):
        raise PostError("two levels measured the same INT")

    # Each step is taken at the middle of its count and held flat past the end levels.
    inside = middles[(middles > bottom) & (middles < top)]
    knots = np.unique(np.concatenate([[bottom], inside, [top]]))
    return knots, np.interp(knots, middles, steps)


def count_curve(levels, top, bottom, smallest=SMALLEST_STEP):
    """Counts to fall from top to each knot, exact for a step linear between knots."""
    knots, steps = step_profile(levels, top, bottom, smallest)
    widths = np.diff(knots)
    lower, upper = steps[:-1], steps[1:]
    even = np.abs(upper - lower) <= 1e-12 * lower
    spread = np.where(even, 1.0, upper - lower)
    segments = np.where(even, widths / lower, widths * np.log(upper / lower) / spread)
    counts = np.concatenate([np.cumsum(segments[::-1])[::-1], [0.0]])
    return knots, steps, counts


def steps_to_swing(levels, top, bottom):
    return float(count_curve(levels, top, bottom)[2][0])


def fewest_steps_to_swing(levels, top, bottom):
    """Steps to full swing with every step taken one resolution larger.

    The highest V_GAIN of the range is set for 1000 steps at the slowest corner, so at
    fast_cold its step can lie within a few resolutions of zero. Counted this way a step the
    short form resolves only roughly still gives a count that the true one can only exceed.
    """
    for index, level in levels.items():
        if level.step <= RESOLUTION:
            raise PostError(f"a step of {level.step * 1e6:.2f} uV at level {index} is not above the "
                            f"short form's resolution of {RESOLUTION * 1e6:g} uV")
    # each count keeps its middle, where the step was measured
    larger = {index: replace(level, step=level.step + RESOLUTION, start=level.start + RESOLUTION / 2)
              for index, level in levels.items()}
    return float(count_curve(larger, top, bottom, smallest=2 * RESOLUTION)[2][0])


def staircase(levels, top, bottom):
    """INT after each whole count from the top that stays inside the swing."""
    knots, steps, counts = count_curve(levels, top, bottom)
    # a count that lands on the bottom within rounding still belongs to the swing
    whole = np.arange(int(np.floor(counts[0] * (1 + 1e-9))) + 1, dtype=float)
    segment = np.clip(np.searchsorted(-counts, -whole, side="right") - 1, 0, len(knots) - 2)
    upper_knot = knots[segment + 1]
    upper_step = steps[segment + 1]
    slope = (steps[segment] - steps[segment + 1]) / (knots[segment + 1] - knots[segment])
    into = np.minimum(whole - counts[segment + 1], counts[segment] - counts[segment + 1])
    flat = np.abs(slope * into) < 1e-12
    fall = np.where(flat, upper_step * into,
                    upper_step * np.expm1(slope * into) / np.where(flat, 1.0, slope))
    return upper_knot - fall


def start_up(levels, frame_steps, top, bottom):
    """The frame's counts up to where two in a row agree with the settled levels.

    Each count is held against the settled step at its own middle, which near the top is the
    top level's. A frame that passes the bottom first is a staircase on its own.
    """
    knots, profile = step_profile(levels, top, bottom)
    steps = np.asarray(frame_steps, dtype=float)
    voltages = top - np.concatenate([[0.0], np.cumsum(steps)])
    settled = np.interp((voltages[:-1] + voltages[1:]) / 2, knots, profile)
    agree = np.abs(steps - settled) <= RESOLUTION
    lost = np.cumsum(settled - steps) / profile[-1]
    for count in range(len(steps) + 1):
        if voltages[count] < bottom:
            return StartUp(count, voltages[:count + 1], float(lost[count - 1]), True)
        if count + 1 < len(steps) and agree[count] and agree[count + 1]:
            return StartUp(count, voltages[:count + 1], float(lost[count - 1]) if count else 0.0, False)
    raise PostError(f"the frame's steps still differ from the settled ones after {len(steps)} counts, "
                    f"by {(steps[-1] - settled[-1]) * 1e6:+.2f} uV at the last")


def frame_staircase(levels, frame_steps, top, bottom):
    """INT after each whole count of a frame: its start-up, then the settled levels."""
    begun = start_up(levels, frame_steps, top, bottom)
    if begun.reached_bottom:
        # a count that lands on the bottom within rounding still belongs to the swing
        return begun.voltages[begun.voltages >= bottom - 1e-9 * (top - bottom)]
    return np.concatenate([begun.voltages[:-1], staircase(levels, begun.voltages[-1], bottom)])


def frame_steps_to_swing(levels, frame_steps, top, bottom):
    """Counts from the top of a frame to the bottom of the swing."""
    begun = start_up(levels, frame_steps, top, bottom)
    if begun.reached_bottom:
        upper, lower = begun.voltages[-2:]
        return begun.counts - 1 + float((upper - bottom) / (upper - lower))
    return begun.counts + steps_to_swing(levels, begun.voltages[-1], bottom)


def fit_distance(voltages):
    """Largest distance of a staircase from its least-squares line, in steps."""
    if len(voltages) < 3:
        raise PostError("fewer than three steps in the swing")
    counts = np.arange(len(voltages))
    slope, offset = np.polyfit(counts, voltages, 1)
    if slope >= 0:
        raise PostError("the staircase does not fall")
    return float(np.max(np.abs(voltages - (offset + slope * counts))) / -slope)


def inl(levels, frame_steps, top, bottom):
    return fit_distance(frame_staircase(levels, frame_steps, top, bottom))


def eq3_error_pct(calibrated):
    """Slope of the step against V_GAIN between the 10- and 30-step settings, against RATIO."""
    v_gain_10, step_10 = calibrated[10]
    v_gain_30, step_30 = calibrated[30]
    if v_gain_30 == v_gain_10:
        raise PostError("the 10-step and 30-step settings have the same V_GAIN")
    slope = (step_10 - step_30) / (v_gain_30 - v_gain_10)
    return (slope / RATIO - 1) * 100


def thermal_voltage(temp_c):
    return BOLTZMANN_EV * (temp_c + ZERO_CELSIUS)


def figures(run):
    found = {}
    found["steps_coarse"] = steps_to_swing(run.levels["lo"], run.top, run.bottom)
    found["steps_fine"] = fewest_steps_to_swing(run.levels["hi"], run.top, run.bottom)
    for name in FRAMED:
        found[f"inl_{name}"] = inl(run.levels[name], run.frames[name].steps, run.top, run.bottom)
    found["inl_steps"] = max(found["inl_10"], found["inl_100"], found["inl_1000"])
    found["eq3_error_pct"] = eq3_error_pct(run.calibrated)

    # end of a transfer that finishes at the bottom of the swing, 10-step and 1000-step
    unit = thermal_voltage(run.temp)
    for setting, suffix in (("10", ""), ("1000", "_fine")):
        bottom = run.levels[setting][LEVELS - 1]
        for name, volts in (("mtx", bottom.casn - bottom.inc), ("cas", bottom.int - bottom.casn)):
            found[f"headroom_{name}{suffix}_mv"] = volts * 1e3
            found[f"headroom_{name}{suffix}_ut"] = volts / unit

    # length of each frame's start-up, and the charge it lost against the settled levels, in steps
    for name in FRAMED:
        begun = start_up(run.levels[name], run.frames[name].steps, run.top, run.bottom)
        found[f"startup_counts_{name}"] = begun.counts
        found[f"startup_lost_{name}"] = begun.lost
    return found


def dark_figures(run):
    """INL of the frame primed without a photon, from its own start-up and the settled 1000-step levels."""
    if DARK not in run.frames:
        raise PostError("no frame primed without a photon")
    steps = run.frames[DARK].steps
    begun = start_up(run.levels[DARK_SETTING], steps, run.top, run.bottom)
    return {"inl_dark_steps": inl(run.levels[DARK_SETTING], steps, run.top, run.bottom),
            "startup_counts_dark": begun.counts, "startup_lost_dark": begun.lost}


def calibration_only(text):
    """eq3 from the calibration lines alone, for a run whose staircases can't be used.

    eq3 needs only the 10- and 30-step settings, so a run that loses a fine
    setting still shows a wrong C_INT. Every other row then has no figure and
    fails in signoff as not measured.
    """
    calibrated = {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["counter_cal"]:
            target, v_gain, step_uv = _numbers(fields[1:], 3, line)
            if target in calibrated:
                raise PostError(f"setting {target:g} calibrated twice")
            calibrated[target] = (v_gain, step_uv * 1e-6)
    for target in (10, 30):
        if target not in calibrated:
            raise PostError(f"the {target}-step setting was not calibrated")
    return {"eq3_error_pct": eq3_error_pct(calibrated)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("counter_post: no run folder (argument or SIGNOFF_DIR)", file=sys.stderr)
        return 1
    log = Path(folder) / "run.log"
    try:
        text = log.read_text()
    except OSError as error:
        print(f"counter_post: {error}", file=sys.stderr)
        return 1
    try:
        run = parse(text)
        found = figures(run)
    except PostError as error:
        print(f"counter_post: {log}: {error}", file=sys.stderr)
        try:
            found = calibration_only(text)
        except PostError as second:
            print(f"counter_post: {log}: no eq3 either: {second}", file=sys.stderr)
            return 1
        print(f"counter_post: {log}: only eq3 is printed", file=sys.stderr)
    else:
        # The dark frame's figures stand apart, so a frame that never settles leaves only its own row unmeasured.
        try:
            found |= dark_figures(run)
        except PostError as error:
            print(f"counter_post: {log}: no dark-primed figures: {error}", file=sys.stderr)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
