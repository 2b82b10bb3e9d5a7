"""Count history at the 1000-step setting: counts read long after they were made, a dark frame, a late count."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from ravic.sizing import characterise as ch

CASES = ch.ROOT / "tests" / "cases"
CORNERS = ("slow_hot", "fast_cold")

# bar, in settled steps of the top level
SHARE = 0.1

# counts after priming, and the long stretch of empty cycles
COUNTS = 5
LONG = 1000

# The 1000-cycle frames run at reltol 1e-6 (benches/counter_empty.sp) with a 1 ns step cap;
# the edges' breakpoints still cut the step where anything switches. One corner reruns the
# first CHECK empty cycles at the bench's 20 ps cap.
LOOSE = 1e-9
TIGHT = 20e-12
CHECK = 100
TIGHT_AGREEMENT = 0.1

# the short form's resolution
STEP_AGREEMENT = 10e-6

# RST_INT's release leaves INT above VDD, 48.6 mV at slow_hot and 86.1 mV at fast_cold, where
# the reset PMOS and the select gate's PMOS, their gates at VDD, draw it back in weak inversion.
AFTER_LONG_MISSES = {
    "slow_hot": "miss: INT falls 288.72 uV in the 1000 empty cycles after the last count, from 48.6 mV above VDD",
    "fast_cold": "miss: INT falls 101.78 uV in the 1000 empty cycles after the last count, from 86.1 mV above VDD",
}

# fast_cold's fall lies on its bar (101.6 to 101.8 uV, a tenth of the short form's step), so
# that case is listed without strict: it passes or misses by 0.2 uV as the short form moves
ON_THE_BAR = {"fast_cold"}
DARK_MISSES = {
    "slow_hot": "miss: INT falls 333.62 uV in a dark frame of 1000 cycles, from 48.6 mV above VDD",
    "fast_cold": "miss: INT falls 122.46 uV in a dark frame of 1000 cycles, from 86.1 mV above VDD",
}


def cases(misses):
    for corner in CORNERS:
        marks = []
        if corner in misses:
            strict = not (misses is AFTER_LONG_MISSES and corner in ON_THE_BAR)
            marks = [pytest.mark.xfail(strict=strict, raises=AssertionError, reason=misses[corner])]
        yield pytest.param(corner, marks=marks, id=corner)


# post-processing

def test_movement_is_signed():
    stair = [1.85, 1.849, 1.849 - 2e-6, 1.849 + 3e-6]
    assert ch.movement(stair, 1, 1) == pytest.approx(-2e-6)
    assert ch.movement(stair, 1, 2) == pytest.approx(3e-6)
    assert ch.movement(stair, 0, 1) == pytest.approx(-1e-3)


@pytest.mark.parametrize("first, cycles", [(0, 0), (-1, 1), (2, 2), (0, 4)])
def test_movement_outside_the_staircase_fails(first, cycles):
    with pytest.raises(ch.CharacteriseError):
        ch.movement([1.85, 1.849, 1.848, 1.847], first, cycles)


def test_movement_of_broken_input_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.movement([1.85, np.nan, 1.848], 0, 2)
    with pytest.raises(ch.CharacteriseError):
        ch.movement([[1.85, 1.849]], 0, 1)


@pytest.mark.parametrize("moved, inside", [(99.9e-6, True), (-99.9e-6, True),
                                           (100.1e-6, False), (-100.1e-6, False)])
def test_bar_just_inside_and_just_past(moved, inside):
    assert (abs(ch.movement([1.85, 1.85 + moved], 0, 1)) <= SHARE * 1e-3) == inside


def fake_run(monkeypatch, figures):
    def run(deck, corner, folder, netlists=()):
        shutil.copy(CASES / "counter_frame_waves.txt", Path(folder) / "waves.txt")
        return ch.runner.Result(corner, folder, "", figures), 0.0

    monkeypatch.setattr(ch, "timed_run", run)


def test_frame_is_read_from_the_first_cycle_after_priming(monkeypatch, tmp_path):
    fake_run(monkeypatch, {"t_cycle": 10e-9, "prime_cycles": 2})
    corner = ch.runner.corners()["tt"]
    stair, casn, _ = ch.empty_cycles(corner, tmp_path, 0.4, corner.vdd, 1, 2, held=False)
    assert stair == pytest.approx([1.85, 1.849, 1.849, 1.849])
    assert casn == pytest.approx([0.4] * 4)


@pytest.mark.parametrize("figures, cycles, error", [
    ({"t_cycle": 10e-9, "prime_cycles": 2}, LONG, ch.CharacteriseError),
    ({"t_cycle": 10e-9, "prime_cycles": 2.5}, 2, ch.CharacteriseError),
    ({"t_cycle": 10e-9}, 2, ch.runner.RunError),
], ids=["record-cut-short", "fractional-priming", "no-priming-count"])
def test_bad_frame_record_fails(monkeypatch, tmp_path, figures, cycles, error):
    fake_run(monkeypatch, figures)
    corner = ch.runner.corners()["tt"]
    with pytest.raises(error):
        ch.empty_cycles(corner, tmp_path, 0.4, corner.vdd, 1, cycles, held=False)


def test_frame_from_rst_int_starts_at_the_supply(tmp_path):
    corner = ch.runner.corners()["tt"]
    with pytest.raises(ch.CharacteriseError):
        ch.empty_cycles(corner, tmp_path, 0.4, corner.vdd - 0.5, 1, 2, held=False)


# simulation

def bar(short):
    """A tenth of the short form's top-level step at the 1000-step setting.

    The step is read from the bench's own level lines, so that a complaint of counter_post.py
    about another level's settling does not stop these cases.
    """
    return SHARE * ch.level_steps(short.output, 1000)[0]


def frame(corner_name, name, idle, counted, cycles, max_step=LOOSE):
    short = ch.cached_short_form(corner_name)
    corner = short.corner
    stair, casn, seconds = ch.empty_cycles(corner, ch.BUILD / f"history_{corner_name}_{name}", short.v_gain(1000),
                                           corner.vdd, counted, cycles, idle=idle, held=False, max_step=max_step)
    print(f"{corner_name} {name} frame: V_GAIN {short.v_gain(1000):.6g} V, first read {stair[0]:.4f} V, "
          f"CASN {casn[0]:.4f} to {casn[-1]:.4f} V, ngspice {seconds:.1f} core-s")
    return short, stair


@ch.remember
def counted_frame(corner_name):
    """Priming, COUNTS counts, then LONG empty cycles."""
    return frame(corner_name, "counted", 0, COUNTS, LONG)


@ch.remember
def dark_frame(corner_name):
    """Priming, LONG empty cycles, then one count."""
    return frame(corner_name, "dark", LONG, 1, 0)


@pytest.mark.parametrize("corner", list(cases({})))
def test_count_read_one_cycle_later(corner):
    short, stair = counted_frame(corner)
    moved = ch.movement(stair, COUNTS, 1)
    print(f"{corner}: INT moved {moved * 1e6:+.3f} uV in the empty cycle after the last count, "
          f"bar {bar(short) * 1e6:.1f} uV")
    assert abs(moved) <= bar(short)


@pytest.mark.parametrize("corner", list(cases(AFTER_LONG_MISSES)))
def test_count_read_1000_cycles_later(corner):
    short, stair = counted_frame(corner)
    moved = ch.movement(stair, COUNTS, LONG)
    print(f"{corner}: INT moved {moved * 1e6:+.2f} uV in the {LONG} empty cycles after the last count, "
          f"bar {bar(short) * 1e6:.1f} uV")
    assert abs(moved) <= bar(short)


@pytest.mark.parametrize("corner", list(cases(DARK_MISSES)))
def test_dark_frame(corner):
    short, stair = dark_frame(corner)
    moved = ch.movement(stair, 0, LONG)
    print(f"{corner}: INT moved {moved * 1e6:+.2f} uV in a dark frame of {LONG} cycles from {stair[0]:.4f} V, "
          f"bar {bar(short) * 1e6:.1f} uV")
    assert abs(moved) <= bar(short)


@pytest.mark.parametrize("corner", list(cases({})))
def test_count_after_a_long_idle(corner):
    short, counted = counted_frame(corner)
    _, dark = dark_frame(corner)
    early = -ch.movement(counted, 0, 1)
    late = -ch.movement(dark, LONG, 1)
    print(f"{corner}: count right after priming {early * 1e6:.2f} uV, after {LONG} empty cycles "
          f"{late * 1e6:.2f} uV, {(late - early) * 1e6:+.2f} uV apart, bar {bar(short) * 1e6:.1f} uV")
    assert abs(late - early) <= bar(short)


# second simulations

@pytest.mark.parametrize("corner", CORNERS)
def test_count_after_priming_against_the_short_form(corner):
    short, counted = counted_frame(corner)
    step = -ch.movement(counted, 0, 1)
    reference = short.run.frames["1000"].steps[0]
    print(f"{corner}: first count of the frame {step * 1e6:.2f} uV, of the short form's frame "
          f"{reference * 1e6:.2f} uV")
    assert abs(step - reference) <= STEP_AGREEMENT


def test_loose_step_against_the_bench_step():
    short, loose = counted_frame("slow_hot")
    _, tight = frame("slow_hot", "tight", 0, COUNTS, CHECK, max_step=TIGHT)
    moved = ch.movement(loose, COUNTS, CHECK)
    reference = ch.movement(tight, COUNTS, CHECK)
    print(f"slow_hot: INT moved {moved * 1e6:+.3f} uV in {CHECK} empty cycles at a {LOOSE * 1e9:g} ns cap, "
          f"{reference * 1e6:+.3f} uV at {TIGHT * 1e12:g} ps")
    assert abs(moved - reference) <= TIGHT_AGREEMENT * abs(reference)
