"""INC's wiring capacitance against C_INC, from extracted netlists."""

import importlib.util
import os
import re
import subprocess
import sys
import tomllib

import pytest

from ravic.sizing import characterise as ch

ROOT = ch.ROOT
BENCH = ROOT / "benches" / "inc_wiring.py"
CASES = ROOT / "tests" / "cases" / "inc_wiring"
FIXTURES = ROOT / "tests" / "fixtures"
CAP_PARAMETERS = ch.runner.PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "continuous" / "parameters_cap_nom.spice"
FIGURE = re.compile(r"(\w+) = (\S+)")
NEIGHBOUR = re.compile(r"INC to (\S+): (\S+) fF")

# The cases print six digits, so 1e-5 is as tight as they allow; a capacitor counted
# twice or left out moves the sum by far more.
TIGHT = 1e-5


def run_bench(netlist, units=1, environment=None):
    command = [sys.executable, str(BENCH)] + ([str(netlist)] if netlist else []) + ["--units", str(units)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env=environment or os.environ)


def figures(done):
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        if match := FIGURE.fullmatch(line):
            found[match.group(1)] = float(match.group(2))
    assert set(found) == {"inc_wiring_ff", "c_inc_ff", "inc_wiring_pct"}, done.stdout
    return found


def neighbours(done):
    return {match.group(1): float(match.group(2)) for match in map(NEIGHBOUR.fullmatch, done.stdout.splitlines()) if match}


def c_inc_ff(width, length, units):
    return ch.mim_capacitance(width, length, units, *ch.mim_parameters(CAP_PARAMETERS)) * 1e15


def spec_row():
    with open(ROOT / "signoff" / "ravic_sky130.toml", "rb") as handle:
        config = tomllib.load(handle)
    rows = [row for row in config["spec"] if row["name"] == "inc_wiring"]
    benches = [bench for bench in config["bench"] if bench["name"] == "inc"]
    assert len(rows) == 1 and len(benches) == 1
    return rows[0], benches[0]


# hand sums

def test_clean_case_against_hand_sum():
    done = run_bench(CASES / "clean.spice")
    found = figures(done)
    hand = 1.2 + 0.3 + 0.5 + 0.25 + 0.15 + 0.08 + 0.02 + 2 * 0.01
    assert found["inc_wiring_ff"] == pytest.approx(hand, rel=TIGHT)
    assert found["c_inc_ff"] == pytest.approx(c_inc_ff(4.85, 4.85, 1), rel=TIGHT)
    assert found["inc_wiring_pct"] == pytest.approx(100 * hand / c_inc_ff(4.85, 4.85, 1), rel=TIGHT)
    assert neighbours(done) == pytest.approx(
        {"VSS": 1.5, "GTX": 0.5, "QX_B": 0.25, "INT": 0.15, "Q": 0.08, "TX": 0.02, "CAS": 0.02}, rel=TIGHT)


def test_rc_pieces_against_hand_sum():
    done = run_bench(CASES / "rc.spice", units=2)
    found = figures(done)
    hand = 1.1 + 0.6 + 0.0100375 + 0.3 + 0.02
    assert found["inc_wiring_ff"] == pytest.approx(hand, rel=TIGHT)
    assert found["c_inc_ff"] == pytest.approx(c_inc_ff(2, 2, 2), rel=TIGHT)
    assert neighbours(done) == pytest.approx(
        {"VSS": 1.7, "gtx": 0.3, "rst_inc_b": 0.02, "CAS": 0.0100375}, rel=1e-3)
    assert "inc__label9xt3 to inc__label9xt4" in done.stdout


def test_other_kit_capacitors_count_as_wiring():
    found = figures(run_bench(CASES / "kit_capacitors.spice"))
    assert found["inc_wiring_ff"] == pytest.approx(1 + 2 * c_inc_ff(0.85, 0.85, 1), rel=TIGHT)


