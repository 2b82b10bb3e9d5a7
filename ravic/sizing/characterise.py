"""Counter characterisation: staircase, local step, INL fit and the deck plumbing they need."""

import argparse
import fcntl
import functools
import importlib.util
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ravic.sizing import runner

ROOT = runner.ROOT
SCHEMATIC = ROOT / "build" / "sky130" / "spice" / "charge_counter.spice"
PIXEL_SCHEMATIC = ROOT / "build" / "sky130" / "spice" / "gated_counter_pixel.spice"
PIXEL_EXTRACTED = ROOT / "build" / "extracted" / "gated_counter_pixel.spice"
PIXEL_DUT = "Xdut SEG_OPEN SEG_CLOSE SPAD RST_INC CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS gated_counter_pixel"
COUNTER_DUT = "Xdut RST_INC Q CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS charge_counter"
# One folder per pytest-xdist worker, since two workers may run the same corner at once;
# outside xdist the runs stay in build/characterise.
BUILD = ROOT / "build" / "characterise" / os.environ.get("PYTEST_XDIST_WORKER", "")
SETTINGS = (10, 30, 100, 1000)
LEVELS = 11

# INT is read 1.9 ns into the cycle, where SEL reads it: CAS is low there and INC is
# precharged to VDD in every cycle, counted or not, so INC couples the same charge into
# every reading. The end of a transfer is taken 0.55 ns before the cycle ends, 50 ps
# before CAS starts to fall.
SAMPLE_PHASE = 1.9e-9
END_OF_TRANSFER = 0.55e-9


class CharacteriseError(ValueError):
    pass


def relative(path):
    """A path relative to the project's root where it lies inside it."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def thermal_voltage(celsius):
    return counter_post().thermal_voltage(celsius)


# deck plumbing

def set_params(deck, **values):
    """Replace the value of each named `.param name = value` line; every name must occur exactly once."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.MULTILINE | re.IGNORECASE)
        found = pattern.findall(deck)
        if len(found) != 1:
            raise CharacteriseError(f"deck has {len(found)} '.param {name}' lines, expected one")
        deck = pattern.sub(f".param {name} = {_number(value)}", deck)
    return deck


def _number(value):
    value = float(value)
    if not math.isfinite(value):
        raise CharacteriseError(f"parameter value {value} is not finite")
    return f"{value:.9g}"


