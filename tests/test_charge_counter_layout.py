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


def test_metal_keeps_its_spacing_and_via3_its_enclosure(counter):
    assert region(counter, "met2").space_check(round(sky130.RULES["m2.2"] * 1000)).is_empty()
    assert region(counter, "met4").space_check(round(sky130.MIM_RULES["m4.2"] * 1000)).is_empty()
    assert region(counter, "met3").enclosing_check(region(counter, "via3"), round(sky130.RULES["via3.4"] * 1000)).is_empty()


def test_vss_drops_land_on_the_bottom_plate_strip(counter):
    _, box = counter.array.terminals["bottom"]
    strip = db.Region(db.Box(*(round(value * 1000) for value in box)).moved(counter.array_box.left, counter.array_box.bottom))
    first_column = db.Region(db.Box(0, 0, counter.x(1) - counter.track // 2, counter.array_box.top))
    cuts = region(counter, "via2") & first_column
    assert cuts.count() >= 6
    assert (cuts - strip).is_empty()


def test_right_band_is_free_of_met4(counter):
    box = counter.layout.cell(charge_counter.NAME).bbox()
    band = db.Region(db.Box(box.right - 4000, box.bottom, box.right, box.top))
    assert (region(counter, "met4") & band).is_empty()


@pytest.mark.parametrize("device, key", [("XMTX", "l_tx"), ("XMCAS", "l_cas")])
def test_transfer_devices_are_drawn_long(counter, device, key):
    assert gate(counter, device).width() == round(SIZES[key] * 1000)
    assert gate(counter, device).width() >= 500


def test_casn_capacitor_is_drawn_to_its_size(counter):
    channel = gate(counter, "XMCC")
    assert (channel.width(), channel.height()) == (round(SIZES["l_cc"] * 1000), round(SIZES["w_cc"] * 1000))


def plates(counter, point):
    """The capm joined to the met4 at a point, through via3 and met4 and the plates themselves."""
    spot = db.Region(db.Box(round(point.x * 1000) - 1, round(point.y * 1000) - 1, round(point.x * 1000) + 1, round(point.y * 1000) + 1))
    met4, capm, cuts = region(counter, "met4"), region(counter, "capm"), region(counter, "via3")
    wires, joined = met4.interacting(spot), db.Region()
    while True:
        more = capm.interacting(cuts & wires)
        if (more - joined).is_empty():
            return joined
        joined = more
        wires = met4.interacting(cuts & joined)


@pytest.mark.parametrize("net, key", [("INC", "c_inc"), ("INT", "c_int")])
def test_capm_area_of_each_net_follows_the_units(counter, net, key):
    drawn = plates(counter, counter.drops[net])
    assert drawn.count() == SIZES[f"{key}_units"]
    assert drawn.area() == round(SIZES[f"{key}_units"] * SIZES[f"{key}_w"] * SIZES[f"{key}_l"] * 1e6)


def test_inc_wiring_stays_off_the_bottom_plate(counter):
    nodes, _ = counter.routes["INC"]
    assert nodes
    for _, column, row in nodes:
        assert not counter.array_box.contains(db.Point(counter.x(column), counter.y(row)))
    drop = counter.drops["INC"]
    assert round(drop.x * 1000) - counter.capm_box.right >= round((sky130.MIM_RULES["capm.2b"] + sky130.MIM_RULES["capm.3"]) * 1000)


def test_inc_drop_lands_on_both_analog_chains(counter):
    drop = counter.drops["INC"]
    column = round((drop.x * 1000 - counter.track // 2) / counter.track)
    assert counter.devices["XMPRE"]["drains"][0][1:] == (column, counter.row_analog_p)
    assert counter.devices["XMPDQ"]["sources"][0][1] == column
    assert counter.devices["XMCC"]["gate"][0][1] == counter.devices["XMTX"]["sources"][0][1]


def test_other_sizes_are_followed():
    sizes = dict(SIZES) | {"w_tx": 1.0, "l_tx": 0.8, "l_cas": 0.7, "wp_logic": 1.26, "l_rst": 1.5, "w_cc": 1.0, "l_cc": 1.2}
    counter = charge_counter.Counter(sky130, sizes)
    assert (gate(counter, "XMTX").width(), gate(counter, "XMTX").height()) == (800, 1000)
    assert gate(counter, "XMCAS").width() == 700
    assert gate(counter, "XMRST").width() == 1500
    assert (gate(counter, "XMCC").width(), gate(counter, "XMCC").height()) == (1200, 1000)


def test_small_units_keep_the_analog_chains_in_the_cell():
    sizes = dict(SIZES) | {key: 1.0 for key in ("c_inc_w", "c_inc_l", "c_int_w", "c_int_l")}
    counter = charge_counter.Counter(sky130, sizes)
    first = min(terminals["sources"][0][1] for name, terminals in counter.devices.items() if name in ("XMSLN", "XMSLP"))
    assert first == 3
    assert plates(counter, counter.drops["INC"]).count() == SIZES["c_inc_units"]
    assert region(counter, "met2").space_check(round(sky130.RULES["m2.2"] * 1000)).is_empty()


def test_missing_size_is_refused():
    sizes = {key: value for key, value in SIZES.items() if key != "l_tx"}
    with pytest.raises(LayoutError, match="l_tx"):
        charge_counter.draw(sky130, sizes)


def test_garbled_size_is_refused():
    with pytest.raises(LayoutError, match="w_tx"):
        charge_counter.draw(sky130, dict(SIZES) | {"w_tx": "wide"})


@pytest.mark.parametrize("key, count", [("c_int_units", 6), ("c_int_units", 4), ("c_inc_units", 3), ("c_inc_units", 1)])
def test_units_off_the_pattern_are_refused(key, count):
    with pytest.raises(LayoutError, match=key):
        charge_counter.draw(sky130, dict(SIZES) | {key: count})


@pytest.mark.parametrize("edge", ["left", "bottom"])
def test_drop_outside_the_cell_is_refused(monkeypatch, edge):
    monkeypatch.setattr(charge_counter, "EDGES", {"C": "right", "T": edge})
    with pytest.raises(LayoutError, match=f"drop of INT from the MIM array's {edge} edge falls outside the cell"):
        charge_counter.draw(sky130, SIZES)


def test_unknown_kit_is_refused():
    with pytest.raises(LayoutError, match="nokit"):
        charge_counter.draw("nokit", SIZES)
