"""Readout by charge (design review O2): the measurement, the hand comparison and one short run."""

import importlib.util
import re
import tomllib

import numpy as np
import pytest

from ravic.sizing import characterise, readout, runner

CASES = characterise.ROOT / "tests" / "cases" / "readout"
MODELS = runner.PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "continuous"

FIGURES = {"v_col": 1.12, "c_f": 1e-13, "int_start": 0.62, "t_before": 1.9e-9, "t_end": 102.05e-9}
FINE = 1e-3

# The hand value leaves out the junction and overlap capacitance of the four devices on INT,
# a few per cent. At the kit's nominal MIM it also misses slow_hot's "high" MIM corner, which
# raises a 2 um unit by 21.6 %. A factor of 2 or a missing MIM unit is outside either limit.
HAND_LIMIT = 0.10
NOMINAL_LIMIT = 0.35

# the committed table's slope against a fresh two-level run
AGREEMENT = 0.01


def level(v_int, charge, residue=0.0):
    return readout.Level(v_int, charge, residue)


# one run's figures

def test_charge_and_residue_by_hand():
    found = readout.read_level(CASES / "waves.txt", FIGURES, FINE)
    # OUT 1.12 V before SEL, 1.44 V at 102.05 ns (halfway between two rows), C_F 100 fF
    assert found.charge == pytest.approx(1e-13 * (1.12 - 1.44), rel=1e-9)
    assert found.residue == pytest.approx(1.1199 - 1.12, abs=1e-12)
    assert found.v_int == pytest.approx(0.62)
    # INT is 0.2 mV off at 100 ns and 0.1 mV off at 102.05 ns, so with a fine step of 1.5 mV it
    # comes within 0.15 mV at 101.025 ns
    assert readout.read_level(CASES / "waves.txt", FIGURES, 1.5e-3).settle == pytest.approx(101.025e-9 - 1.9e-9)


def test_settling_just_inside_and_never():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    level = np.array([0.0, 0.5, 0.8, 0.9, 0.95])
    # 0.2 from 1.0 is reached at 2.0, 0.15 halfway from 2.0 to 3.0
    assert readout.settling(time, level, 1.0, 0.2, 0.0, 4.0) == pytest.approx(2.0)
    assert readout.settling(time, level, 1.0, 0.15, 0.0, 4.0) == pytest.approx(2.5)
    assert readout.settling(time, level, 1.0, 0.15, 1.0, 4.0) == pytest.approx(1.5)
    assert readout.settling(time, level, 1.0, 0.04, 0.0, 4.0) == float("inf")
    assert readout.settling(time, level, 0.0, 1.0, 0.0, 4.0) == 0.0
    # a level falling to its target reads the same
    assert readout.settling(time, 2.0 - level, 1.0, 0.15, 0.0, 4.0) == pytest.approx(2.5)
    with pytest.raises(readout.ReadoutError):
        readout.settling(time, level, 1.0, 0.0, 0.0, 4.0)


@pytest.mark.parametrize("name", ["waves_garbled.txt", "waves_short_row.txt", "waves_short_record.txt",
                                  "no_such_waves.txt"])
def test_garbled_short_or_missing_waves_fail(name):
    with pytest.raises(readout.ReadoutError):
        readout.read_level(CASES / name, FIGURES, FINE)


@pytest.mark.parametrize("name", sorted(FIGURES))
def test_missing_figure_fails(name):
    figures = {key: value for key, value in FIGURES.items() if key != name}
    with pytest.raises(readout.ReadoutError, match=name):
        readout.read_level(CASES / "waves.txt", figures, FINE)


def test_int_off_its_preset_fails():
    # 0.2 mV off is past the 0.1 mV the preset is held to, 0.05 mV is inside
    readout.read_level(CASES / "waves.txt", FIGURES | {"int_start": 0.62005}, FINE)
    with pytest.raises(readout.ReadoutError, match="preset"):
        readout.read_level(CASES / "waves.txt", FIGURES | {"int_start": 0.6202}, FINE)


def test_bad_bench_figures_fail():
    for bad in ({"c_f": 0.0}, {"t_end": 1e-9}, {"v_col": float("nan")}):
        with pytest.raises(readout.ReadoutError):
            readout.read_level(CASES / "waves.txt", FIGURES | bad, FINE)


# fit, deviation and residue

def test_fit_and_deviation_by_hand():
    # charge 0, 1, 2, 4, 4 fC at 0.1 V apart: line 11 fF through 0 fC at the first level,
    # deviations 0, -0.1, -0.2, +0.7, -0.4 fC
    found = [level(0.6 + 0.1 * index, charge * 1e-15) for index, charge in enumerate((0, 1, 2, 4, 4))]
    summary = readout.summarise(found, swing=1.0)
    assert summary.slope == pytest.approx(11e-15)
    assert summary.deviations * 1e15 == pytest.approx([0, -0.1, -0.2, 0.7, -0.4], abs=1e-9)
    # 0.7 fC over 11 fF is 63.6 mV, 63.6 steps of 1 mV
    assert summary.deviation_steps == pytest.approx(0.7 / 11 / 1e-3)
    assert summary.deviation_at == pytest.approx(0.9)


