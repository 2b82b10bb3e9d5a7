import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ravic import build
from ravic.sizing import characterise as ch, runner

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "counter_post"
POST = ROOT / "benches" / "counter_post.py"
UNIT = 8.617333262e-5 * (125 + 273.15)


def run_post(tmp_path, case, env=None):
    if case is not None:
        shutil.copy(CASES / f"{case}.txt", tmp_path / "run.log")
    return subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True,
                          text=True, cwd=ROOT, env=env)


def figures(tmp_path, case):
    done = run_post(tmp_path, case)
    assert done.returncode == 0, done.stderr
    return runner.figures(done.stdout)


def load_post():
    spec = importlib.util.spec_from_file_location("counter_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


# figures of a clean staircase

def test_constant_steps(tmp_path):
    found = figures(tmp_path, "constant")
    assert found["steps_coarse"] == pytest.approx(8, abs=1e-6)
    assert found["steps_fine"] == pytest.approx(1.0 / 510e-6, rel=1e-5)
    assert found["inl_steps"] == pytest.approx(0, abs=1e-6)
    assert found["eq3_error_pct"] == pytest.approx(0, abs=1e-3)


def test_headroom_in_thermal_voltages(tmp_path):
    found = figures(tmp_path, "constant")
    assert found["headroom_mtx_mv"] == pytest.approx(170, abs=1e-3)
    assert found["headroom_cas_mv"] == pytest.approx(150, abs=1e-3)
    assert found["headroom_mtx_ut"] == pytest.approx(0.170 / UNIT, rel=1e-5)
    assert found["headroom_cas_ut"] == pytest.approx(0.150 / UNIT, rel=1e-5)


def test_fine_headroom_comes_from_the_1000_step_bottom(tmp_path):
    found = figures(tmp_path, "constant")
    assert found["headroom_mtx_fine_mv"] == pytest.approx(200, abs=1e-3)
    assert found["headroom_cas_fine_mv"] == pytest.approx(120, abs=1e-3)
    assert found["headroom_cas_fine_ut"] == pytest.approx(0.120 / UNIT, rel=1e-5)


def test_halved_c_int_shows_as_double_slope(tmp_path):
    assert figures(tmp_path, "eq3_doubled")["eq3_error_pct"] == pytest.approx(100, abs=1e-3)


# INL against staircases worked out by hand: the step is constant over each part
# of the swing, so the staircase is known corner by corner, and its distance
# from the least-squares line was evaluated in exact fractions

def test_inl_known_by_hand(tmp_path):
    # 10 steps of 50 mV, then 5 of 100 mV
    assert figures(tmp_path, "two_region_10")["inl_10"] == pytest.approx(1.589595, abs=1e-5)


def test_inl_just_past_two_steps(tmp_path):
    # 500 steps over the upper half, 492 over the lower
    found = figures(tmp_path, "inl_past")
    assert found["inl_1000"] == pytest.approx(2.014132, abs=1e-5)
    assert found["inl_steps"] > 2


def test_inl_just_under_two_steps(tmp_path):
    # 296 steps over the top 0.3 V, 700 over the rest
    found = figures(tmp_path, "inl_under")
    assert found["inl_1000"] == pytest.approx(1.967000, abs=1e-5)
    assert found["inl_steps"] < 2


@pytest.mark.parametrize("case, worst", [("worst_10", "inl_10"), ("worst_100", "inl_100"),
                                         ("worst_1000", "inl_1000")])
def test_largest_inl_of_the_three_settings(tmp_path, case, worst):
    found = figures(tmp_path, case)
    values = [found["inl_10"], found["inl_100"], found["inl_1000"]]
    assert len(set(values)) == 3
    assert found["inl_steps"] == found[worst] == max(values)


# The frame's start-up ahead of the settled staircase. Past the start-up every step is
# 1 mV, so the joined staircase is known count by count, and its distance from the
# least-squares line was evaluated in exact fractions.

def test_startup_known_by_hand(tmp_path):
    # all of count 1 and half of count 2 lost
    found = figures(tmp_path, "startup_known")
    assert found["startup_counts_1000"] == 2
    assert found["startup_lost_1000"] == pytest.approx(1.5, abs=1e-9)
    assert found["inl_1000"] == pytest.approx(3001999 / 2011998, abs=1e-5)
    assert found["inl_steps"] == found["inl_1000"]
    assert found["startup_counts_10"] == found["startup_counts_100"] == 0
    assert found["inl_10"] == pytest.approx(0, abs=1e-6)


def test_startup_inl_just_past_two_steps(tmp_path):
    # counts 1 and 2 and 15 uV of count 3 lost
    found = figures(tmp_path, "startup_inl_past")
    assert found["startup_counts_1000"] == 3
    assert found["inl_1000"] == pytest.approx(2.002917, abs=1e-5)
    assert found["inl_steps"] > 2


def test_startup_inl_just_under_two_steps(tmp_path):
    # counts 1 and 2 lost
    found = figures(tmp_path, "startup_inl_under")
    assert found["startup_counts_1000"] == 2
    assert found["inl_1000"] == pytest.approx(1.988095, abs=1e-5)
    assert found["inl_steps"] < 2


def test_frame_past_the_bottom_is_the_whole_staircase(tmp_path):
    # 10-step frame: half of count 1 lost, then 20 uV over the settled step, so it never settles
    found = figures(tmp_path, "startup_to_bottom")
    assert found["inl_10"] == pytest.approx(0.348909, abs=1e-5)
    assert found["startup_counts_10"] == 11
    assert found["startup_lost_10"] == pytest.approx(0.498, abs=1e-6)


# The 1000-step frame primed without a photon, joined to the settled 1000-step levels as a lit
# frame is; its steps repeat those of the lit cases above, so the hand values are the same.

def dark_post(tmp_path, steps_uv, case="constant", header=True):
    lines = [f"counter_frame dark 0.35 0 1.9 {len(steps_uv)}"] if header else []
    lines += [f"counter_count dark {index} {step}" for index, step in enumerate(steps_uv, 1)]
    (tmp_path / "run.log").write_text((CASES / f"{case}.txt").read_text() + "\n".join(lines) + "\n")
    return run_post(tmp_path, None)


def dark_figures(tmp_path, steps_uv):
    done = dark_post(tmp_path, steps_uv)
    assert done.returncode == 0, done.stderr
    return runner.figures(done.stdout)


def test_dark_startup_known_by_hand(tmp_path):
    # all of count 1 and half of count 2 lost
    found = dark_figures(tmp_path, [0, 500, 1000, 1000, 1000, 1000])
    assert found["startup_counts_dark"] == 2
    assert found["startup_lost_dark"] == pytest.approx(1.5, abs=1e-9)
    assert found["inl_dark_steps"] == pytest.approx(3001999 / 2011998, abs=1e-5)
    assert found["inl_1000"] == pytest.approx(0, abs=1e-6)
    assert found["inl_steps"] == pytest.approx(0, abs=1e-6)


def test_dark_inl_just_past_two_steps(tmp_path):
    # counts 1 and 2 and 15 uV of count 3 lost
    found = dark_figures(tmp_path, [0, 0, 985, 1000, 1000, 1000])
    assert found["startup_counts_dark"] == 3
    assert found["inl_dark_steps"] == pytest.approx(2.002917, abs=1e-5)
    assert found["inl_dark_steps"] > 2


def test_dark_inl_just_under_two_steps(tmp_path):
    # counts 1 and 2 lost
    found = dark_figures(tmp_path, [0, 0, 1000, 1000, 1000, 1000])
    assert found["inl_dark_steps"] == pytest.approx(1.988095, abs=1e-5)
    assert found["inl_dark_steps"] < 2


def test_dark_frame_on_the_1000_step_levels(tmp_path):
    # the 100-step frame's steps would never settle against 1 mV levels
    found = dark_figures(tmp_path, [0, 500] + [1000] * 4)
    assert "inl_dark_steps" in found
    done = dark_post(tmp_path, [0, 5000] + [10000] * 4)
    assert "inl_dark_steps" not in runner.figures(done.stdout)


@pytest.mark.parametrize("steps_uv", [[0, 500] + [1020] * 4, [0, 0, 0, 0, 0, 0]])
def test_dark_frame_that_never_settles_leaves_only_its_row(tmp_path, steps_uv):
    done = dark_post(tmp_path, steps_uv)
    found = runner.figures(done.stdout)
    assert done.returncode == 0
    assert not {"inl_dark_steps", "startup_counts_dark", "startup_lost_dark"} & set(found)
    assert found["inl_steps"] == pytest.approx(0, abs=1e-6)
    assert "no dark-primed figures" in done.stderr


def test_run_without_a_dark_frame_leaves_its_row_unmeasured(tmp_path):
    done = run_post(tmp_path, "constant")
    assert done.returncode == 0
    assert "inl_dark_steps" not in runner.figures(done.stdout)
    assert "no frame primed without a photon" in done.stderr


@pytest.mark.parametrize("steps_uv, header", [(["0", "x", "1000"], True), (["0", "500", "1000"], False)])
def test_garbled_dark_frame_fails_without_figures(tmp_path, steps_uv, header):
    done = dark_post(tmp_path, steps_uv, header=header)
    assert set(runner.figures(done.stdout)) <= {"eq3_error_pct"}
    assert "counter_post:" in done.stderr


def test_dark_frame_missing_a_count_fails_without_figures(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "constant.txt").read_text()
                                      + "counter_frame dark 0.35 0 1.9 3\ncounter_count dark 1 0\ncounter_count dark 3 1000\n")
    done = run_post(tmp_path, None)
    assert set(runner.figures(done.stdout)) <= {"eq3_error_pct"}
    assert "should hold counts 1 to 3" in done.stderr