def bench_params(path=ROOT / "build" / "sky130" / "counter_params.sp"):
    """The .param values of the counter_params.sp that ravic.build writes."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"missing {path}; run python3 -m ravic.build sky130")
    found = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise CharacteriseError(f"{path}: garbled line {line!r}")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise CharacteriseError(f"{path}: garbled line {line!r}") from None
    if "swing" not in found:
        raise CharacteriseError(f"{path}: no swing")
    return found


def read_deck(name, root=ROOT):
    """A deck from benches/ with $ROOT resolved, as signoff does."""
    path = Path(root) / "benches" / name
    if not path.is_file():
        raise CharacteriseError(f"deck missing: {path}")
    text = path.read_text()
    for line in text.splitlines():
        if line.lower().startswith(".include"):
            included = Path(line.split(None, 1)[1].strip().replace("$ROOT", str(root)))
            if not included.is_file():
                raise CharacteriseError(f"{name} includes a missing file: {included}")
    return text.replace("$ROOT", str(root))


def counter_alone(deck):
    """A pixel bench with the counter alone in the pixel's place and Q driven by the bench.

    The studies and most tests run this form, which takes about a third of the pixel's time;
    tests/test_counter_pixel.py compares the two.
    """
    for pixel, counter in ((PIXEL_DUT, COUNTER_DUT), ("/benches/pixel_cycle.sp", "/benches/counter_stimulus.sp"),
                           (" v(spad)=0", "")):
        if deck.count(pixel) != 1:
            raise CharacteriseError(f"the deck has {deck.count(pixel)} of {pixel!r}, expected one")
        deck = deck.replace(pixel, counter)
    return deck.replace("xdut.xcnt.", "xdut.")


def pixel_netlists(netlist=None):
    """The netlists a pixel bench needs: the extracted pixel alone, or the two schematics."""
    if netlist is None:
        netlist = PIXEL_EXTRACTED if PIXEL_EXTRACTED.is_file() else PIXEL_SCHEMATIC
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CharacteriseError(f"netlist missing: {netlist}")
    if netlist.resolve() == PIXEL_SCHEMATIC.resolve():
        return (SCHEMATIC, netlist)
    return (netlist,)


def pixel_bench(deck, netlist=None):
    """A pixel bench and the netlists to run it on, with the counter's nets named as the netlist names them.

    The schematic keeps the counter as the subcircuit Xcnt; the extracted pixel is flat, with
    Xcnt's INT as xcnt_int, which signoff's probes reach from the schematic's name and ours do not.
    """
    netlists = pixel_netlists(netlist)
    if len(netlists) == 1:
        deck = deck.replace("xdut.xcnt.", "xdut.xcnt_")
    return deck, netlists


def extract(cell, config="signoff/ravic_sky130.toml"):
    """signoff's extracted netlist of one cell, made under a lock, since test workers may ask at once.

    A netlist newer than the cell's layout and every schematic is kept. Extracting it again
    would rewrite the file while another worker's ngspice or reader has it open.
    """
    lock = ROOT / "build" / f".extract_{cell}.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        if not _fresh(netlist, [ROOT / "build" / "sky130" / "gds" / f"{cell}.gds",
                                *(ROOT / "build" / "sky130" / "spice").glob("*.spice")]):
            done = subprocess.run(["signoff", "extract", config, cell], cwd=ROOT, capture_output=True, text=True)
            if done.returncode != 0:
                raise CharacteriseError(f"signoff extract {cell} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    if not netlist.is_file():
        raise CharacteriseError(f"signoff extract {cell} left no {netlist}")
    return netlist


def _fresh(made, sources):
    """Whether `made` exists and is newer than every one of `sources`, which must all exist."""
    if not made.is_file() or not sources or not all(source.is_file() for source in sources):
        return False
    return all(source.stat().st_mtime < made.stat().st_mtime for source in sources)


def read_generated(path, command):
    """The lines after the first of a generated parameter file, and the netlist its first line names."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"missing {path}; run {command}")
    lines = path.read_text().splitlines()
    first = re.fullmatch(re.escape(f"* generated by {command} --netlist ") + r"(\S+)", lines[0] if lines else "")
    if not first:
        raise CharacteriseError(f"{path}: first line does not name the command that generated it")
    netlist = Path(first.group(1))
    return (netlist if netlist.is_absolute() else ROOT / netlist), lines[1:]


def holds_pixel(netlist):
    """Whether a netlist defines the pixel, rather than the counter alone."""
    path = Path(netlist)
    if not path.is_file():
        raise CharacteriseError(f"netlist missing: {path}")
    return re.search(r"^\.subckt\s+gated_counter_pixel\s", path.read_text(), re.M | re.I) is not None


def timed_run(deck, corner, folder, netlists=(SCHEMATIC,)):
    """runner.run, returning the result and the user plus system seconds that its ngspice took."""
    result = runner.run(deck, corner, folder, netlists=netlists)
    return result, result.seconds


# short form

