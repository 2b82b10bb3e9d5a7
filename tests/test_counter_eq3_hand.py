"""Equation (3) by hand and in differential form (design review L1, B2, O4)."""

import re
import shutil
import tomllib

import pytest

from ravic import build
from ravic.sizing import characterise as ch

CASES = ch.ROOT / "tests" / "cases"
CAP_PARAMETERS = ch.runner.PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "continuous" / "parameters_cap_nom.spice"

# datasheet C_INC/C_INT, a constant here so that a wrong C_INT in the build shows
RATIO = 0.4

# The hand step leaves out INC's junction and overlap capacitance and the charge that M_TX's
# gate and the cascode's channel move at the TX edges, a few per cent together. A factor of 2
# or a swapped pair of capacitors is far outside.
HAND_LIMIT = 0.15
SLOPE_LIMIT = 0.20

# counts after priming and before the one that is measured, as in a frame
WARM = 3


def capacitors(sizing, ca, dw):
    table = sizing["charge_counter"]
    c_inc = ch.mim_capacitance(table["c_inc_w"], table["c_inc_l"], table["c_inc_units"], ca, dw)
    c_int = ch.mim_capacitance(table["c_int_w"], table["c_int_l"], table["c_int_units"], ca, dw)
    return c_inc, c_int


def read_sizing(root=ch.ROOT):
    with open(root / "sizing" / "sky130.toml", "rb") as handle:
        return tomllib.load(handle)


# hand calculation

def test_mim_parameters_of_the_kit():
    ca, dw = ch.mim_parameters(CAP_PARAMETERS)
    assert ca == pytest.approx(2e-15) and dw == pytest.approx(0.15)


@pytest.mark.parametrize("name", ["counter_cap_garbled.spice", "counter_cap_bad_number.spice",
                                  "no_such_file.spice"])
def test_mim_parameters_garbled_or_missing(name):
    with pytest.raises(ch.CharacteriseError):
        ch.mim_parameters(CASES / name)


def test_mim_capacitance_of_one_unit():
    assert ch.mim_capacitance(2.0, 2.0, 1, 2e-15, 0.15) == pytest.approx(2e-15 * 2.15 * 2.15)
    assert ch.mim_capacitance(2.0, 2.0, 5, 2e-15, 0.15) == pytest.approx(5 * 2e-15 * 2.15 * 2.15)
    with pytest.raises(ch.CharacteriseError):
        ch.mim_capacitance(0.0, 2.0, 1, 2e-15, 0.15)
    with pytest.raises(ch.CharacteriseError):
        ch.mim_capacitance(2.0, 2.0, 0, 2e-15, 0.15)


def test_sizing_ratio_is_the_datasheet_ratio():
    c_inc, c_int = capacitors(read_sizing(), *ch.mim_parameters(CAP_PARAMETERS))
    assert c_inc / c_int == pytest.approx(RATIO)


def test_limits_just_inside_and_just_past():
    assert abs(ch.relative_error(1.1499, 1.0)) <= HAND_LIMIT
    assert abs(ch.relative_error(1.1501, 1.0)) > HAND_LIMIT
    assert abs(ch.relative_error(0.4 * 1.1999, RATIO)) <= SLOPE_LIMIT
    assert abs(ch.relative_error(0.4 * 0.7999, RATIO)) > SLOPE_LIMIT


def test_differential_slope_and_its_bad_input():
    assert ch.differential_slope(0.1, 0.1, 0.03, 0.3) == pytest.approx(0.35)
    assert ch.differential_slope(0.03, 0.3, 0.1, 0.1) == pytest.approx(0.35)
    with pytest.raises(ch.CharacteriseError):
        ch.differential_slope(0.1, 0.2, 0.03, 0.2)
    with pytest.raises(ch.CharacteriseError):
        ch.relative_error(1.0, 0.0)
    with pytest.raises(ch.CharacteriseError):
        ch.relative_error(float("nan"), 1.0)


# simulation

def measured_step(corner, folder, v_gain, steps, netlist=ch.SCHEMATIC):
    """The count after WARM counts, centred on mid-swing, and its transfer."""
    swing = ch.bench_params()["swing"]
    middle = corner.vdd - swing / 2
    start = middle + (WARM + 0.5) * swing / steps
    result = ch.transfer(corner, folder, v_gain, start, WARM + 1, netlist=netlist)
    print(f"{folder.name}: ngspice {result.seconds:.1f} core-s")
    return result


HAND_MISS = ("miss: CNT's falling edge leaves INC 29.0 mV below V_GAIN when the transfer starts, 11.6 mV of "
             "step, and INT falls 5.8 mV more after the end of the transfer as CAS and TX fall, so the "
             "simulated 99.68 mV is 24.9 % above the hand 79.81 mV at tt")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=HAND_MISS)
def test_step_against_equation_3():
    short = ch.cached_short_form("tt")
    v_gain = short.v_gain(10)
    result = measured_step(short.corner, ch.BUILD / "eq3_tt_10", v_gain, 10)
    step = result.steps[-1]
    v_end = result.end_inc[-1]

    ca, dw = ch.mim_parameters(CAP_PARAMETERS)
    c_inc, c_int = capacitors(read_sizing(), ca, dw)
    hand = c_inc / c_int * (v_end - v_gain)
    error = ch.relative_error(step, hand)
    print(f"C_INC {c_inc * 1e15:.3f} fF, C_INT {c_int * 1e15:.3f} fF, V_GAIN {v_gain:.4f} V, "
          f"V_end {v_end:.4f} V, hand {hand * 1e3:.2f} mV, simulated {step * 1e3:.2f} mV, "
          f"error {error * 100:+.1f} %")
    assert abs(error) <= HAND_LIMIT


def slope_error(netlist, folder_name):
    short = ch.cached_short_form("tt")
    steps = {}
    for setting in (10, 30):
        result = measured_step(short.corner, ch.BUILD / f"{folder_name}_{setting}",
                               short.v_gain(setting), setting, netlist=netlist)
        steps[setting] = result.steps[-1]
    slope = ch.differential_slope(steps[10], short.v_gain(10), steps[30], short.v_gain(30))
    error = ch.relative_error(slope, RATIO)
    print(f"{folder_name}: steps {steps[10] * 1e3:.3f} and {steps[30] * 1e3:.3f} mV at V_GAIN "
          f"{short.v_gain(10):.4f} and {short.v_gain(30):.4f} V, slope {slope:.4f}, "
          f"error {error * 100:+.1f} %")
    return error


def test_differential_slope():
    assert abs(slope_error(ch.SCHEMATIC, "eq3_slope")) <= SLOPE_LIMIT


def test_halved_c_int_fails_the_slope(tmp_path):
    shutil.copytree(ch.ROOT / "circuits", tmp_path / "circuits")
    (tmp_path / "sizing").mkdir()
    text = (ch.ROOT / "sizing" / "sky130.toml").read_text()
    pattern = re.compile(r"^c_int_units\s*=\s*(\d+)\s*$", re.MULTILINE)
    units = pattern.findall(text)
    assert len(units) == 1
    text = pattern.sub(f"c_int_units = {int(units[0]) / 2:g}", text)
    (tmp_path / "sizing" / "sky130.toml").write_text(text)
    build.build_cell("charge_counter", "sky130", tmp_path / "build", root=tmp_path, layout=False)

    error = slope_error(tmp_path / "build" / "spice" / "charge_counter.spice", "eq3_halved")
    assert abs(error) > SLOPE_LIMIT
    assert error == pytest.approx(1.0, abs=0.3)