def settled_levels(step=1e-3, top=1.62):
    return {index: post.Level(0.35, top - index * 0.1, step, 0.5, 0.3, 1.0) for index in range(11)}


@pytest.mark.parametrize("offset, counts", [(9.9e-6, 1), (-9.9e-6, 1), (10.1e-6, 3), (-10.1e-6, 3)])
def test_startup_ends_within_the_resolution(offset, counts):
    steps = [0, 1e-3 + offset, 1e-3 + offset, 1e-3, 1e-3]
    assert post.start_up(settled_levels(), steps, 1.62, 0.62).counts == counts


def test_startup_needs_two_settled_counts_in_a_row():
    steps = [0, 1e-3, 0.9e-3, 1e-3, 1e-3]
    assert post.start_up(settled_levels(), steps, 1.62, 0.62).counts == 3


def test_steps_to_swing_of_a_frame():
    assert post.frame_steps_to_swing(settled_levels(), [0, 0.5e-3, 1e-3, 1e-3], 1.62, 0.62) == pytest.approx(1001.5)
    steps = [50e-3] + [100.02e-3] * 11
    assert post.frame_steps_to_swing(settled_levels(0.1), steps, 1.62, 0.62) == pytest.approx(10 + 0.04982 / 0.10002)


def test_frame_that_never_settles_fails():
    with pytest.raises(post.PostError, match="still differ"):
        post.start_up(settled_levels(), [0, 0.5e-3] + [1.02e-3] * 4, 1.62, 0.62)