def counter_post(root=ROOT):
    """The short form's own post-processing module, benches/counter_post.py."""
    path = Path(root) / "benches" / "counter_post.py"
    if not path.is_file():
        raise CharacteriseError(f"missing {path}")
    spec = importlib.util.spec_from_file_location("counter_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@dataclass
class ShortForm:
    corner: runner.Corner
    deck: str
    output: str
    parsed: object
    problem: str
    calibrated: dict
    seconds: float

    @property
    def run(self):
        """The staircases as counter_post.py reads them; its complaint about the run is an error here."""
        if self.parsed is None:
            raise CharacteriseError(self.problem)
        return self.parsed

    def v_gain(self, setting):
        if setting not in self.calibrated:
            raise CharacteriseError(f"short form at {self.corner.name} did not calibrate the {setting}-step setting")
        return self.calibrated[setting]

    def steps(self, setting):
        """Step at each of the eleven levels of one setting, level 0 (top) first."""
        table = self.run.levels[setting]
        return [table[index].step for index in sorted(table)]


def short_form(corner, folder, deck=None, pixel=False):
    """Run the short-form bench at one corner and read it with its own post-processing.

    By default the counter alone stands in the pixel's place; pixel=True runs the bench as
    signoff does, on the pixel's schematic.

    The calibrated V_GAIN values stand on their own, so a complaint of counter_post.py about
    another setting's staircase is kept and raised only where the staircases are used.
    """
    post = counter_post()
    if deck is None:
        deck = read_deck("counter.sp") if pixel else counter_alone(read_deck("counter.sp"))
    netlists = pixel_netlists(PIXEL_SCHEMATIC) if pixel else (SCHEMATIC,)
    result, seconds = timed_run(deck, corner, folder, netlists=netlists)
    parsed, problem = None, ""
    try:
        parsed = post.parse(result.output)
    except post.PostError as error:
        problem = f"{folder}: {error}"
    calibrated = {}
    for setting in SETTINGS:
        name = f"v_gain_{setting}"
        if name in result.figures:
            calibrated[setting] = result.figures[name]
    return ShortForm(corner, deck, result.output, parsed, problem, calibrated, seconds)


def fixed_gain_deck(deck, v_gain, options=None, max_step=None):
    """The short-form deck cut down to the 1000-step staircase at a given V_GAIN.

    The calibration is skipped by entering the level stage directly, so two runs at different
    tolerances measure exactly the same V_GAIN. CASN starts from the deck's own first guess.
    """
    anchor = re.compile(r'^echo "counter_corner .*$', re.MULTILINE)
    if len(anchor.findall(deck)) != 1:
        raise CharacteriseError("short-form deck has no single counter_corner line to patch")
    preset = "\n".join([
        "let stage = 2",
        f"let set_vg[3] = {_number(v_gain)}",
        "let set_step[3] = swing/1000",
        "let set_casn[3] = casn_ic",
        "let set_ok[3] = 1",
        "let setting = 3",
        "let job = 0",
        "let level = order[0]",
    ])
    deck = anchor.sub(lambda match: match.group(0) + "\n" + preset, deck)
    if options is not None:
        deck = _replace_one(deck, r"^\.options\s.*reltol.*$", f".options {options}")
    if max_step is not None:
        deck = _replace_one(deck, r"^(\s*let t_stop = t_b .*\n\s*)tran \S+ \$&t_stop 0 \S+$",
                            rf"\g<1>tran {max_step} $&t_stop 0 {max_step}")
    return deck


def _replace_one(text, pattern, replacement):
    compiled = re.compile(pattern, re.MULTILINE)
    if len(compiled.findall(text)) != 1:
        raise CharacteriseError(f"expected one line matching {pattern!r}")
    return compiled.sub(replacement, text)


def remember(function):
    """Cache a function's result, or the error it raised, so that a failed long run is not repeated."""
    outcomes = {}

    @functools.wraps(function)
    def wrapper(*args):
        if args not in outcomes:
            try:
                outcomes[args] = (True, function(*args))
            except (CharacteriseError, runner.RunError) as error:
                outcomes[args] = (False, error)
        done, value = outcomes[args]
        if not done:
            raise value
        return value

    return wrapper


@remember
def cached_short_form(corner_name):
    """One short-form run per corner and process, shared by the tests."""
    corner = runner.corners()[corner_name]
    return short_form(corner, BUILD / f"short_{corner_name}")


def level_records(output, setting):
    """Start and step of one setting's eleven levels from the short form's counter_level lines, top first."""
    found = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:2] != ["counter_level", str(setting)]:
            continue
        if len(fields) != 9:
            raise CharacteriseError(f"garbled line: {line!r}")
        try:
            level, start, step_uv = int(fields[2]), float(fields[4]), float(fields[5])
        except ValueError:
            raise CharacteriseError(f"garbled line: {line!r}") from None
        # a failed run prints zeros
        if (level in found or not 0 <= level < LEVELS or not math.isfinite(start)
                or not (math.isfinite(step_uv) and step_uv > 0)):
            raise CharacteriseError(f"garbled line: {line!r}")
        found[level] = (start, step_uv * 1e-6)
    if sorted(found) != list(range(LEVELS)):
        raise CharacteriseError(f"setting {setting} lacks levels {sorted(set(range(LEVELS)) - set(found))}")
    return [found[level] for level in range(LEVELS)]


