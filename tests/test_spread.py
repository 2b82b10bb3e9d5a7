import math
import os
import shutil
from xml.etree import ElementTree

import pytest

from ravic.sizing import characterise, runner, spread

CASES = spread.ROOT / "tests" / "cases" / "spread"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
MIM = "sky130_fd_pr__cap_mim_m3_1"
FOLDER = spread.BUILD / "tests" / os.environ.get("PYTEST_XDIST_WORKER", "")


@pytest.fixture(scope="module")
def formulas():
    return spread.read_formulas(), spread.read_coefficients()


def sigma_of(formulas, model, width, length, mult=1):
    found, coefficients = formulas
    return spread.one_sigma(found[model], coefficients, width, length, mult)


# one-sigma mismatch against a hand calculation

def test_nfet_sigma_by_hand(formulas):
    # 3.356 mV / sqrt(0.42 x 0.8) x (0.064/0.8 + 0.992) x (0.245/0.42 + 0.965) x (0.056/0.336 + 0.999)
    hand = 3.356e-3 / 0.579655 * 1.072 * 1.548333 * 1.165667
    assert sigma_of(formulas, NFET, 0.42, 0.8) == pytest.approx(hand, rel=1e-5)
    assert hand == pytest.approx(11.20e-3, abs=0.01e-3)


def test_pfet_sigma_has_no_geometry_factors(formulas):
    # 5.856 mV / sqrt(0.6 x 0.6)
    assert sigma_of(formulas, PFET, 0.6, 0.6) == pytest.approx(9.76e-3, rel=1e-6)


def test_mim_sigma_by_hand(formulas):
    # 4.7e-3 / sqrt(2.15 x 2.15), with dw = 0.15 um
    assert sigma_of(formulas, MIM, 2.0, 2.0) == pytest.approx(4.7e-3 / 2.15, rel=1e-6)


def test_mult_divides_by_its_root(formulas):
    assert sigma_of(formulas, NFET, 0.42, 0.8, 2) == pytest.approx(sigma_of(formulas, NFET, 0.42, 0.8) / math.sqrt(2))


def test_bad_size_fails(formulas):
    with pytest.raises(spread.SpreadError, match="bad size"):
        sigma_of(formulas, NFET, 0.0, 0.8)


def test_unknown_name_in_a_formula_fails(formulas):
    _, coefficients = formulas
    formula = spread.Formula(NFET, {}, "sw_mm_vth0_sky130_fd_pr__nfet_01v8*agauss(0,1.0,1)*nokit_factor")
    with pytest.raises(spread.SpreadError, match="nokit_factor"):
        spread.one_sigma(formula, coefficients, 0.42, 0.8)


def test_formula_without_mismatch_fails(formulas):
    _, coefficients = formulas
    formula = spread.Formula(NFET, {}, "0.01*agauss(0,1.0,1)*0")
    with pytest.raises(spread.SpreadError, match="not positive"):
        spread.one_sigma(formula, coefficients, 0.42, 0.8)


def test_missing_model_files_fail(tmp_path):
    with pytest.raises(spread.SpreadError, match="models_fet.spice"):
        spread.read_formulas(tmp_path)
    with pytest.raises(spread.SpreadError, match="models_global.spice"):
        spread.read_coefficients(tmp_path)


def test_subcircuit_without_delvto_fails():
    with pytest.raises(spread.SpreadError, match="sets no delvto"):
        spread.read_formulas(CASES / "no_delvto")


def test_subcircuit_missing_from_the_models_fails(tmp_path):
    shutil.copy(CASES / "no_delvto" / "models_fet.spice", tmp_path)
    text = (tmp_path / "models_fet.spice").read_text().replace("nfet_01v8", "nfet_01v8_lvt")
    (tmp_path / "models_fet.spice").write_text(text)
    with pytest.raises(spread.SpreadError, match="0 subcircuits sky130_fd_pr__nfet_01v8"):
        spread.read_formulas(tmp_path)


def test_garbled_coefficient_fails():
    with pytest.raises(spread.SpreadError, match="garbled value"):
        spread.read_coefficients(CASES / "global_garbled")


