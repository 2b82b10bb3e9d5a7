"""Drift study: measurement code on committed cases and one counted cycle on the extracted pixel."""

import os
from pathlib import Path

import numpy as np
import pytest

from ravic.sizing import characterise, drift, runner, spread

CASES = Path(__file__).parent / "cases" / "drift"
STEP = 1e-3

# waves_*.txt: one cycle of 10 ns before the reads, then three empty cycles
T_CYCLE = 10e-9
SKIPPED = 1


def read(name, counted=0, cycles=3):
    return drift.read_run(CASES / name, T_CYCLE, SKIPPED, counted, cycles)


# picking and limits

@pytest.mark.parametrize("moves, expected", [([0.02, -0.05, 0.01], -0.05), ([-0.02, 0.05, -0.01], 0.05),
                                             ([0.05, -0.02], 0.05), ([-0.02, 0.05], 0.05)])
def test_largest_in_either_order(moves, expected):
    assert drift.largest(moves) == pytest.approx(expected)


@pytest.mark.parametrize("moves, inside", [([0.0999], True), ([-0.0999], True), ([0.1001], False),
                                           ([-0.1001], False), ([0.01, 0.1001, 0.01], False)])
def test_limit_just_inside_and_just_past(moves, inside):
    assert drift.within_limit(moves) is inside


def test_limit_from_levels_in_volts():
    assert drift.within_limit(drift.movements([1.3, 1.3 - 0.0999e-3], 0, STEP))
    assert not drift.within_limit(drift.movements([1.3, 1.3 + 0.1001e-3], 0, STEP))
    assert drift.movements([1.3, 1.299, 1.299 + 0.05e-3], 1, STEP) == pytest.approx([0.05])


@pytest.mark.parametrize("moves", [[], [np.nan], [0.01, np.inf]])
def test_limit_refuses_no_or_broken_movements(moves):
    with pytest.raises(drift.DriftError):
        drift.within_limit(moves)
    with pytest.raises(drift.DriftError):
        drift.largest(moves)


def test_movements_refuse_too_few_reads():
    with pytest.raises(drift.DriftError):
        drift.movements([1.3, 1.2], 1, STEP)


# waves

def test_empty_cycles_read_from_waves():
    found = read("waves_empty.txt")
    assert found.reads == pytest.approx([1.3, 1.30002, 1.29997, 1.29998], abs=1e-9)
    moves = drift.movements(found.reads, 0, STEP)
    assert moves == pytest.approx([0.02, -0.05, 0.01], abs=1e-6)
    assert drift.largest(moves) == pytest.approx(-0.05, abs=1e-6)

    # Q high at the start of the first cycle is the cycle before's, and doesn't count
    assert found.q_peaks == pytest.approx([0, 0, 0])
    assert drift.quiet(found.q_peaks, 1.8)


def test_q_set_in_an_empty_cycle_fails():
    found = read("waves_q_set.txt")
    assert found.q_peaks[1] == pytest.approx(1.5)
    assert not drift.quiet(found.q_peaks, 1.8)


@pytest.mark.parametrize("cycles", [2, 4])
def test_wrong_number_of_cycles_fails(cycles):
    with pytest.raises(drift.DriftError, match="record holds 3 cycles"):
        read("waves_empty.txt", cycles=cycles)


@pytest.mark.parametrize("name", ["waves_garbled.txt", "waves_short_row.txt", "waves_one_row.txt", "missing.txt"])
def test_broken_waves_fail(name):
    with pytest.raises(drift.DriftError):
        read(name)


# short form reference

def test_reference_levels_and_step_between_them():
    starts, steps = drift.reference_levels((CASES / "short_form.txt").read_text())
    assert len(starts) == 11
    assert starts[3] == pytest.approx(1.3295)
    assert steps[3] == pytest.approx(1030e-6)
    calibration = drift.Calibration(None, 0.391, starts, steps, 0.0, True)

    # halfway between level 2 (1.4295 V, 1020 uV) and level 3 (1.3295 V, 1030 uV)
    assert calibration.step_at(1.3795) == pytest.approx(1025e-6)
    with pytest.raises(drift.DriftError):
        calibration.step_at(1.70)


@pytest.mark.parametrize("name", ["short_form_missing_level.txt", "short_form_garbled.txt"])
def test_broken_short_form_fails(name):
    with pytest.raises(drift.DriftError):
        drift.reference_levels((CASES / name).read_text())


@pytest.mark.parametrize("counted, within", [(1.0999, True), (0.9001, True), (1.1001, False), (0.8999, False),
                                             (-1.0, False)])
def test_counted_step_agreement_just_inside_and_past(counted, within):
    assert drift.agreement(counted, 1.0)[1] is within


def row(counted_move=-1.0, reference=1.0, counted_q=1.8, moves=(0.02, -0.05, 0.01)):
    """A run of one counted and three empty cycles at tt, from waves_empty.txt's reads."""
    found = read("waves_empty.txt")
    found.q_peaks = np.concatenate([[counted_q], found.q_peaks])
    return drift.Row("tt", 1.3, 1.8, 0.36, found, 1, np.array(moves), counted_move, reference)


@pytest.mark.parametrize("changes, outcome", [
    ({}, "pass"),
    ({"counted_move": -1.0999}, "pass"),
    ({"counted_move": -1.1001}, "fail"),
    ({"counted_move": +1.0}, "fail"),
    ({"reference": float("nan")}, "fail"),
    ({"counted_q": 0.5}, "fail"),
    ({"moves": (0.02, 0.1001, 0.01)}, "fail"),
])
def test_verdict(changes, outcome):
    assert drift.verdict(row(**changes)) == outcome


# one simulation

def test_counted_cycle_is_one_step():
    """Twelve photons from mid-swing at tt with the spread bench's V_GAIN, which the short form
    calibrated there to 1 mV on the extracted pixel. The last count is within 10 % of one step
    (about 5 % short of the settled step, as CASN still rises), and the empty cycle after it is quiet."""
    extracted = characterise.extract("gated_counter_pixel")
    netlist, gains = spread.read_params()
    assert netlist.resolve() == extracted.resolve()
    corner = runner.corners()["tt"]
    params = characterise.bench_params()
    folder = runner.ROOT / "build" / "drift" / "tests" / os.environ.get("PYTEST_XDIST_WORKER", "main")
    level = corner.vdd - params["swing"] / 2 + 10 * STEP
    found = drift.simulate(corner, folder, netlist, gains[1000], level, params["v_cas"] - 0.85, counted=12, cycles=1)
    counted = (found.reads[12] - found.reads[11]) / STEP
    empty = drift.movements(found.reads, 12, STEP)
    print(f"last counted cycle {counted:+.4f} step, empty cycle {empty[0]:+.4f} step, {found.seconds:.1f} core-s")
    assert drift.agreement(-counted, 1.0)[1]
    assert drift.within_limit(empty)
    assert np.all(found.q_peaks[:12] > corner.vdd / 2)
    assert drift.quiet(found.q_peaks[12:], corner.vdd)
