import dataclasses

import pytest

from ravic.sizing import characterise, photon, runner

CYCLE_INCLUDE = f".include {photon.ROOT}/benches/pixel_cycle.sp"
PARAMS_INCLUDE = f".include {photon.PARAMS}"


def printed(output):
    """The values of every 'name = number' line, in the order printed."""
    found = {}
    for line in output.splitlines():
        match = runner.FIGURE.match(line)
        if match:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    return found


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    """photon.sp with delays measured on the schematic, which these tests run on.

    The committed delays belong to the netlist named in their first line, by
    default the extracted layout, whose window generator is slower.
    """
    folder = tmp_path_factory.mktemp("params")
    corners = runner.corners()
    delays = {name: photon.measure(corner, folder / name, photon.SCHEMATIC) for name, corner in corners.items()}
    params = folder / "photon_params.sp"
    photon.write_params(params, photon.SCHEMATIC, delays, corners)
    text = characterise.read_deck("photon.sp")
    assert text.count(PARAMS_INCLUDE) == 1
    return text.replace(PARAMS_INCLUDE, f".include {params}")


def run_bench(folder, deck, netlists=None):
    netlists = photon.netlists(photon.SCHEMATIC) if netlists is None else netlists
    return runner.run(deck, runner.corners()["tt"], folder, netlists=netlists)


@pytest.fixture(scope="module")
def plain(tmp_path_factory, deck):
    return run_bench(tmp_path_factory.mktemp("plain"), deck)


def test_bench_counts_inside_and_not_outside(plain):
    found = printed(plain.output)
    print(found)
    for case in photon.CASES:
        assert len(found[case]) == 2
        for value in found[case]:
            assert abs(value - (1 if "inside" in case else 0)) < 0.1
    assert found["return_q"] == [0]


def test_ratios_by_hand_match_the_printed_figures(plain):
    found = printed(plain.output)
    by_hand = photon.ratios(photon.read_counts(plain.output))
    assert list(by_hand) == [10, 1000]
    for index, setting in enumerate(by_hand):
        for case in photon.CASES:
            assert by_hand[setting][case] == pytest.approx(found[case][index], abs=2e-5)


def test_window_held_low_counts_nothing(tmp_path, deck):
    # WIN tied to VSS in a copy of the schematic, under the window generator's own drivers
    text = photon.SCHEMATIC.read_text()
    assert text.count("\n.ends") == 1
    (tmp_path / "gated_counter_pixel.spice").write_text(text.replace("\n.ends", "\nVwin_low WIN VSS 0\n.ends"))
    counter = photon.SCHEMATIC.with_name("charge_counter.spice")
    result = run_bench(tmp_path / "run", deck, netlists=(counter, tmp_path / "gated_counter_pixel.spice"))
    found = printed(result.output)
    print({case: found[case] for case in ("open_inside", "close_inside", "mid_inside")})
    for case in ("open_inside", "close_inside", "mid_inside"):
        assert len(found[case]) == 2
        assert all(abs(value) < 0.1 for value in found[case])


def test_swapped_return_is_caught(tmp_path, deck):
    # a later .param replaces the earlier one in ngspice
    assert deck.count(CYCLE_INCLUDE) == 1
    swapped = deck.replace(CYCLE_INCLUDE, CYCLE_INCLUDE + "\n.param open_fall=7n close_fall=6n")
    result = run_bench(tmp_path, swapped)
    assert printed(result.output)["return_q"] == [1]


def test_unknown_corner_voids_the_run(tmp_path, deck):
    corner = dataclasses.replace(runner.corners()["tt"], name="tt_1v7", vdd=1.7)
    with pytest.raises(runner.RunError, match="exited 1"):
        runner.run(deck, corner, tmp_path, netlists=photon.netlists(photon.SCHEMATIC))
    log = (tmp_path / "run.log").read_text()
    assert "no window generator delays for 1.7 V and 25 C" in log
    assert not set(runner.figures(log)) & set(photon.CASES + ("return_q",))