# resolution of the short form

def test_highest_v_gain_step_just_over_the_resolution(tmp_path):
    # counted one resolution larger, so steps_fine can only be exceeded
    found = figures(tmp_path, "hi_step_over")
    assert found["steps_fine"] == pytest.approx(1.0 / 20.1e-6, rel=1e-5)


def test_fewest_steps_by_hand():
    # a step falling linearly from 100 uV at the top to 60 uV at the bottom, counted 10 uV larger
    top, bottom = 1.62, 0.62
    levels = {index: post.Level(0.45, top - 0.1 * index + 0.5 * step, step, 0.5, 0.3, top)
              for index, step in enumerate(np.linspace(100e-6, 60e-6, 11))}
    count = post.fewest_steps_to_swing(levels, top, bottom)
    knots = sorted(level.middle for level in levels.values())
    slope = (110e-6 - 70e-6) / (knots[-1] - knots[0])
    by_hand = np.log(110e-6 / 70e-6) / slope
    by_hand += (top - knots[-1]) / 110e-6 + (knots[0] - bottom) / 70e-6
    assert count == pytest.approx(by_hand, rel=1e-9)
    assert count < post.steps_to_swing(levels, top, bottom)


def test_fine_step_just_over_the_smallest(tmp_path):
    assert "inl_1000" in figures(tmp_path, "fine_step_over")