@pytest.mark.parametrize("name, expected", [
    ("order_small_first.spice", {"Q": 1.0, "TX": 3.0}),
    ("order_large_first.spice", {"Q": 3.0, "TX": 1.0}),
])
def test_unequal_capacitors_in_both_orders(name, expected):
    done = run_bench(CASES / name)
    assert figures(done)["inc_wiring_ff"] == pytest.approx(4.0, rel=TIGHT)
    assert neighbours(done) == pytest.approx(expected, rel=TIGHT)


# the 10 % row

def test_spec_row_reads_the_bench():
    row, bench = spec_row()
    assert row["figure"] == "inc.inc_wiring_pct"
    assert row["max"] == 10
    assert bench["command"] == "python3 benches/inc_wiring.py"
    assert bench["cell"] == "charge_counter"


@pytest.mark.parametrize("name, wiring, meets", [("over.spice", 5.05, False), ("under.spice", 4.95, True)])
def test_just_past_and_just_under_the_row(name, wiring, meets):
    row, _ = spec_row()
    percent = figures(run_bench(CASES / name))["inc_wiring_pct"]
    assert percent == pytest.approx(100 * wiring / c_inc_ff(4.85, 4.85, 1), rel=TIGHT)
    assert (percent <= row["max"]) is meets


# extracted layout

def test_extracted_fixture():
    done = run_bench(FIXTURES / "charge_counter_extracted.spice", units=2)
    found = figures(done)
    assert found["inc_wiring_ff"] == pytest.approx(3.76477, rel=TIGHT)
    assert found["c_inc_ff"] == pytest.approx(c_inc_ff(2, 2, 2), rel=TIGHT)
    coupled = neighbours(done)
    assert len(coupled) == 15
    assert coupled["VSS"] == pytest.approx(2.214, rel=1e-3)
    assert coupled["rst_inc_b"] == pytest.approx(0.00665, rel=1e-3)


# refusals

@pytest.mark.parametrize("name, units, message", [
    ("absent.spice", 1, "no netlist"),
    ("no_inc.spice", 1, "no net INC"),
    ("no_mim.spice", 1, "no sky130_fd_pr__cap_mim_m3_1 between INC and VSS"),
    ("two_mims.spice", 1, "2 MIM units between INC and VSS, expected 1"),
    ("garbled.spice", 1, "garbled value '1.2x'"),
    ("garbled_elsewhere.spice", 1, "garbled value '1..5f'"),
    ("garbled_mim.spice", 1, "garbled value '4.8.5'"),
    ("bottom_plate.spice", 1, "bottom plate on INC"),
    ("varactor.spice", 1, "can't value"),
    ("clean.spice", 2, "1 MIM units between INC and VSS, expected 2"),
])
def test_refused(name, units, message):
    done = run_bench(CASES / name, units=units)
    assert done.returncode == 1
    assert message in done.stderr
    assert done.stdout == ""


def test_no_netlist_named():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
    done = run_bench(None, environment=environment)
    assert done.returncode == 1
    assert "no $SIGNOFF_NETLIST" in done.stderr


@pytest.fixture(scope="module")
def bench_module():
    spec = importlib.util.spec_from_file_location("inc_wiring", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("text, farads", [
    ("1.2f", 1.2e-15), ("300a", 300e-18), ("0.0005p", 0.5e-15), ("2.5e-16", 2.5e-16),
    ("80aF", 80e-18), ("1e-3pF", 1e-15), ("1.5fF", 1.5e-15), (".5n", 0.5e-9), ("3", 3.0),
])
def test_spice_values(bench_module, text, farads):
    assert bench_module.spice_value(text, "C1") == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["1.2x", "f", "", "-1f", "1,5f", "{c_w}", "1..5f", "1e", "nan", "1fFF"])
def test_spice_values_refused(bench_module, text):
    with pytest.raises(bench_module.WiringError):
        bench_module.spice_value(text, "C1")