def test_fine_step_follows_the_swing():
    found = [level(0.6 + 0.1 * index, charge * 1e-15) for index, charge in enumerate((0, 1, 2, 4, 4))]
    assert readout.summarise(found, swing=0.5).deviation_steps == pytest.approx(2 * 0.7 / 11 / 1e-3)


def test_residue_in_fine_steps():
    found = [level(0.62 + 0.1 * index, 50e-15 * index, residue)
             for index, residue in enumerate((1e-6, -3e-5, 2e-6))]
    summary = readout.summarise(found, swing=1.0)
    assert summary.residue_steps == pytest.approx(-0.03)
    assert summary.residue_at == pytest.approx(0.72)
    assert summary.deviation_steps == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("values, index, value", [
    ([0.1, -0.3, 0.2], 1, -0.3),
    ([0.2, -0.3, 0.1], 1, -0.3),
    ([-0.3, 0.1, 0.2], 0, -0.3),
    ([0.2, 0.1, -0.3], 2, -0.3),
    ([0.3, -0.2], 0, 0.3),
    ([-0.2, 0.3], 1, 0.3),
])
def test_worst_in_both_orders(values, index, value):
    assert readout.worst(values) == (index, pytest.approx(value))


def test_worst_residue_picked_in_both_orders():
    for residues in ((2e-5, -7e-5), (-7e-5, 2e-5)):
        found = [level(0.62 + 0.5 * index, 60e-15 * index, residue) for index, residue in enumerate(residues)]
        found.append(level(1.62 + 0.01, 60e-15 * 2.02))
        assert readout.summarise(found, swing=1.0).residue_steps == pytest.approx(-0.07)


def test_worst_deviation_picked_in_both_orders():
    # the same bent line read upwards and downwards gives the same worst deviation
    v_int = np.linspace(0.62, 1.62, 11)
    charge = 60e-15 * v_int + 2e-18 * (v_int - 0.9) ** 2 / 0.25
    upwards = readout.summarise([level(v, q) for v, q in zip(v_int, charge)], swing=1.0)
    downwards = readout.summarise([level(v, q) for v, q in zip(v_int[::-1], charge[::-1])], swing=1.0)
    assert upwards.deviation_steps == pytest.approx(downwards.deviation_steps)
    assert upwards.deviation_at == pytest.approx(downwards.deviation_at)


def test_criteria_just_inside_and_just_past():
    assert readout.deviation_within(0.4999) and readout.deviation_within(-0.4999)
    assert not readout.deviation_within(0.5001) and not readout.deviation_within(-0.5001)
    assert readout.residue_within(0.0999) and readout.residue_within(-0.0999)
    assert not readout.residue_within(0.1001) and not readout.residue_within(-0.1001)


def test_summary_passes_only_with_both():
    def summary(deviation, residue):
        return readout.Summary(1e-14, 0.0, np.zeros(3), deviation, 1.0, residue, 1.0)

    assert summary(0.49, 0.09).passes
    assert not summary(0.51, 0.09).passes
    assert not summary(0.49, -0.11).passes


@pytest.mark.parametrize("v_int, charge", [
    ([0.6, 0.7], [0.0, 1e-15]),
    ([0.6, 0.7, 0.7], [0.0, 1e-15, 2e-15]),
    ([0.6, 0.7, 0.8], [0.0, float("nan"), 2e-15]),
    ([0.6, 0.7, 0.8], [2e-15, 1e-15, 0.0]),
    ([0.6, 0.7, 0.8], [0.0, 1e-15]),
])
def test_fit_refuses_bad_levels(v_int, charge):
    with pytest.raises(readout.ReadoutError):
        readout.fit(v_int, charge)


def test_levels_span_the_swing():
    corner = runner.Corner("slow_hot", "ss", 1.62, 125.0)
    found = readout.levels(corner, 1.0, 11)
    assert found[0] == pytest.approx(0.62) and found[-1] == pytest.approx(1.62)
    assert np.diff(found) == pytest.approx([0.1] * 10)


def test_too_few_levels_fail_the_command():
    assert readout.main(["--levels", "10", "--netlist", str(CASES / "netlist.spice")]) == 1


# table

def test_table_round_trip(tmp_path):
    found = [readout.Level(0.62 + 0.1 * index, (60 * (0.1 * index - 0.5) + 0.01 * index ** 2) * 1e-15,
                           -1e-7 * index, (40 + index) * 1e-9) for index in range(11)]
    summary = readout.summarise(found, swing=1.0)
    path = tmp_path / "readout.csv"
    readout.write_table(path, {"slow_hot": (found, summary, 1.0)}, "python3 -m ravic.sizing.readout", CASES / "x")
    assert path.read_text().startswith("# generated by python3 -m ravic.sizing.readout")
    back = readout.read_table(path)["slow_hot"]
    assert [item.v_int for item in back] == pytest.approx([item.v_int for item in found])
    assert [item.charge for item in back] == pytest.approx([item.charge for item in found], abs=1e-21)
    assert [item.residue for item in back] == pytest.approx([item.residue for item in found], abs=1e-12)
    assert [item.settle for item in back] == pytest.approx([item.settle for item in found], abs=1e-12)