def test_extrapolated_settling_just_under_the_limit(tmp_path):
    # 49.9 uV on one level and -49.9 uV on another
    assert figures(tmp_path, "drift_under")["steps_fine"] == pytest.approx(1.0 / 510e-6, rel=1e-5)


def test_coarse_settling_just_under_its_share(tmp_path):
    # 499.9 uV of a 10 mV step, under 5 % of it though far over 50 uV
    assert "inl_100" in figures(tmp_path, "drift_coarse_under")


def test_repeated_runs_are_read_past(tmp_path):
    assert figures(tmp_path, "with_retries")["steps_fine"] == pytest.approx(1.0 / 510e-6, rel=1e-5)


# inputs that must fail with no figure

@pytest.mark.parametrize("case", ["missing_level", "garbled", "no_cal_30", "negative_step",
                                  "hi_step_under", "hi_small_top", "hi_small_bottom", "fine_step_under",
                                  "drift_past_high", "drift_past_low", "drift_coarse_past",
                                  "drift_missing", "drift_garbled", "drift_twice",
                                  "frame_missing", "frame_count_missing", "frame_count_garbled",
                                  "frame_count_twice", "frame_count_beyond", "frame_twice", "frame_garbled",
                                  "frame_of_lo", "frame_not_settled"])
def test_bad_log_fails_without_figures(tmp_path, case):
    # eq3 needs only the calibration, so it may stand alone; every other row is left unmeasured
    done = run_post(tmp_path, case)
    found = runner.figures(done.stdout)
    assert set(found) <= {"eq3_error_pct"}
    assert "counter_post:" in done.stderr
    assert (done.returncode == 0) == bool(found)


@pytest.mark.parametrize("case", ["no_cal_30", "cal_garbled"])
def test_bad_calibration_fails_with_nothing_printed(tmp_path, case):
    done = run_post(tmp_path, case)
    assert done.returncode != 0
    assert runner.figures(done.stdout) == {}


def test_eq3_alone_equals_the_full_figure(tmp_path):
    text = (CASES / "constant.txt").read_text()
    full = post.figures(post.parse(text))["eq3_error_pct"]
    alone = post.calibration_only(text)["eq3_error_pct"]
    assert alone == pytest.approx(full, rel=1e-12)
    broken = text.replace("counter_level 1000 4 ", "counter_level 1000 44 ")
    done_folder = tmp_path / "broken"
    done_folder.mkdir()
    (done_folder / "run.log").write_text(broken)
    done = subprocess.run([sys.executable, str(POST), str(done_folder)], capture_output=True, text=True)
    assert done.returncode == 0
    assert runner.figures(done.stdout) == {"eq3_error_pct": pytest.approx(full, rel=1e-5)}
    assert "only eq3 is printed" in done.stderr


def test_missing_run_log_fails(tmp_path):
    done = run_post(tmp_path, None)
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_run_folder_fails(tmp_path):
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, cwd=ROOT, env=env)
    assert done.returncode != 0
    assert done.stdout == ""


def test_run_folder_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "constant.txt", tmp_path / "run.log")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True, cwd=ROOT, env=env)
    assert done.returncode == 0
    assert runner.figures(done.stdout)["steps_coarse"] == pytest.approx(8, abs=1e-6)