def level_steps(output, setting):
    """Steps of one setting's eleven levels from the short form's counter_level lines, top first."""
    return [step for _, step in level_records(output, setting)]


# own decks

@dataclass
class Transfer:
    start: np.ndarray
    end_int: np.ndarray
    end_inc: np.ndarray
    end_casn: np.ndarray
    seconds: float

    @property
    def steps(self):
        return -np.diff(self.start)


def frame_start(result):
    """Start of the first cycle after the priming cycles, from the t_cycle and prime_cycles a deck prints."""
    cycles = result["prime_cycles"]
    if cycles != int(cycles) or cycles < 0:
        raise CharacteriseError(f"{result.folder}: prime_cycles = {cycles} is not a whole count")
    return cycles * result["t_cycle"]


def transfer(corner, folder, v_gain, int_start, cycles, netlist=SCHEMATIC):
    """Counted cycles after priming at int_start: INT at each read, INT, INC and CASN at each transfer's end."""
    deck = set_params(read_deck("counter_transfer.sp"), v_gain=v_gain, int_start=int_start, cycles=cycles)
    result, seconds = timed_run(deck, corner, folder, netlists=(netlist,))
    t_cycle = result["t_cycle"]
    first = frame_start(result)
    time, (level, inc, casn) = read_table(Path(folder) / "waves.txt", 3)
    start = staircase(time, level, t_cycle, SAMPLE_PHASE, first)
    ends = [staircase(time, wave, t_cycle, t_cycle - END_OF_TRANSFER, first) for wave in (level, inc, casn)]
    if len(start) != cycles + 1 or len(ends[0]) != cycles:
        raise CharacteriseError(f"{folder}: record holds {len(start) - 1} cycles, expected {cycles}")
    return Transfer(start, *ends, seconds)


def headrooms(result):
    """V(CASN) - V(INC) and V(INT) - V(CASN) at the end of the last transfer."""
    inc, casn, level = result.end_inc[-1], result.end_casn[-1], result.end_int[-1]
    return float(casn - inc), float(level - casn)


def landed_transfer(corner, folder, v_gain, step, bottom, warm, landing, attempts=4):
    """Counted cycles whose last transfer ends with INT within `landing` of `bottom`."""
    start = bottom + (warm + 1) * step
    seconds = 0.0
    tried = []
    for _ in range(attempts):
        result = transfer(corner, folder, v_gain, start, warm + 1)
        seconds += result.seconds
        miss = result.end_int[-1] - bottom
        if abs(miss) <= landing:
            result.seconds = seconds
            return result
        tried.append((start, miss))

        # At the coarse settings the select gate restores only part of each priming count, so
        # INT's end moves by more than its start; a secant through the last two runs follows that.
        if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
            (start_before, miss_before), (start_last, miss_last) = tried[-2:]
            start = start_last - miss_last * (start_last - start_before) / (miss_last - miss_before)
        else:
            start -= miss
    raise CharacteriseError(f"{folder}: INT ended {miss * 1e3:+.2f} mV from {bottom:.3f} V after {attempts} runs")


def empty_cycles(corner, folder, v_gain, int_start, counted, cycles, idle=0, held=True, max_step=20e-12):
    """INT and CASN at each read after priming, through `idle` empty, `counted` counted and `cycles` empty cycles.

    held primes with INT held at int_start; otherwise RST_INT primes a frame from VDD, and
    int_start must be the supply.
    """
    if not held and int_start != corner.vdd:
        raise CharacteriseError(f"a frame primed by RST_INT starts at {corner.vdd} V, not {int_start} V")
    deck = set_params(read_deck("counter_empty.sp"), v_gain=v_gain, int_start=int_start, held=int(held),
                      idle=idle, counted=counted, cycles=cycles, max_step=max_step)
    result, seconds = timed_run(deck, corner, folder)
    t_cycle = result["t_cycle"]
    first = frame_start(result)
    time, (level, casn) = read_table(Path(folder) / "waves.txt", 2)
    stair = staircase(time, level, t_cycle, SAMPLE_PHASE, first)
    total = idle + counted + cycles
    if len(stair) != total + 1:
        raise CharacteriseError(f"{folder}: record holds {len(stair) - 1} cycles, expected {total}")
    return stair, staircase(time, casn, t_cycle, SAMPLE_PHASE, first), seconds