def test_missing_coefficient_fails():
    with pytest.raises(spread.SpreadError, match="pfet_01v8"):
        spread.read_coefficients(CASES / "global_no_pfet")


# devices of a netlist

def test_devices_of_the_schematic():
    devices = {device.name: device for device in spread.read_devices(characterise.SCHEMATIC)}
    assert len(devices) == 29
    assert (devices["xmtx"].model, devices["xmtx"].width, devices["xmtx"].length) == (NFET, 0.42, 0.8)
    assert devices["xcint"].model == MIM and devices["xcint"].capacitor


def test_extracted_style_lines_and_mult(formulas):
    devices = spread.with_sigmas(spread.read_devices(CASES / "netlist_mult.spice"))
    assert [device.name for device in devices] == ["x0", "x1"]
    assert devices[0].mult == 2
    assert devices[0].sigma == pytest.approx(sigma_of(formulas, NFET, 0.42, 0.8) / math.sqrt(2))
    assert devices[1].sigma == pytest.approx(4.7e-3 / 2.15, rel=1e-6)


@pytest.mark.parametrize("case, message", [
    ("netlist_garbled", "garbled device line"),
    ("netlist_lvt", "nfet_01v8_lvt"),
    ("netlist_empty", "no device with mismatch"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(spread.SpreadError, match=message):
        spread.read_devices(CASES / f"{case}.spice")


def test_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(spread.SpreadError, match="netlist missing"):
        spread.read_devices(tmp_path / "charge_counter.spice")
    with pytest.raises(spread.SpreadError, match="0 subcircuits nokit"):
        spread.read_devices(characterise.SCHEMATIC, cell="nokit")


# spread_params.sp

def test_params_round_trip(tmp_path):
    path = tmp_path / "spread_params.sp"
    spread.write_params(path, characterise.SCHEMATIC, {10: 0.03, 100: 0.28266, 1000: 0.380414})
    first = path.read_text().splitlines()[0]
    assert first == ("* generated by python3 -m ravic.sizing.spread params "
                     "--netlist build/sky130/spice/charge_counter.spice")
    netlist, gains = spread.read_params(path)
    assert netlist == characterise.SCHEMATIC
    assert gains == {100: 0.28266, 1000: 0.380414}


@pytest.mark.parametrize("case, message", [
    ("params_not_generated", "first line"),
    ("params_garbled", "garbled line"),
    ("params_no_1000", "1000-step"),
    ("params_twice", "garbled line"),
])
def test_bad_params_fail(case, message):
    with pytest.raises(spread.SpreadError, match=message):
        spread.read_params(CASES / f"{case}.sp")


def test_missing_params_fail(tmp_path):
    with pytest.raises(spread.SpreadError, match="missing"):
        spread.read_params(tmp_path / "spread_params.sp")


def test_params_with_a_missing_netlist_fail(tmp_path):
    out = tmp_path / "spread_params.sp"
    assert spread.main(["params", "--netlist", str(tmp_path / "nokit.spice"), "--out", str(out)]) == 1
    assert not out.exists()


# figures and statistics

@pytest.mark.parametrize("steps, inside, past", [
    (100, (10.199, 9.801), (10.201, 9.799)),
    (1000, (1.0199, 0.9801), (1.0201, 0.9799)),
])
def test_step_within_two_percent(steps, inside, past):
    for step_mv in inside:
        assert abs(spread.step_error(step_mv, steps, 1.0)) <= spread.TOLERANCE
    for step_mv in past:
        assert abs(spread.step_error(step_mv, steps, 1.0)) > spread.TOLERANCE


def test_step_error_refuses_nonsense():
    with pytest.raises(spread.SpreadError):
        spread.step_error(math.nan, 100, 1.0)
    with pytest.raises(spread.SpreadError):
        spread.step_error(10.0, 0, 1.0)


def test_agreement_just_inside_and_past():
    assert abs(spread.agreement(0.1199, 0.1)) <= spread.AGREEMENT
    assert abs(spread.agreement(0.0801, 0.1)) <= spread.AGREEMENT
    assert abs(spread.agreement(0.1201, 0.1)) > spread.AGREEMENT
    assert abs(spread.agreement(0.0799, 0.1)) > spread.AGREEMENT
    with pytest.raises(spread.SpreadError):
        spread.agreement(0.1, 0.0)


def test_sigma_over_mean():
    samples = [1.0, 3.0] * 20
    assert spread.sigma_over_mean(samples) == pytest.approx(math.sqrt(40 / 39) / 2)


@pytest.mark.parametrize("samples", [[1.0] * 39, [1.0] * 39 + [math.nan], [-1.0, 1.0] * 20])
def test_sigma_over_mean_needs_every_sample(samples):
    with pytest.raises(spread.SpreadError):
        spread.sigma_over_mean(samples)


def test_root_sum_square():
    assert spread.root_sum_square([0.03, -0.04]) == pytest.approx(0.05)
    with pytest.raises(spread.SpreadError):
        spread.root_sum_square([])
    with pytest.raises(spread.SpreadError):
        spread.root_sum_square([0.01, math.nan])


def test_log_normal_spread():
    # ln(0.8)^2 + ln(1.1)^2 = 0.049793 + 0.009085
    assert spread.log_normal_spread([-0.2, 0.1]) == pytest.approx(math.sqrt(math.exp(0.058878) - 1), rel=1e-4)
    with pytest.raises(spread.SpreadError):
        spread.log_normal_spread([-1.0])


def test_draws_in_sigmas():
    transistor = spread.Device("xm", NFET, 1, 1, sigma=0.01)
    capacitor = spread.Device("xc", MIM, 2, 2, sigma=0.002)
    assert transistor.normalized(0.025, 0.005) == pytest.approx(2.0)
    assert capacitor.normalized(1.001e-14, 1e-14) == pytest.approx(0.5)


@pytest.mark.parametrize("first, second", [(-0.2, 0.1), (0.1, -0.2)])
def test_largest_share_first_in_either_order(first, second):
    devices = [spread.Device("xa", NFET, 1, 1), spread.Device("xb", NFET, 1, 1)]
    shares = {"xa": {1000: first}, "xb": {1000: second}}
    ordered = [device.name for device in spread.by_largest_share(devices, shares)]
    assert ordered == (["xa", "xb"] if abs(first) > abs(second) else ["xb", "xa"])


def test_missing_or_bad_figure_fails(tmp_path):
    corner = runner.corners()["tt"]
    with pytest.raises(spread.SpreadError, match="step_1000_mv"):
        spread.steps_of(runner.Result(corner, tmp_path, "", {"step_mv": 10.0}))
    with pytest.raises(spread.SpreadError, match="not a step"):
        spread.steps_of(runner.Result(corner, tmp_path, "", {"step_mv": 0.0, "step_1000_mv": 1.0}))


def test_echo_lines():
    text = "spread_drawn xmtx 0.0123\nother line\nspread_drawn xcint 4.6E-14\n"
    assert spread.read_echoes(text, "spread_drawn", 1) == {"xmtx": [0.0123], "xcint": [4.6e-14]}
    with pytest.raises(spread.SpreadError, match="garbled"):
        spread.read_echoes("spread_drawn xmtx 0.01x\n", "spread_drawn", 1)
    with pytest.raises(spread.SpreadError, match="garbled"):
        spread.read_echoes("spread_drawn xmtx 0.01\nspread_drawn xmtx 0.02\n", "spread_drawn", 1)


# study decks

def test_study_deck_runs_every_setting_and_moves_one_device():
    device = spread.Device("xmtx", NFET, 0.42, 0.8, sigma=0.0112)
    deck = spread.study_deck({10: 0.03, 100: 0.28, 1000: 0.38}, shift=device)
    assert "set figures = ( step_10_mv step_mv step_1000_mv )" in deck
    assert "compose gains values 0.03 0.28 0.38" in deck
    assert "compose settled values 1 10 10" in deck
    assert "compose averaged values 4 4 4" in deck
    assert "  let value_after = value_before + 0.0112" in deck
    assert deck.count("alter @m.xdut.xmtx.msky130_fd_pr__nfet_01v8[delvto]") == 1


def test_bench_windows_of_spread_sp():
    assert spread.bench_windows(characterise.read_deck("spread.sp")) == {100: (10, 4), 1000: (10, 4)}


@pytest.mark.parametrize("include, message", [
    ("", "0 lines '.include"),
    (f".include {spread.LEVELS}", "compose settled"),
])
def test_study_deck_without_its_anchors_fails(monkeypatch, include, message):
    monkeypatch.setattr(characterise, "read_deck", lambda name: f"* deck\n{include}\n.control\n.endc\n.end\n")
    with pytest.raises(spread.SpreadError, match=message):
        spread.study_deck({10: 0.03, 100: 0.28, 1000: 0.38})


def alter_deck(device, circuit, measured):
    """One device measured before and after its shift script runs."""
    names = ("found_before", "found_after", "found_moved", "value_before", "value_after", "value_set", "value_units")
    lines = ["* one device moved by its one-sigma mismatch", circuit, ".control", "set num_threads=1"]
    lines += [f"let {name} = 0" for name in names]
    lines += ["op", f"let found_before = {measured}", "reset"]
    lines += [line.strip() for line in device.shift_script()]
    lines += ["let found_moved = value_set - value_before", "op", f"let found_after = {measured}",
              "print found_before found_after found_moved", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_threshold_alter_matches_a_gate_shift(tmp_path):
    device = spread.with_sigmas([spread.Device("xm", NFET, 0.42, 0.8)])[0]
    corner = runner.corners()["tt"]
    circuit = ("Vd D 0 0.1\nVg G 0 {vg}\n.param vg=0.4\nXdut D G 0 0 tester\n.subckt tester D G S B\n"
               "XM D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.8\n.ends")
    moved = runner.run(alter_deck(device, circuit, "-i(vd)"), corner, tmp_path / "moved")
    lowered = alter_deck(device, circuit.replace("vg=0.4", f"vg={0.4 - device.sigma:.9g}"), "-i(vd)")
    lowered = runner.run(lowered, corner, tmp_path / "lowered")
    assert moved["found_moved"] == pytest.approx(device.sigma, rel=1e-5)
    assert moved["found_after"] < 0.8 * moved["found_before"]
    assert moved["found_after"] == pytest.approx(lowered["found_before"], rel=0.01)


def test_capacitance_alter_of_an_array_moves_one_sigma(tmp_path):
    device = spread.with_sigmas([spread.Device("xc", MIM, 2.0, 2.0)])[0]
    circuit = "Va A 0 1\nXdut A 0 tester\n.subckt tester A B\nXC A B sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2\n.ends"
    result = runner.run(alter_deck(device, circuit, device.probe), runner.corners()["tt"], tmp_path)
    assert result["found_after"] / result["found_before"] - 1 == pytest.approx(device.sigma, rel=1e-3)


# the bench on the netlist its params were made from

def test_committed_params_give_their_steps():
    netlist, _ = spread.read_params()
    extracted = characterise.PIXEL_EXTRACTED
    if netlist.resolve() == extracted.resolve():
        # make test builds the layout but runs no signoff, so the extraction is made here
        characterise.extract("gated_counter_pixel")
    if not netlist.is_file():
        pytest.fail(f"{netlist}, from which benches/spread_params.sp was made, is missing")
    swing = characterise.bench_params()["swing"]
    result = spread.run_bench(runner.corners()["tt"], FOLDER / "committed", netlist)
    found = spread.steps_of(result)
    for steps in spread.BENCH_SETTINGS:
        error = spread.step_error(found[steps], steps, swing)
        print(f"{steps} steps: {found[steps]:.5g} mV, {error * 100:+.2f} %")
        assert abs(error) <= spread.TOLERANCE


# the study on the extracted pixel

STUDY_CASES = {name: CASES / f"study_{name}.csv" for name in
               ("inside", "past_at_10", "past_at_1000", "short", "garbled", "missing_step", "summary_wrong", "twice",
                "not_generated")}

# signoff's two spread rows in values.csv of the same run as signoff_samples.csv
SIGNOFF_SPREAD = {100: 0.1737721424479037, 1000: 0.2448509399034843}

# RSS of the one-sigma shifts at 10 steps from the shares study on the schematic, doc/counter_sky130.md
SHARES_RSS_10 = 0.0368


def parsed(name):
    path = STUDY_CASES[name]
    return spread.parse_study(path.read_text().splitlines(), path)


def test_alternating_steps_give_their_spread_by_hand():
    # steps m(1 + a), m(1 - a) in turn: sigma/mean = a sqrt(40/39); a = 0.0499 sqrt(39/40) at 1000 steps
    study = parsed("inside")
    assert study.spread(1000) == pytest.approx(0.0499, rel=1e-3)
    assert study.mean(1000) == pytest.approx(1.0, rel=1e-5)
    assert study.relative_steps(1000)[:2] == pytest.approx([0.049273, -0.049273], abs=2e-6)


def test_spread_just_inside_the_stretch_limit():
    study = parsed("inside")
    assert all(spread.within_stretch(study.spread(setting)) for setting in spread.SETTINGS)


@pytest.mark.parametrize("case, worst", [("past_at_10", 10), ("past_at_1000", 1000)])
def test_spread_just_past_the_limit_at_either_end(case, worst):
    study = parsed(case)
    assert spread.widest(study) == worst
    assert not spread.within_stretch(study.spread(worst))
    other = 1000 if worst == 10 else 10
    assert spread.within_stretch(study.spread(other))


@pytest.mark.parametrize("case, message", [
    ("short", "39 distinct samples of 40"),
    ("garbled", "garbled line"),
    ("missing_step", "garbled line"),
    ("summary_wrong", "sigma_over_mean at 1000 steps"),
    ("twice", "42 twice"),
])
def test_bad_sample_list_fails(case, message):
    with pytest.raises(spread.SpreadError, match=message):
        parsed(case)


def test_table_must_be_generated_and_present(tmp_path):
    with pytest.raises(spread.SpreadError, match="first line"):
        spread.read_study_table(STUDY_CASES["not_generated"])
    with pytest.raises(spread.SpreadError, match="missing"):
        spread.read_study_table(tmp_path / "spread_sky130.csv")


def test_table_round_trip(tmp_path):
    study = parsed("past_at_10")
    path = tmp_path / "spread_sky130.csv"
    spread.write_study_table(path, study, "python3 -m ravic.sizing.spread study --jobs 3 --samples 40",
                             {10: 0.03, 100: 0.26, 1000: 0.36}, characterise.PIXEL_EXTRACTED)
    back = spread.read_study_table(path)
    assert back.seeds == study.seeds
    assert [back.spread(setting) for setting in spread.SETTINGS] == pytest.approx(
        [study.spread(setting) for setting in spread.SETTINGS], rel=1e-5)
    plot = tmp_path / "spread_sky130.svg"
    spread.write_study_plot(plot, back, "python3 -m ravic.sizing.spread study --jobs 3 --samples 40")
    text = plot.read_text()
    assert text.splitlines()[0].endswith("<desc>generated by python3 -m ravic.sizing.spread study --jobs 3 --samples 40</desc>")
    assert text.count("<circle") == 3 * 40 and "stretch limit 5 %" in text
    ElementTree.parse(plot)


def test_held_value_must_stay_over_the_settings():
    assert spread.held_value("spread_held -0.0266908\n" * 3) == pytest.approx(-0.0266908)
    with pytest.raises(spread.SpreadError, match="moved"):
        spread.held_value("spread_held -0.0266908\nspread_held -0.0266908\nspread_held 0.01\n")
    with pytest.raises(spread.SpreadError, match="expected 3"):
        spread.held_value("spread_held -0.0266908\n" * 2)
    with pytest.raises(spread.SpreadError, match="expected 3"):
        spread.held_value("spread_held -0.0266908\n" * 2 + "spread_held 0.0x\n")


def test_transfer_device_and_pixel_deck():
    netlist = CASES / "pixel_tx.spice"
    device = spread.transfer_device(netlist)
    assert (device.name, device.width, device.length) == ("x22", 0.42, 0.8)
    deck, netlists = spread.pixel_study_deck({10: 0.03, 100: 0.28, 1000: 0.38}, netlist, held=device)
    assert netlists == (netlist,)
    assert ".ic v(xdut.xcnt_int)={vdd} v(xdut.xcnt_casn)=0 v(spad)=0" in deck
    assert "compose settled values 1 10 10" in deck
    assert deck.count("  let value_held = @m.xdut.x22.msky130_fd_pr__nfet_01v8[delvto]") == 1


def test_transfer_device_must_be_one(tmp_path):
    text = (CASES / "pixel_tx.spice").read_text()
    twice = tmp_path / "pixel.spice"
    twice.write_text(text.replace("X3 xcnt_casn xcnt_gcas", "X3 xcnt_casn xcnt_gtx"))
    with pytest.raises(spread.SpreadError, match="2 NMOS"):
        spread.transfer_device(twice)
    with pytest.raises(spread.SpreadError, match="0 subcircuits gated_counter_pixel"):
        spread.transfer_device(CASES / "netlist_mult.spice")


def test_study_refuses_the_pixel_schematic_and_the_counter(monkeypatch, tmp_path):
    schematic = tmp_path / "gated_counter_pixel.spice"
    schematic.write_text((CASES / "pixel_tx.spice").read_text())
    monkeypatch.setattr(characterise, "PIXEL_SCHEMATIC", schematic)
    monkeypatch.setattr(characterise, "SCHEMATIC", CASES / "netlist_mult.spice")
    with pytest.raises(spread.SpreadError, match="schematic"):
        spread.pixel_study_deck({10: 0.03, 100: 0.28, 1000: 0.38}, schematic)
    with pytest.raises(spread.SpreadError, match="holds no gated_counter_pixel"):
        spread.pixel_study_deck({10: 0.03, 100: 0.28, 1000: 0.38}, CASES / "netlist_mult.spice")


@pytest.mark.parametrize("first, second", [(0.10, 0.1616), (0.1616, 0.10)])
def test_agreement_of_two_draws_just_inside(first, second):
    # 3 sqrt(2) / sqrt(78) = 0.48038, exp(0.48038) = 1.61670
    assert spread.agrees(first, second, 40)


@pytest.mark.parametrize("first, second", [(0.10, 0.1618), (0.1618, 0.10), (0.10, 0.20), (0.20, 0.10)])
def test_agreement_of_two_draws_just_past(first, second):
    assert not spread.agrees(first, second, 40)


def test_agreement_refuses_nonsense():
    with pytest.raises(spread.SpreadError):
        spread.agrees(0.1, 0.0, 40)
    with pytest.raises(spread.SpreadError):
        spread.agrees(0.1, 0.1, 1)


def signoff_samples():
    lines = (CASES / "signoff_samples.csv").read_text().splitlines()
    assert lines[1] == "seed,step_mv,step_1000_mv"
    rows = [[float(field) for field in line.split(",")] for line in lines[2:]]
    assert [row[0] for row in rows] == list(range(1, 41))
    return {100: [row[1] for row in rows], 1000: [row[2] for row in rows]}


def test_sigma_over_mean_gives_signoffs_figures():
    samples = signoff_samples()
    for setting in (100, 1000):
        assert spread.sigma_over_mean(samples[setting]) == pytest.approx(SIGNOFF_SPREAD[setting], rel=1e-6)


def test_study_agrees_with_signoffs_rows():
    study = spread.read_study_table(spread.STUDY_TABLE)
    assert min(study.seeds) > 40, "the study's seeds must differ from signoff's 1 to 40"
    for setting in (100, 1000):
        assert spread.agrees(study.spread(setting), SIGNOFF_SPREAD[setting], 40)


def test_study_agrees_with_the_shares_rss_at_ten_steps():
    study = spread.read_study_table(spread.STUDY_TABLE)
    assert spread.agrees(study.spread(10), SHARES_RSS_10, 40)