# bench parameters written by ravic.build

def test_bench_params_follow_the_sizing_file(tmp_path):
    path = build.write_bench_params("sky130", tmp_path)
    text = path.read_text()
    assert text.startswith("* generated by ravic.build from sizing/sky130.toml")
    bench = build.read_sizing("sky130")["counter_bench"]
    values = dict(re.findall(r"^\.param (\w+)=(\S+)$", text, re.M))
    for name in build.BENCH_PARAMS:
        assert float(values[name]) == pytest.approx(float(bench[name]))
    assert float(values["swing"]) == 1.0
    assert "ratio" not in text and "c_int" not in text


def test_bench_params_need_every_level(tmp_path):
    (tmp_path / "sizing").mkdir()
    text = (ROOT / "sizing" / "sky130.toml").read_text()
    (tmp_path / "sizing" / "sky130.toml").write_text(re.sub(r"(?m)^v_cas = .*\n", "", text))
    with pytest.raises(build.BuildError, match="v_cas"):
        build.write_bench_params("sky130", tmp_path / "out", root=tmp_path)


def test_bench_params_refuse_an_unknown_kit(tmp_path):
    with pytest.raises(Exception, match="nokit"):
        build.write_bench_params("nokit", tmp_path)


def test_ratio_is_a_constant_of_the_bench():
    text = POST.read_text()
    assert re.search(r"^RATIO = 0\.4$", text, re.M)
    deck = ch.counter_alone((ROOT / "benches" / "counter.sp").read_text())
    params = (ROOT / "build" / "sky130").as_posix()
    assert not re.search(r"c_in[ct]_(units|w|l)", deck + text)
    assert params not in deck


# the short form's tolerances against ten times tighter ones, one fine count at tt

def fine_count(tmp_path, options, max_step):
    build.build_cell("charge_counter", "sky130", tmp_path, layout=False)
    params = build.write_bench_params("sky130", tmp_path)
    bench = build.read_sizing("sky130")["counter_bench"]
    v_gain = float(bench["v_gain_hi"]) - 0.03
    deck = "\n".join([
        "* counter tolerance check",
        f".include {params}",
        f".include {ROOT / 'benches' / 'counter_stimulus.sp'}",
        "Xdut RST_INC Q CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS charge_counter",
        ".ic v(xdut.int)=1.3",
        f".options {options} noinit",
        ".control",
        "set num_threads=1",
        f"alterparam v_gain = {v_gain}",
        "reset",
        f"tran {max_step} 42n 0 {max_step}",
        "meas tran start find v(xdut.int) at=31.9n",
        "meas tran end find v(xdut.int) at=41.9n",
        "let fine_step_uv = (start - end)*1e6",
        "print fine_step_uv",
        ".endc",
        ".end",
    ]) + "\n"
    corner = runner.corners()["tt"]
    return runner.run(deck, corner, tmp_path, netlists=[tmp_path / "spice" / "charge_counter.spice"])["fine_step_uv"]


def test_short_form_resolves_ten_microvolts(tmp_path):
    deck = ch.counter_alone((ROOT / "benches" / "counter.sp").read_text())
    options = re.search(r"^\.options (reltol=.*)$", deck, re.M).group(1)
    max_step = re.search(r"^  tran (\S+) \$&t_stop 0 (\S+)$", deck, re.M)
    assert max_step.group(1) == max_step.group(2)
    values = dict(item.split("=") for item in options.split())
    tighter = " ".join(f"{name}={float(value) / 10:g}" for name, value in values.items())

    bench = fine_count(tmp_path / "bench", options, max_step.group(2))
    tight = fine_count(tmp_path / "tight", tighter, "10p")
    assert 200 < tight < 5000
    assert abs(bench - tight) < 10


# the short form where the step is small and CASN settles slowly, against a long count

SETTLED_CYCLES = 60
STEADY_COUNTS = 5