@pytest.mark.parametrize("name", ["table_garbled.csv", "no_such_table.csv", "waves.txt"])
def test_garbled_or_missing_table_fails(name):
    with pytest.raises(readout.ReadoutError):
        readout.read_table(CASES / name)


# hand comparison

def mim_at_corner(path):
    """ca (F/um2) and dw (um) of the MIM in one of the kit's parameters_cap_*.spice, corner_factor = 1."""
    text = path.read_text()
    found = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
                          text, re.MULTILINE)
        assert match, f"{path}: no {name}"
        found[name] = float(match.group(1)) + float(match.group(2))
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


def wiring_bench():
    spec = importlib.util.spec_from_file_location("inc_wiring", characterise.ROOT / "benches" / "inc_wiring.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def hand_c_int(netlist, ca, dw, cell=readout.CELL):
    """Five MIM units of the sizing table and INT's extracted wiring, less its coupling to COL.

    SEL shorts INT to COL during the read and COL does not move, so that coupling carries
    no charge to the amplifier. The netlist is read by the inc_wiring bench's own reader,
    pointed at INT.
    """
    with open(characterise.ROOT / "sizing" / "sky130.toml", "rb") as handle:
        units = tomllib.load(handle)["charge_counter"]["c_int_units"]
    wiring = wiring_bench().inc_wiring(netlist, units, ca, dw, cell=cell, net="xcnt_int")
    return wiring.c_inc + wiring.total - wiring.coupling.get("col", 0.0)


def test_hand_c_int_reads_a_netlist_by_hand():
    """The case's five 2 um x 2 um units at 2 fF/um2 and dw 0.15 um, and its wiring less its coupling to COL."""
    value = hand_c_int(CASES / "netlist.spice", 2e-15, 0.15, cell="pixel_part")
    assert value == pytest.approx(5 * 2e-15 * 2.15 * 2.15 + 2.3e-15, rel=1e-6)


def test_mim_at_the_slow_corner():
    ca, dw = mim_at_corner(MODELS / "parameters_cap_high.spice")
    assert ca == pytest.approx(2.23e-15) and dw == pytest.approx(0.245)
    assert mim_at_corner(MODELS / "parameters_cap_nom.spice") == pytest.approx((2e-15, 0.15))


@pytest.fixture(scope="module")
def extracted():
    # make test builds the layout but runs no signoff, so the extraction is made here
    return characterise.extract(readout.CELL)


@pytest.fixture(scope="module")
def fresh(extracted):
    """The top and the bottom of the swing at slow_hot, on the extracted pixel."""
    corner = runner.corners()["slow_hot"]
    swing = characterise.bench_params()["swing"]
    found, seconds = readout.sweep(corner, swing, 2, extracted, folder=readout.BUILD / "test_slow_hot")
    print(f"two levels at slow_hot: {seconds:.1f} core-s")
    return found


def test_fresh_run_reads_both_ends_of_the_swing(fresh):
    swing = characterise.bench_params()["swing"]
    for found in fresh:
        steps = found.residue / (swing / readout.FINE_STEPS)
        print(f"V_INT {found.v_int:.3f} V: {found.charge * 1e15:+.3f} fC, residue {steps:+.5f} fine step, "
              f"settled in {found.settle * 1e9:.1f} ns")
        assert readout.residue_within(steps)
        assert found.settle < 100e-9
    assert fresh[0].charge < 0 < fresh[1].charge


def test_slope_against_the_hand(fresh, extracted):
    slope = (fresh[1].charge - fresh[0].charge) / (fresh[1].v_int - fresh[0].v_int)
    nominal = hand_c_int(extracted, *characterise.mim_parameters(MODELS / "parameters_cap_nom.spice"))
    corner = hand_c_int(extracted, *mim_at_corner(MODELS / "parameters_cap_high.spice"))
    print(f"slope {slope * 1e15:.3f} fF, hand {nominal * 1e15:.3f} fF at the nominal MIM, "
          f"{corner * 1e15:.3f} fF at slow_hot's")
    assert abs(characterise.relative_error(slope, corner)) <= HAND_LIMIT
    assert abs(characterise.relative_error(slope, nominal)) <= NOMINAL_LIMIT

    # a halved or doubled C_INT would be caught by either
    for wrong in (slope / 2, slope * 2):
        assert abs(characterise.relative_error(wrong, corner)) > HAND_LIMIT
        assert abs(characterise.relative_error(wrong, nominal)) > NOMINAL_LIMIT


def test_committed_table_against_the_fresh_run(fresh):
    committed = readout.read_table(readout.TABLE)["slow_hot"]
    summary = readout.summarise(committed, characterise.bench_params()["swing"])
    slope = (fresh[1].charge - fresh[0].charge) / (fresh[1].v_int - fresh[0].v_int)
    print(f"committed slope {summary.slope * 1e15:.3f} fF, fresh {slope * 1e15:.3f} fF")
    assert abs(characterise.relative_error(slope, summary.slope)) <= AGREEMENT
    assert summary.passes
