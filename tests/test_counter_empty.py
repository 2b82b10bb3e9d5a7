"""Empty cycles through the swing at the 1000-step setting (design review O1)."""

import numpy as np
import pytest

from ravic.sizing import characterise as ch

# a tenth of the 1 mV fine step
LIMIT = 0.1e-3
CYCLES = 20
BURST = 5


@pytest.mark.parametrize("first, second", [(0.02e-3, -0.05e-3), (0.05e-3, -0.02e-3)])
def test_largest_movement_in_either_order(first, second):
    levels = np.cumsum([1.0, first, 0.01e-3, second])
    found = ch.largest_movement(levels)
    assert found == pytest.approx(first if abs(first) > abs(second) else second)


def test_largest_movement_rejects_short_or_broken_input():
    with pytest.raises(ch.CharacteriseError):
        ch.largest_movement([1.0])
    with pytest.raises(ch.CharacteriseError):
        ch.largest_movement([1.0, np.nan, 1.0])


def test_limit_just_inside_and_just_past():
    assert abs(ch.largest_movement([1.3, 1.3 - 0.0999e-3])) < LIMIT
    assert abs(ch.largest_movement([1.3, 1.3 + 0.1001e-3])) >= LIMIT


def cases():
    for corner in ("slow_hot", "tt"):
        for place in ("top", "middle", "bottom"):
            yield pytest.param(corner, place, 0, id=f"{corner}-{place}-rest")
            yield pytest.param(corner, place, BURST, id=f"{corner}-{place}-after-burst")


@pytest.mark.parametrize("corner, place, counted", list(cases()))
def test_empty_cycles(corner, place, counted):
    short = ch.cached_short_form(corner)
    swing = ch.bench_params()["swing"]
    level = short.corner.vdd - {"top": 0.0, "middle": 0.5, "bottom": 1.0}[place] * swing
    start = level + counted * swing / 1000
    folder = ch.BUILD / f"empty_{corner}_{place}_{counted}"
    stair, casn, seconds = ch.empty_cycles(short.corner, folder, short.v_gain(1000), start, counted, CYCLES)
    empty = stair[counted:]
    movement = ch.largest_movement(empty)
    print(f"{corner} {place} ({empty[0]:.4f} V) after {counted} counts: largest movement "
          f"{movement * 1e6:+.3f} uV per cycle, {(empty[-1] - empty[0]) * 1e6:+.3f} uV over {CYCLES}, "
          f"CASN {casn[counted]:.4f} to {casn[-1]:.4f} V, ngspice {seconds:.1f} core-s")
    assert abs(movement) < LIMIT