def fine_staircase(tmp_path, corner, v_gain):
    """The short form's staircase at one V_GAIN on the schematic, with the calibration skipped."""
    build.build_cell("charge_counter", "sky130", tmp_path, layout=False)
    params = build.write_bench_params("sky130", tmp_path)
    deck = ch.counter_alone((ROOT / "benches" / "counter.sp").read_text())
    deck = deck.replace("$ROOT/build/sky130/counter_params.sp", str(params)).replace("$ROOT", str(ROOT))
    preset = "\n".join([f"let set_vg[4] = {v_gain}", "let set_step[4] = swing/10000", "let set_casn[4] = casn_ic",
                        "let set_ok[4] = 1", "let stage = 2", "let setting = 4", "let job = 0",
                        "let level = order[0]"])
    deck, count = re.subn(r'^(echo "counter_corner .*)$', lambda match: match.group(1) + "\n" + preset,
                          deck, flags=re.M)
    assert count == 1
    result = runner.run(deck, runner.corners()[corner], tmp_path / "short",
                        netlists=[tmp_path / "spice" / "charge_counter.spice"])
    levels = {}
    for line in result.output.splitlines():
        fields = line.split()
        if fields[:2] == ["counter_level", "hi"]:
            levels[int(fields[2])] = (float(fields[4]), float(fields[5]) * 1e-6)
    assert sorted(levels) == list(range(11))
    return params, levels


def settled_step(tmp_path, corner, params, v_gain, start):
    """Mean step of the last counts of a long run of counts from INT at start."""
    bench = build.read_sizing("sky130")["counter_bench"]
    cycle = (5 + float(bench["tx_ns"])) * 1e-9
    # read 1.9 ns into the cycle after each count, as SEL reads
    phase = cycle + 1.9e-9
    first = SETTLED_CYCLES - STEADY_COUNTS - 1
    deck = "\n".join([
        "* counter long count",
        f".include {params}",
        f".include {ROOT / 'benches' / 'counter_stimulus.sp'}",
        "Xdut RST_INC Q CNT TX RST_INT V_GAIN CAS SEL COL VDD VSS charge_counter",
        # CASN from below, where the cascode brings it up within a few tens of counts
        f".ic v(xdut.int)={start} v(xdut.casn)={{v_cas - 0.65}}",
        ".options reltol=1e-4 vntol=1e-7 abstol=1e-13 chgtol=1e-18 noinit",
        ".control",
        "set num_threads=1",
        f"alterparam v_gain = {v_gain}",
        "reset",
        f"tran 20p {(SETTLED_CYCLES - 1) * cycle + phase + 0.1e-9:.6g} 0 20p",
        f"meas tran first find v(xdut.int) at={first * cycle + phase:.6g}",
        f"meas tran last find v(xdut.int) at={(SETTLED_CYCLES - 1) * cycle + phase:.6g}",
        f"let settled_step_uv = (first - last)/{STEADY_COUNTS}*1e6",
        "print settled_step_uv",
        ".endc",
        ".end",
    ]) + "\n"
    result = runner.run(deck, runner.corners()[corner], tmp_path,
                        netlists=[Path(params).parent / "spice" / "charge_counter.spice"])
    return result["settled_step_uv"] * 1e-6


def test_short_form_settles_where_the_step_is_small(tmp_path):
    # 10 mV past the datasheet's top, where the schematic's step is near 100 uV at fast_cold
    v_gain = float(build.read_sizing("sky130")["counter_bench"]["v_gain_hi"]) + 0.01
    params, levels = fine_staircase(tmp_path, "fast_cold", v_gain)
    for level in (5, 2):
        start, step = levels[level]
        settled = settled_step(tmp_path / f"long_{level}", "fast_cold", params, v_gain,
                               start + (SETTLED_CYCLES - STEADY_COUNTS - 0.5) * step)
        print(f"level {level}: short form {step * 1e6:.2f} uV, long count {settled * 1e6:.2f} uV")
        assert 50e-6 < settled < 300e-6
        assert abs(step - settled) < 10e-6
