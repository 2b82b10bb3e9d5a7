import collections

import klayout.db as db
import pytest

from ravic import build
from ravic.cells import charge_counter
from ravic.kits import sky130
from ravic.layout import LayoutError

SIZES = build.read_sizing("sky130")["charge_counter"]
NAMED = charge_counter.PORTS + charge_counter.PROBED


@pytest.fixture(scope="module")
def counter():
    return charge_counter.Counter(sky130, SIZES)


def region(counter, name):
    layout = counter.layout
    return db.Region(counter.layout.cell(charge_counter.NAME).begin_shapes_rec(layout.layer(*sky130.LAYERS[name]))).merged()


def labels(counter):
    top = counter.layout.cell(charge_counter.NAME)
    for metal, layer in sky130.LABELS.items():
        for shape in top.shapes(counter.layout.layer(*layer)).each():
            if shape.is_text():
                yield shape.text.string, metal, shape.text.trans.disp


def gate(counter, device):
    """The channel under a device's gate, found below its gate contact on the source and drain row."""
    _, column, _ = counter.devices[device]["gate"][0]
    _, _, row = counter.devices[device]["sources"][0]
    spot = db.Region(db.Box(counter.x(column) - 1, counter.y(row) - 1, counter.x(column) + 1, counter.y(row) + 1))
    (channel,) = list((region(counter, "poly") & region(counter, "diff")).interacting(spot).each())
    return channel.bbox()


def test_ports_and_probed_nets_are_labelled_once_on_metal(counter):
    found = list(labels(counter))
    counts = collections.Counter(text for text, _, _ in found)
    assert {name: counts[name] for name in NAMED} == {name: 1 for name in NAMED}
    for text, metal, point in found:
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert (spot - region(counter, metal)).is_empty(), text


def test_cell_fits_its_budget(counter):
    box = counter.layout.cell(charge_counter.NAME).dbbox()
    assert box.left >= 0 and box.bottom >= 0
    assert box.right <= 25 and box.top <= 16


def test_right_band_is_free_of_met4(counter):
    box = counter.layout.cell(charge_counter.NAME).bbox()
    band = db.Region(db.Box(box.right - 4000, box.bottom, box.right, box.top))
    assert (region(counter, "met4") & band).is_empty()


@pytest.mark.parametrize("device, key", [("XMTX", "l_tx"), ("XMCAS", "l_cas")])
def test_transfer_devices_are_drawn_long(counter, device, key):
    assert gate(counter, device).width() == round(SIZES[key] * 1000)
    assert gate(counter, device).width() >= 500


@pytest.mark.parametrize("net, key", [("INC", "c_inc"), ("INT", "c_int")])
def test_capm_area_of_each_net_follows_the_units(counter, net, key):
    point = counter.drops[net]
    spot = db.Region(db.Box(round(point.x * 1000) - 1, round(point.y * 1000) - 1, round(point.x * 1000) + 1, round(point.y * 1000) + 1))
    plate = region(counter, "met4").interacting(spot)
    drawn = region(counter, "capm").interacting(plate).area()
    assert drawn == round(SIZES[f"{key}_units"] * SIZES[f"{key}_w"] * SIZES[f"{key}_l"] * 1e6)


def test_other_sizes_are_followed():
    sizes = dict(SIZES) | {"w_tx": 1.0, "l_tx": 0.8, "l_cas": 0.7, "wp_logic": 1.26, "l_rst": 1.5}
    counter = charge_counter.Counter(sky130, sizes)
    assert (gate(counter, "XMTX").width(), gate(counter, "XMTX").height()) == (800, 1000)
    assert gate(counter, "XMCAS").width() == 700
    assert gate(counter, "XMRST").width() == 1500


def test_missing_size_is_refused():
    sizes = {key: value for key, value in SIZES.items() if key != "l_tx"}
    with pytest.raises(LayoutError, match="l_tx"):
        charge_counter.draw(sky130, sizes)


def test_garbled_size_is_refused():
    with pytest.raises(LayoutError, match="w_tx"):
        charge_counter.draw(sky130, dict(SIZES) | {"w_tx": "wide"})


def test_units_off_the_pattern_are_refused():
    with pytest.raises(LayoutError, match="c_int_units"):
        charge_counter.draw(sky130, dict(SIZES) | {"c_int_units": 6})


def test_unknown_kit_is_refused():
    with pytest.raises(LayoutError, match="nokit"):
        charge_counter.draw("nokit", SIZES)
