"""Counter long form against the short form at the 1000-step setting (design review L4)."""

import numpy as np
import pytest

from ravic.sizing import characterise as ch

CASES = ch.ROOT / "tests" / "cases"

# A fine step is 1 mV, and the short form must resolve 1 % of it.
STEP_LIMIT = 10e-6

# The short form's INL decides a 2-step limit, so it must match the true staircase to a
# quarter of that.
INL_LIMIT = 0.5

# Steps to full swing go as one over the step, so a 1 % step error gives 1 % here.
SWING_LIMIT = 0.01

# counts averaged around each level, and a level up to a millivolt over the first read taken at count 0
COUNTS = 10
CLAMP = 1e-3
OVERRUN_STEPS = 12


# post-processing

def linear(count, step=1e-3, top=1.8):
    return top - step * np.arange(count)


def test_staircase_samples_each_cycle_at_its_phase():
    time = np.linspace(0, 50e-9, 501)
    level = 1.8 - 1e-3 * np.floor(time / 10e-9)
    stair = ch.staircase(time, level, 10e-9, 1e-9)
    assert len(stair) == 5
    assert stair == pytest.approx(linear(5), abs=1e-12)


def test_staircase_rejects_bad_records():
    time = np.linspace(0, 50e-9, 501)
    level = np.ones_like(time)
    with pytest.raises(ch.CharacteriseError):
        ch.staircase(time[:-1], level, 10e-9, 1e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.staircase(time[::-1], level, 10e-9, 1e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.staircase(time, level, 10e-9, 10e-9)
    with pytest.raises(ch.CharacteriseError):
        ch.staircase(time[:100], level[:100], 10e-9, 1e-9)
    broken = level.copy()
    broken[7] = np.nan
    with pytest.raises(ch.CharacteriseError):
        ch.staircase(time, broken, 10e-9, 1e-9)


def test_crossing_clamp_just_inside_and_just_past():
    stair = linear(20) - 0.5e-6
    assert ch.crossing(stair, 1.8, clamp=0.6e-6) == 0.0
    with pytest.raises(ch.CharacteriseError):
        ch.crossing(stair, 1.8, clamp=0.4e-6)
    with pytest.raises(ch.CharacteriseError):
        ch.crossing(stair, stair[-1] - 1e-9)


def test_local_step_averages_around_the_level():
    step = np.full(100, 1e-3)
    step[45:55] = 1.1e-3
    stair = np.concatenate([[1.8], 1.8 - np.cumsum(step)])
    middle = stair[50]
    assert ch.local_step(stair, middle, 10) == pytest.approx(1.1e-3)
    assert ch.local_step(stair, stair[5], 10) == pytest.approx(1e-3)
    assert ch.local_step(stair, 1.8, 10) == pytest.approx(1e-3)


def test_local_step_needs_enough_counts():
    with pytest.raises(ch.CharacteriseError):
        ch.local_step(linear(10), 1.795, 10)
    assert ch.local_step(linear(11), 1.795, 10) == pytest.approx(1e-3)


def test_steps_to_swing_of_a_linear_staircase():
    assert ch.steps_to_swing(linear(1020), 1.8, 1.0) == pytest.approx(1000)
    with pytest.raises(ch.CharacteriseError):
        ch.steps_to_swing(linear(990), 1.8, 1.0)
    with pytest.raises(ch.CharacteriseError):
        ch.steps_to_swing(linear(990), 1.8, 0.0)


@pytest.mark.parametrize("high, low", [(0.3, -0.5), (0.5, -0.3)])
def test_inl_picks_the_larger_distance_in_either_order(high, low):
    stair = linear(200)
    stair[40] += high * 1e-3
    stair[150] += low * 1e-3
    found = ch.inl(stair, 1.8, 0.19)
    assert found == pytest.approx(max(abs(high), abs(low)), rel=0.02)


def test_inl_keeps_counts_above_the_top():
    stair = linear(200)
    stair[1:4] += 2e-3
    assert ch.inl(stair, 1.8, 0.19) > 1.5


def test_inl_rejects_a_rising_or_short_staircase():
    with pytest.raises(ch.CharacteriseError):
        ch.inl(linear(200)[::-1], 1.8, 0.19)
    with pytest.raises(ch.CharacteriseError):
        ch.inl(linear(3), 1.8, 0.0015)


@pytest.mark.parametrize("first, second", [(4e-6, -6e-6), (6e-6, -4e-6)])
def test_worst_difference_in_either_order(first, second):
    references = np.full(4, 1e-3)
    values = references + np.array([0.0, first, second, 1e-6])
    index, difference = ch.worst_difference(values, references)
    assert abs(difference) == pytest.approx(6e-6)
    assert index == (1 if abs(first) > abs(second) else 2)


def test_worst_difference_rejects_unequal_or_empty_input():
    with pytest.raises(ch.CharacteriseError):
        ch.worst_difference([1.0, 2.0], [1.0])
    with pytest.raises(ch.CharacteriseError):
        ch.worst_difference([], [])
    with pytest.raises(ch.CharacteriseError):
        ch.worst_difference([np.nan], [1.0])


def test_step_limit_just_inside_and_just_past():
    references = np.full(11, 1e-3)
    _, inside = ch.worst_difference(references + 9.99e-6, references)
    _, past = ch.worst_difference(references - 10.01e-6, references)
    assert abs(inside) <= STEP_LIMIT
    assert abs(past) > STEP_LIMIT


@pytest.mark.parametrize("outlier, inside", [(0.49, True), (0.51, False)])
def test_inl_limit_just_inside_and_just_past(outlier, inside):
    stair = linear(1001)
    stair[500] += outlier * 1e-3
    distance = abs(ch.inl(stair, 1.8, 1.0) - ch.inl(linear(1001), 1.8, 1.0))
    assert (distance <= INL_LIMIT) == inside


@pytest.mark.parametrize("step, inside", [(0.991e-3, True), (0.989e-3, False)])
def test_swing_limit_just_inside_and_just_past(step, inside):
    reference = ch.steps_to_swing(linear(1020), 1.8, 1.0)
    found = ch.steps_to_swing(linear(1030, step=step), 1.8, 1.0)
    assert (abs(ch.relative_error(found, reference)) <= SWING_LIMIT) == inside


def test_read_table_of_two_vectors():
    time, (first, second) = ch.read_table(CASES / "counter_waves.txt", 2)
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert first[2] == 1.799 and second[0] == 0.5


@pytest.mark.parametrize("name", ["counter_waves_garbled.txt", "counter_waves_short_row.txt", "no_such_file.txt"])
def test_read_table_rejects_a_garbled_or_missing_file(name):
    with pytest.raises(ch.CharacteriseError):
        ch.read_table(CASES / name, 2)


def test_set_params_replaces_exactly_one_line():
    deck = "* title\n.param v_gain = 0.5\n.param overrun = 0.01\n"
    assert ".param v_gain = 0.25\n" in ch.set_params(deck, v_gain=0.25)
    with pytest.raises(ch.CharacteriseError):
        ch.set_params(deck, missing=1)
    with pytest.raises(ch.CharacteriseError):
        ch.set_params(deck + ".param v_gain = 0.6\n", v_gain=0.25)
    with pytest.raises(ch.CharacteriseError):
        ch.set_params(deck, v_gain=float("nan"))


def test_remember_keeps_results_and_errors():
    calls = []

    @ch.remember
    def probe(value):
        calls.append(value)
        if value < 0:
            raise ch.CharacteriseError("negative")
        return value * 2

    assert probe(2) == 4 and probe(2) == 4
    for _ in range(2):
        with pytest.raises(ch.CharacteriseError):
            probe(-1)
    assert calls == [2, -1]


def test_short_form_keeps_its_complaint_for_the_staircases():
    corner = ch.runner.corners()["tt"]
    short = ch.ShortForm(corner, "", "", None, "CASN had not settled", {1000: 0.37}, 0.0)
    assert short.v_gain(1000) == 0.37
    with pytest.raises(ch.CharacteriseError, match="not calibrate the 10-step"):
        short.v_gain(10)
    with pytest.raises(ch.CharacteriseError, match="CASN had not settled"):
        short.steps("1000")


def test_bench_params_of_the_build():
    assert ch.bench_params()["swing"] == pytest.approx(1.0)


@pytest.mark.parametrize("name", ["counter_params_garbled.sp", "counter_params_no_swing.sp", "no_such_file.sp"])
def test_bench_params_garbled_or_missing(name):
    with pytest.raises(ch.CharacteriseError):
        ch.bench_params(CASES / name)


def test_read_deck_resolves_root_and_checks_includes(tmp_path):
    assert "$ROOT" not in ch.read_deck("counter_long.sp")
    with pytest.raises(ch.CharacteriseError):
        ch.read_deck("counter_long.sp", root=tmp_path)
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches" / "broken.sp").write_text("* broken\n.include $ROOT/benches/missing.sp\n")
    with pytest.raises(ch.CharacteriseError):
        ch.read_deck("broken.sp", root=tmp_path)


def test_level_steps_read_and_garbled():
    line = "counter_level 1000 {} 0.5 1.8 {} 0.7 0.5 1.8"
    text = "\n".join(line.format(level, 1000 + level) for level in range(11))
    assert ch.level_steps(text, 1000)[3] == pytest.approx(1003e-6)
    with pytest.raises(ch.CharacteriseError):
        ch.level_steps(text.replace("1005 0.7", "x 0.7"), 1000)
    with pytest.raises(ch.CharacteriseError):
        ch.level_steps("\n".join(text.splitlines()[:-1]), 1000)
    with pytest.raises(ch.CharacteriseError):
        ch.level_steps(text + "\n" + line.format(3, 1003), 1000)
    with pytest.raises(ch.CharacteriseError):
        ch.level_steps(text.replace("1005 0.7", "0 0.7"), 1000)


def test_fixed_gain_deck_needs_its_anchors():
    with pytest.raises(ch.CharacteriseError):
        ch.fixed_gain_deck("* no anchor\n", 0.5)
    deck = ('* title\n.options reltol=1e-4\n.options noinit\n.control\n'
            'echo "counter_corner $&a"\n'
            '    let t_stop = t_end + 0.1e-9\n    tran 20p $&t_stop 0 20p\n'
            '  let t_stop = t_b + 0.1e-9\n  tran 20p $&t_stop 0 20p\n.endc\n')
    patched = ch.fixed_gain_deck(deck, 0.5, options="reltol=1e-6", max_step="5p")
    assert "let set_vg[3] = 0.5" in patched and ".options reltol=1e-6" in patched
    assert "  let t_stop = t_b + 0.1e-9\n  tran 5p $&t_stop 0 5p\n" in patched
    assert "    tran 20p $&t_stop 0 20p\n" in patched
    with pytest.raises(ch.CharacteriseError):
        ch.fixed_gain_deck(deck.replace("t_b + 0.1e-9", "t_end"), 0.5, max_step="5p")


# simulation

@ch.remember
def long_run(corner_name):
    """The long form's frame at the short form's 1000-step V_GAIN, read at the short form's frame phase.

    Both frames count from their first read after RST_INT, and the long form's first read, which
    RST_INT's release leaves above VDD, is taken as VDD as the short form's is.
    """
    short = ch.cached_short_form(corner_name)
    swing = short.run.swing
    stair, seconds = ch.long_form(short.corner, ch.BUILD / f"long_{corner_name}", short.v_gain(1000),
                                  overrun=OVERRUN_STEPS * swing / 1000, phase=short.run.frames["1000"].phase)
    stair = stair - stair[0] + short.run.top
    print(f"long form at {corner_name}: V_GAIN {short.v_gain(1000):.6g} V, {len(stair) - 1} counts, "
          f"ngspice {seconds:.1f} core-s (short form {short.seconds:.1f} core-s)")
    return short, stair


def short_staircase(short):
    run = short.run
    return ch.counter_post().frame_staircase(run.levels["1000"], run.frames["1000"].steps, run.top, run.bottom)


@pytest.mark.parametrize("corner, level", [pytest.param(corner, level, id=f"{corner}-level{level}")
                                           for corner in ("tt", "fast_cold") for level in range(ch.LEVELS)])
def test_step_at_each_level(corner, level):
    short, stair = long_run(corner)
    top = short.run.top
    volts = top - level * short.run.swing / (ch.LEVELS - 1)
    long_step = ch.local_step(stair, volts, COUNTS, clamp=CLAMP)

    # the top level's counts are the frame's start-up
    short_step = short.steps("1000")[level]
    if level == 0:
        short_step = ch.local_step(short_staircase(short), volts, COUNTS)
    print(f"{corner} level {level} ({volts:.2f} V): long {long_step * 1e6:.2f} uV, "
          f"short {short_step * 1e6:.2f} uV")
    assert abs(long_step - short_step) <= STEP_LIMIT


@pytest.mark.parametrize("corner", ["tt", "fast_cold"])
def test_inl(corner):
    short, stair = long_run(corner)
    short_inl = ch.counter_post().fit_distance(short_staircase(short))
    long_inl = ch.inl(stair, short.run.top, short.run.swing, clamp=CLAMP)
    print(f"{corner}: INL long {long_inl:.3f} steps, short {short_inl:.3f} steps")
    assert abs(long_inl - short_inl) <= INL_LIMIT


@pytest.mark.parametrize("corner", ["tt", "fast_cold"])
def test_steps_to_full_swing(corner):
    short, stair = long_run(corner)
    run = short.run
    short_steps = ch.counter_post().frame_steps_to_swing(run.levels["1000"], run.frames["1000"].steps,
                                                         run.top, run.bottom)
    long_steps = ch.steps_to_swing(stair, short.run.top, short.run.swing, clamp=CLAMP)
    print(f"{corner}: steps to full swing long {long_steps:.1f}, short {short_steps:.1f}")
    assert abs(ch.relative_error(long_steps, short_steps)) <= SWING_LIMIT


@ch.remember
def cut_down_steps(name):
    """The short form's 1000-step staircase at tt at its calibrated V_GAIN, at bench or tight tolerances."""
    short = ch.cached_short_form("tt")
    options, max_step = {"bench": (None, None), "tight": ("reltol=1e-7 vntol=1e-8 abstol=1e-14", "5p")}[name]
    deck = ch.fixed_gain_deck(short.deck, short.v_gain(1000), options=options, max_step=max_step)
    result, seconds = ch.timed_run(deck, short.corner, ch.BUILD / f"short_tt_{name}")
    steps = ch.level_steps(result.output, 1000)
    print(f"{name}: ngspice {seconds:.1f} core-s, steps {np.round(np.array(steps) * 1e6, 2)} uV")
    return steps


CUT_DOWN_MISS = "miss: the cut-down deck's steps come out 5.34 uV from the full bench's, at level 10"


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=CUT_DOWN_MISS)
def test_cut_down_short_form_reproduces_the_bench():
    index, difference = ch.worst_difference(cut_down_steps("bench"), ch.cached_short_form("tt").steps("1000"))
    print(f"cut-down against full bench: {difference * 1e6:+.3f} uV at level {index}")
    assert abs(difference) <= STEP_LIMIT / 10


def test_short_form_tolerances():
    index, difference = ch.worst_difference(cut_down_steps("tight"), cut_down_steps("bench"))
    print(f"tight against bench tolerances: {difference * 1e6:+.3f} uV at level {index}")
    assert abs(difference) <= STEP_LIMIT