def long_form(corner, folder, v_gain, overrun, phase=SAMPLE_PHASE):
    """INT at `phase` of every cycle of a frame from its first read after RST_INT until `overrun` below the bottom."""
    deck = set_params(read_deck("counter_long.sp"), v_gain=v_gain, overrun=overrun)
    result, seconds = timed_run(deck, corner, folder)
    time, (level,) = read_table(Path(folder) / "int.txt", 1)
    bottom = corner.vdd - bench_params()["swing"]
    if level[-1] > bottom - overrun / 2:
        raise CharacteriseError(f"{folder}: INT ended at {level[-1]:.4f} V, above the bottom {bottom:.4f} V")
    return staircase(time, level, result["t_cycle"], phase, frame_start(result)), seconds


# waveform files

def read_table(path, columns):
    """Read an ngspice `wrdata` file of `columns` vectors, each written as a (time, value) pair."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"waveform file missing: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * columns:
            raise CharacteriseError(f"{path}:{number}: {len(fields)} fields, expected {2 * columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise CharacteriseError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise CharacteriseError(f"{path}: value not finite")
    time = table[:, 0]
    return time, [table[:, 2 * index + 1] for index in range(columns)]


# staircase

def staircase(time, level, period, phase, start=0.0):
    """INT sampled at start + phase + k * period for every cycle that lies inside the record."""
    time = np.asarray(time, dtype=float)
    level = np.asarray(level, dtype=float)
    if time.shape != level.shape or time.ndim != 1:
        raise CharacteriseError("time and level differ in shape")
    if len(time) < 2 or not (np.all(np.isfinite(time)) and np.all(np.isfinite(level))):
        raise CharacteriseError("waveform too short or not finite")
    if np.any(np.diff(time) <= 0):
        raise CharacteriseError("time does not increase")
    if not (period > 0 and 0 <= phase < period):
        raise CharacteriseError(f"bad period {period} or phase {phase}")
    first = start + phase
    if first < time[0]:
        raise CharacteriseError("record starts after the first sample point")
    count = int(math.floor((time[-1] - first) / period + 1e-9)) + 1
    if count < 2:
        raise CharacteriseError("record holds fewer than two cycles")
    samples = first + period * np.arange(count)
    return np.interp(samples, time, level)


def crossing(stair, level, clamp=0.0):
    """Fractional count at which a falling staircase first reaches `level`.

    A level above the first sample by no more than `clamp` is taken at count 0, because INT starts
    from its reset a few microvolts under the supply.
    """
    stair = _falling(stair)
    if stair[0] < level <= stair[0] + clamp:
        return 0.0
    if level > stair[0] or level < stair[-1]:
        raise CharacteriseError(f"level {level:.6g} V outside the staircase {stair[-1]:.6g} to {stair[0]:.6g} V")
    below = int(np.argmax(stair <= level))
    if below == 0:
        return 0.0
    upper, lower = stair[below - 1], stair[below]
    return below - 1 + (upper - level) / (upper - lower)


def local_step(stair, level, counts, clamp=0.0):
    """Mean step over `counts` counts centred where the staircase crosses `level`.

    The window slides inward at either end of the staircase.
    """
    stair = _falling(stair)
    if counts < 1 or len(stair) < counts + 1:
        raise CharacteriseError(f"staircase of {len(stair) - 1} counts can't average {counts}")
    centre = crossing(stair, level, clamp)
    first = int(round(centre - counts / 2))
    first = min(max(first, 0), len(stair) - 1 - counts)
    return (stair[first] - stair[first + counts]) / counts


def steps_to_swing(stair, top, swing, clamp=0.0):
    """Counts taken to fall from `top` to `top - swing`."""
    if swing <= 0:
        raise CharacteriseError(f"swing {swing} must be positive")
    return crossing(stair, top - swing) - crossing(stair, top, clamp)


def inl(stair, top, swing, clamp=0.0):
    """Largest distance, in steps, of the staircase from its least-squares line.

    The fit takes every count from the one at `top` to the last one above `top - swing`, so a
    count that starts the frame above `top` stays in.
    """
    stair = _falling(stair)
    first = math.ceil(crossing(stair, top, clamp) - 1e-9)
    last = math.floor(crossing(stair, top - swing) + 1e-9)
    counts = np.arange(first, last + 1)
    if len(counts) < 3:
        raise CharacteriseError("fewer than three counts inside the swing")
    slope, offset = np.polyfit(counts, stair[counts], 1)
    if slope >= 0:
        raise CharacteriseError("staircase does not fall")
    residue = stair[counts] - (offset + slope * counts)
    return float(np.max(np.abs(residue)) / -slope)


def worst_difference(values, references):
    """Index and signed difference of the pair that differs most."""
    values = np.asarray(values, dtype=float)
    references = np.asarray(references, dtype=float)
    if values.shape != references.shape or values.ndim != 1 or len(values) == 0:
        raise CharacteriseError("values and references differ in length or are empty")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(references))):
        raise CharacteriseError("value not finite")
    difference = values - references
    index = int(np.argmax(np.abs(difference)))
    return index, float(difference[index])


def largest_movement(levels):
    """Signed change of the cycle that moves INT most."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 2 or not np.all(np.isfinite(levels)):
        raise CharacteriseError("need two or more finite levels")
    return largest_change(np.diff(levels))


