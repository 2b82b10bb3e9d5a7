"""Headroom of M_TX and the cascode at the bottom of the swing at slow_hot (design review B1)."""

import numpy as np
import pytest

from ravic.sizing import characterise as ch

LIMIT_UT = 4.0
WARM = 3

# INT at the end of the measured transfer must sit within 1 mV of the bottom of the swing
LANDING = 1e-3

MTX_MISS = ("miss: at the 1000-step setting INC ends the transfer at 0.408 V, 11 mV under V_GAIN, and the "
            "cascode holds CASN at 0.542 V, so M_TX has 133.4 mV (3.89 U_T)")
CASCODE_MISS = ("miss: at the 1000-step setting the cascode, its gate at V_CAS = 1.07 V, leaves CASN at "
                "0.542 V at the end of the transfer, only 78.6 mV (2.29 U_T) under INT at the bottom of "
                "the swing")


def test_thermal_voltage():
    assert ch.thermal_voltage(125) == pytest.approx(0.034310, rel=1e-4)
    assert ch.thermal_voltage(25) == pytest.approx(0.025693, rel=1e-4)


def test_limit_just_inside_and_just_past():
    unit = ch.thermal_voltage(125)
    assert 4.001 * unit / unit >= LIMIT_UT
    assert 3.999 * unit / unit < LIMIT_UT


def test_headrooms_of_the_last_transfer():
    result = ch.Transfer(np.array([1.0, 0.9, 0.8]), np.array([0.9, 0.62]), np.array([0.3, 0.34]),
                         np.array([0.4, 0.5]), 0.0)
    assert ch.headrooms(result) == pytest.approx((0.16, 0.12))


def test_landing_that_never_converges_fails(monkeypatch):
    corner = ch.runner.corners()["slow_hot"]

    def drifting(corner, folder, v_gain, start, cycles):
        return ch.Transfer(np.zeros(cycles + 1), np.array([0.63]), np.zeros(1), np.zeros(1), 0.0)

    monkeypatch.setattr(ch, "transfer", drifting)
    with pytest.raises(ch.CharacteriseError, match="from 0.620"):
        ch.landed_transfer(corner, "unused", 0.1, 0.1, 0.62, 0, LANDING)


@pytest.mark.parametrize("gain", [1.5, 0.7])
def test_landing_follows_an_end_that_moves_more_or_less_than_the_start(monkeypatch, gain):
    corner = ch.runner.corners()["slow_hot"]
    starts = []

    def drooping(corner, folder, v_gain, start, cycles):
        starts.append(start)
        end = 0.62 + gain * (start - 0.9)
        return ch.Transfer(np.zeros(cycles + 1), np.array([end]), np.zeros(1), np.zeros(1), 1.0)

    monkeypatch.setattr(ch, "transfer", drooping)
    result = ch.landed_transfer(corner, "unused", 0.1, 0.1, 0.62, 3, LANDING)
    assert abs(result.end_int[-1] - 0.62) <= LANDING
    assert len(starts) == 3 and result.seconds == 3.0


@ch.remember
def bottom_transfer(setting):
    short = ch.cached_short_form("slow_hot")
    corner = short.corner
    swing = ch.bench_params()["swing"]
    bottom = corner.vdd - swing
    result = ch.landed_transfer(corner, ch.BUILD / f"headroom_slow_hot_{setting}", short.v_gain(setting),
                                swing / setting, bottom, WARM, LANDING)
    mtx, cascode = ch.headrooms(result)
    unit = ch.thermal_voltage(corner.temp)
    print(f"slow_hot {setting}-step, V_GAIN {short.v_gain(setting):.4f} V, INT {result.end_int[-1]:.4f} V: "
          f"M_TX {mtx * 1e3:.1f} mV ({mtx / unit:.2f} U_T), cascode {cascode * 1e3:.1f} mV "
          f"({cascode / unit:.2f} U_T), ngspice {result.seconds:.1f} core-s")
    return mtx / unit, cascode / unit


@pytest.mark.parametrize("setting, device", [
    (10, "mtx"),
    (10, "cascode"),
    pytest.param(1000, "mtx",
                 marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=MTX_MISS)),
    pytest.param(1000, "cascode",
                 marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=CASCODE_MISS)),
])
def test_headroom_at_the_bottom(setting, device):
    mtx, cascode = bottom_transfer(setting)
    assert {"mtx": mtx, "cascode": cascode}[device] >= LIMIT_UT
