import functools
import os

import numpy as np

import pytest

from ravic.sizing import characterise as ch, runner

FOLDER = ch.BUILD / "pixel"
COUNTS = 8


def deck(q_on):
    return "\n".join([
        "* counter in the pixel, eight cycles",
        ".include $ROOT/build/sky130/counter_params.sp",
        ".include $ROOT/benches/pixel_cycle.sp",
        ch.PIXEL_DUT,
        ".ic v(xdut.xcnt.int)=1.7 v(xdut.xcnt.casn)=0.5 v(spad)=0",
        ".options reltol=1e-6 vntol=1e-7 abstol=1e-13 noinit",
        ".control",
        "set num_threads=1",
        f"alterparam q_on = {q_on}",
        "reset",
        f"tran 20p {COUNTS * 10 + 2}n 0 20p",
        "meas tran int_first find v(xdut.xcnt.int) at=1.9n",
        f"meas tran int_last find v(xdut.xcnt.int) at={COUNTS * 10 + 1.9}n",
        "let int_drop_mv = (int_first - int_last)*1e3",
        "print int_drop_mv",
        ".endc",
        ".end",
    ]).replace("$ROOT", str(ch.ROOT)) + "\n"


def drop_mv(form, q_on):
    text = deck(q_on)
    netlists = ch.pixel_netlists(ch.PIXEL_SCHEMATIC)
    if form == "counter":
        text, netlists = ch.counter_alone(text), (ch.SCHEMATIC,)
    return runner.run(text, runner.corners()["tt"], FOLDER / f"{form}_{q_on}", netlists=netlists)["int_drop_mv"]


# the counter bench's cheaper form against the pixel it stands for

def test_photons_through_the_sampler_count_as_q_does():
    pixel, counter = drop_mv("pixel", 1), drop_mv("counter", 1)
    print(f"eight counts at the 10-step setting: pixel {pixel:.4f} mV, counter alone {counter:.4f} mV")
    assert counter > 500
    assert pixel == pytest.approx(counter, rel=1e-3)


def test_no_photon_no_count():
    pixel, counter = drop_mv("pixel", 0), drop_mv("counter", 0)
    print(f"eight empty cycles: pixel {pixel * 1e3:.2f} uV, counter alone {counter * 1e3:.2f} uV")
    assert abs(pixel) < 0.01
    assert abs(pixel - counter) < 0.005


def test_counter_alone_swaps_the_cell_and_the_probes():
    alone = ch.counter_alone(deck(1))
    assert ch.COUNTER_DUT in alone and ch.PIXEL_DUT not in alone
    assert "counter_stimulus.sp" in alone and "pixel_cycle.sp" not in alone
    assert "xcnt" not in alone and "v(spad)" not in alone


@pytest.mark.parametrize("cut", [ch.PIXEL_DUT, "/benches/pixel_cycle.sp", " v(spad)=0"])
def test_counter_alone_refuses_a_deck_without_the_pixel(cut):
    with pytest.raises(ch.CharacteriseError, match="expected one"):
        ch.counter_alone(deck(1).replace(cut, ""))


def test_counter_alone_refuses_two_pixels():
    with pytest.raises(ch.CharacteriseError, match="2 of"):
        ch.counter_alone(deck(1).replace(ch.PIXEL_DUT, ch.PIXEL_DUT + "\n" + ch.PIXEL_DUT))


def test_pixel_netlists_refuse_a_missing_file(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="missing"):
        ch.pixel_netlists(tmp_path / "gated_counter_pixel.spice")


def test_extract_of_an_unknown_cell_fails():
    with pytest.raises(ch.CharacteriseError, match="nocell"):
        ch.extract("nocell")


def test_fresh_netlist_is_kept_and_a_stale_one_made_again(tmp_path):
    made, layout, schematic = (tmp_path / name for name in ("cell.spice", "cell.gds", "cell_schematic.spice"))
    for path in (made, layout, schematic):
        path.write_text("x")
    os.utime(layout, (100, 100))
    os.utime(schematic, (200, 200))
    os.utime(made, (300, 300))
    assert ch._fresh(made, [layout, schematic])
    assert ch._fresh(made, [schematic, layout])

    # one source newer than the netlist, in either order
    os.utime(schematic, (400, 400))
    assert not ch._fresh(made, [layout, schematic])
    assert not ch._fresh(made, [schematic, layout])

    # a missing netlist, a missing source or no sources at all
    assert not ch._fresh(tmp_path / "none.spice", [layout])
    assert not ch._fresh(made, [layout, tmp_path / "none.gds"])
    assert not ch._fresh(made, [])


# a frame whose priming cycles see no photon

PRIME_CYCLES = 16
DARK_COUNTED = 2


@functools.cache
def dark_frame_waves():
    text = "\n".join([
        "* pixel frame primed without a photon",
        ".include $ROOT/build/sky130/counter_params.sp",
        ".include $ROOT/benches/pixel_cycle.sp",
        ch.PIXEL_DUT,
        ".ic v(xdut.xcnt.int)={vdd} v(xdut.xcnt.casn)=0 v(spad)=0",
        ".options noinit",
        ".control",
        "set num_threads=1",
        "alterparam prime = 1",
        "alterparam dark = 1",
        "reset",
        f"tran 20p {(PRIME_CYCLES + DARK_COUNTED) * 10}n 0 20p",
        "wrdata waves.txt v(spad) v(xdut.q) v(rst_int)",
        ".endc",
        ".end",
    ]).replace("$ROOT", str(ch.ROOT)) + "\n"
    folder = FOLDER / "dark_frame"
    result = runner.run(text, runner.corners()["tt"], folder, netlists=ch.pixel_netlists(ch.PIXEL_SCHEMATIC))
    time, (spad, q, rst_int) = ch.read_table(folder / "waves.txt", 3)
    if ch.bench_params()["prime_cycles"] != PRIME_CYCLES:
        raise AssertionError("the bench primes for another number of cycles")
    return result.corner.vdd, time, spad, q, rst_int


def rises(time, wave, level, start, stop):
    inside = (time >= start) & (time < stop)
    above = wave[inside] > level
    return int(np.count_nonzero(above[1:] & ~above[:-1]))


def test_dark_frame_fires_the_spad_only_after_priming():
    vdd, time, spad, q, rst_int = dark_frame_waves()
    frame = PRIME_CYCLES * 10e-9
    assert np.max(rst_int[time < frame]) > 0.9 * vdd
    assert np.max(rst_int[time > frame + 1.5e-9]) < 0.1 * vdd
    assert np.max(spad[time < frame]) < 0.1 * vdd
    assert rises(time, spad, vdd / 2, frame, frame + DARK_COUNTED * 10e-9) == DARK_COUNTED


def test_dark_priming_cycles_set_the_sampler():
    # Q must rise and fall in every priming cycle, photon or not, so that its kicks on CASN are
    # part of the priming counts as they are of every later one
    vdd, time, spad, q, rst_int = dark_frame_waves()
    frame = PRIME_CYCLES * 10e-9
    assert rises(time, q, vdd / 2, 0, frame) == PRIME_CYCLES
    for cycle in range(1, PRIME_CYCLES + DARK_COUNTED):
        assert np.interp(cycle * 10e-9 + 1.9e-9, time, q) < 0.1 * vdd, cycle
    assert rises(time, q, vdd / 2, frame, frame + DARK_COUNTED * 10e-9) == DARK_COUNTED