def largest_change(moves):
    """The signed change of largest size."""
    moves = np.asarray(moves, dtype=float)
    if moves.ndim != 1 or len(moves) == 0 or not np.all(np.isfinite(moves)):
        raise CharacteriseError("no finite changes")
    return float(moves[int(np.argmax(np.abs(moves)))])


def movement(stair, first, cycles):
    """Signed change of INT from read `first` to the read `cycles` cycles later."""
    stair = np.asarray(stair, dtype=float)
    if stair.ndim != 1 or not np.all(np.isfinite(stair)):
        raise CharacteriseError("staircase must hold finite levels")
    if cycles < 1 or first < 0 or first + cycles >= len(stair):
        raise CharacteriseError(f"reads {first} and {first + cycles} are not both in a staircase of {len(stair)}")
    return float(stair[first + cycles] - stair[first])


def _falling(stair):
    stair = np.asarray(stair, dtype=float)
    if stair.ndim != 1 or len(stair) < 2 or not np.all(np.isfinite(stair)):
        raise CharacteriseError("staircase must hold two or more finite levels")
    if stair[-1] >= stair[0]:
        raise CharacteriseError("staircase does not fall")
    return stair


# equation (3)

def mim_parameters(path):
    """ca (F/um2) and dw (um) of the SKY130 MIM from a parameters_cap_*.spice file."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"capacitor parameter file missing: {path}")
    found = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor",
                          path.read_text(), re.MULTILINE)
        if not match:
            raise CharacteriseError(f"{path}: no nominal value of {name}")
        try:
            found[name] = float(match.group(1))
        except ValueError:
            raise CharacteriseError(f"{path}: garbled value of {name}") from None
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


def mim_capacitance(width, length, units, ca, dw):
    """C = units x ca (w + dw)(l + dw), sizes in um, ca in F/um2."""
    if min(width, length) <= 0 or units < 1 or ca <= 0:
        raise CharacteriseError(f"bad MIM w={width} l={length} units={units} ca={ca}")
    return units * ca * (width + dw) * (length + dw)


def differential_slope(step_low, gain_low, step_high, gain_high):
    """Fall of the step per volt of V_GAIN between two settings."""
    if gain_high == gain_low:
        raise CharacteriseError("the two settings have the same V_GAIN")
    return (step_low - step_high) / (gain_high - gain_low)


def relative_error(value, reference):
    if reference == 0 or not (math.isfinite(value) and math.isfinite(reference)):
        raise CharacteriseError(f"can't compare {value} with {reference}")
    return value / reference - 1.0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Time one short-form bench run on the pixel's schematic.")
    parser.add_argument("corner")
    args = parser.parse_args(argv)
    corners = runner.corners()
    if args.corner not in corners:
        print(f"characterise: no corner {args.corner!r}", file=sys.stderr)
        return 1
    try:
        result = short_form(corners[args.corner], BUILD / f"cost_{args.corner}", pixel=True)
    except (CharacteriseError, runner.RunError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"short_form_core_s = {result.seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
