import collections
import shutil

import klayout.db as db
import pytest

from ravic import build
from ravic.cells import charge_counter, gated_counter_pixel
from ravic.kits import sky130
from ravic.layout import LayoutError

SIZING = build.read_sizing("sky130")
COUNTER_SIZES = SIZING["charge_counter"]
SIZES = SIZING["gated_counter_pixel"]
NAMED = gated_counter_pixel.PORTS + gated_counter_pixel.PROBED
ROWS = {"nfet": gated_counter_pixel.N_INNER + gated_counter_pixel.N_OUTER,
        "pfet": gated_counter_pixel.P_INNER + gated_counter_pixel.P_OUTER}
LOGIC = {kind: [device[0] for devices, _, _ in chains for device in devices] for kind, chains in ROWS.items()}
PAIRS = [("XMCAN", "XMOAN"), ("XMCAP", "XMOAP"), ("XMCBN", "XMOBN"), ("XMCBP", "XMOBP")]


@pytest.fixture(scope="module")
def pixel():
    return gated_counter_pixel.Pixel(sky130, COUNTER_SIZES, SIZES)


def region(pixel, name):
    layout = pixel.layout
    return db.Region(layout.cell(gated_counter_pixel.NAME).begin_shapes_rec(layout.layer(*sky130.LAYERS[name]))).merged()


def labels(pixel):
    top = pixel.layout.cell(gated_counter_pixel.NAME)
    for metal, layer in sky130.LABELS.items():
        for shape in top.shapes(pixel.layout.layer(*layer)).each():
            if shape.is_text():
                yield shape.text.string, metal, shape.text.trans.disp


def spot(point):
    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def gate(pixel, device):
    """The channel under a device's gate, found below its gate contact on the source and drain row."""
    _, column, _ = pixel.devices[device]["gate"][0]
    _, _, row = pixel.devices[device]["sources"][0]
    (channel,) = list((region(pixel, "poly") & region(pixel, "diff")).interacting(spot(db.Point(pixel.x(column), pixel.y(row)))).each())
    return channel.bbox()


def channel(pixel):
    """The band of the segment lines across the cell, with m4.2 on either side."""
    space = round(sky130.MIM_RULES["m4.2"] * 1000)
    box = pixel.layout.cell(gated_counter_pixel.NAME).bbox()
    strips = pixel.strips.values()
    return db.Box(box.left, min(strip.bottom for strip in strips) - space, box.right, max(strip.top for strip in strips) + space)


def test_cell_fits_its_budget(pixel):
    box = pixel.layout.cell(gated_counter_pixel.NAME).dbbox()
    assert box.left >= 0 and box.bottom >= 0
    assert box.right <= 25 and box.top <= 25


def test_ports_and_probed_nets_are_labelled_once_on_metal(pixel):
    found = list(labels(pixel))
    counts = collections.Counter(text for text, _, _ in found)
    assert {name: counts[name] for name in NAMED} == {name: 1 for name in NAMED}
    for text, metal, point in found:
        assert (spot(point) - region(pixel, metal)).is_empty(), text


def test_segment_lines_are_labelled_on_their_own_strips(pixel):
    found = {text: (metal, point) for text, metal, point in labels(pixel)}
    for net, strip in pixel.strips.items():
        metal, point = found[net]
        assert metal == "met4"
        assert strip.contains(point)


def test_edge_pins_reach_the_cell_edge(pixel):
    box = pixel.layout.cell(gated_counter_pixel.NAME).bbox()
    met2 = region(pixel, "met2")
    found = {text: point for text, metal, point in labels(pixel) if metal == "met2"}
    assert pixel.edge_pins
    for net in pixel.edge_pins:
        edge = gated_counter_pixel.EDGE_PINS[net]
        point = found[net]
        edge_point = db.Point(point.x, box.bottom) if edge == "bottom" else db.Point(box.right, point.y)
        (piece,) = list(met2.interacting(spot(point)).each())
        assert not (spot(edge_point) & db.Region(piece)).is_empty(), net
    point = found["SPAD"]
    (piece,) = list(met2.interacting(spot(point)).each())
    assert not (spot(db.Point(point.x, box.top)) & db.Region(piece)).is_empty()


def test_strips_run_edge_to_edge_one_um_wide(pixel):
    box = pixel.layout.cell(gated_counter_pixel.NAME).bbox()
    strips = [pixel.strips[net] for net in gated_counter_pixel.SEGMENTS]
    for strip in strips:
        assert (strip.left, strip.right, strip.height()) == (box.left, box.right, 1000)
    assert strips[1].bottom - strips[0].top >= round(sky130.MIM_RULES["m4.2"] * 1000)


def test_channel_holds_only_the_segment_lines(pixel):
    band = db.Region(channel(pixel))
    strips = db.Region()
    for strip in pixel.strips.values():
        strips.insert(strip)
    assert ((region(pixel, "met4") & band) ^ strips).is_empty()
    assert (region(pixel, "capm") & band).is_empty()
    assert ((region(pixel, "met3") & band) - strips).is_empty()
    assert region(pixel, "capm").bbox().top < channel(pixel).bottom


def test_each_strip_drops_to_its_own_input_pair(pixel):
    via3 = region(pixel, "via3")
    for net, pair in (("SEG_CLOSE", ("XMCAN", "XMCAP")), ("SEG_OPEN", ("XMOAN", "XMOAP"))):
        assert not (via3 & db.Region(pixel.strips[net])).is_empty()
        nodes, _ = pixel.fixed[net]
        assert {pixel.devices[device]["gate"][0] for device in pair} <= nodes
        assert any(node[1:] == (pixel._gate(net), pixel.strip_rows[net]) for node in nodes)


def rings(pixel, implant):
    """The holes of every closed tap ring of one implant."""
    holes = []
    for polygon in (region(pixel, "tap") & region(pixel, implant)).each():
        for index in range(polygon.holes()):
            holes.append(db.Region(db.Polygon(list(polygon.each_point_hole(index)))))
    return holes


@pytest.mark.parametrize("kind, implant", [("nfet", "psdm"), ("pfet", "nsdm")])
def test_gate_logic_sits_inside_its_guard_ring(pixel, kind, implant):
    holes = rings(pixel, implant)
    assert holes
    for device in LOGIC[kind]:
        inside = db.Region(gate(pixel, device))
        assert any((inside - hole).is_empty() for hole in holes), device


def test_logic_rings_keep_out_the_counter(pixel):
    counter = [name for name in pixel.devices if name not in LOGIC["nfet"] + LOGIC["pfet"]]
    logic = db.Region()
    for kind in LOGIC:
        for device in LOGIC[kind]:
            logic.insert(gate(pixel, device))
    for kind, implant in (("nfet", "psdm"), ("pfet", "nsdm")):
        for hole in rings(pixel, implant):
            if hole.interacting(logic).is_empty():
                continue
            for device in counter:
                assert (db.Region(gate(pixel, device)) & hole).is_empty(), device


@pytest.mark.parametrize("close, open_", PAIRS)
def test_open_and_close_devices_sit_side_by_side(pixel, close, open_):
    a, b = pixel.devices[close], pixel.devices[open_]
    assert a["drains"] == b["sources"]
    assert a["gate"][0][2] == b["gate"][0][2]
    assert (gate(pixel, close).width(), gate(pixel, close).height()) == (gate(pixel, open_).width(), gate(pixel, open_).height())


@pytest.mark.parametrize("close, open_", [("SEG_CLOSE", "SEG_OPEN"), ("CB", "OB"), ("CD", "OD")])
def test_close_wiring_mirrors_the_open_wiring(pixel, close, open_):
    axis = 2 * pixel.devices["XMCAN"]["drains"][0][1]
    mirrored = {(layer, axis - column, row) for layer, column, row in pixel.mirrored[close]}
    assert mirrored == pixel.mirrored[open_]


@pytest.mark.parametrize("net", ["WIN", "P", "QB", "SM", "PS", "OD", "CD"])
def test_window_and_sampler_nets_stay_in_the_gate_logic(pixel, net):
    nodes = pixel.routes.get(net, (set(), []))[0] | pixel.fixed.get(net, (set(), []))[0]
    nodes |= {node for pin in pixel.pins[net] for node in pin}
    assert nodes
    assert all(pixel.ring_p_bottom < row < pixel.ring_n_top for _, _, row in nodes)


GATE_LOGIC = ("SEG_OPEN", "SEG_CLOSE", "SPAD", "OB", "OD", "CB", "CD", "WIN", "WB", "WD", "SB", "D1", "D2", "D3", "P", "PM",
              "SM", "QB", "QM", "Q", "PS", "CNT", "RST_INT")


def own_wiring(pixel, net):
    """The nodes of a net's wiring that the pixel draws, leaving out the counter's own routes."""
    counter = charge_counter.Counter(sky130, COUNTER_SIZES)
    nodes = pixel.routes.get(net, (set(), []))[0] | pixel.fixed.get(net, (set(), []))[0]
    return nodes - counter.routes.get(net, (set(), []))[0]


def test_gate_logic_keeps_off_the_quiet_nets(pixel):
    owner = dict(pixel.reserved)
    for net, (nodes, _) in list(pixel.routes.items()) + list(pixel.fixed.items()):
        owner.update(dict.fromkeys(nodes, net))
    crossings = []
    for net in GATE_LOGIC:
        for layer, column, row in own_wiring(pixel, net):
            for step_column, step_row in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                assert owner.get((layer, column + step_column, row + step_row)) not in gated_counter_pixel.QUIET, net
            if owner.get((1 - layer, column, row)) in gated_counter_pixel.QUIET:
                crossings.append(net)

    # Q reaches the counter's own Q only along the row between its rings, across INC's drop
    assert crossings == ["Q"]


def test_counter_keeps_its_own_wiring(pixel):
    counter = charge_counter.Counter(sky130, COUNTER_SIZES)
    for net, (nodes, edges) in counter.routes.items():
        drawn, lines = pixel.fixed.get(net, (set(), []))
        assert nodes <= drawn and set(edges) <= set(lines), net
    for net in ("INC", "INT"):
        assert not pixel.routes[net][0]
        assert pixel.fixed[net][0] == counter.routes[net][0]


def test_counter_is_placed_as_its_generator_places_it(pixel):
    counter = charge_counter.Counter(sky130, COUNTER_SIZES)

    def placed(layout, top, rename):
        return {(rename.get(layout.cell(instance.cell_index).name, layout.cell(instance.cell_index).name), str(instance.trans))
                for instance in layout.cell(top).each_inst()}

    drawn = placed(counter.layout, charge_counter.NAME, {})
    in_pixel = placed(pixel.layout, gated_counter_pixel.NAME, {f"{gated_counter_pixel.NAME}_mim": f"{charge_counter.NAME}_mim"})
    assert drawn <= in_pixel
    for name, terminals in counter.devices.items():
        assert pixel.devices[name] == terminals


@pytest.mark.xfail(strict=True, raises=LayoutError, reason=(
    "with the keeper's NMOS at minimum length, a keeper PMOS of 1.5 um pushes the inner PMOS row's pulse chain "
    "right of the NMOS row's, so the gates of SPAD's inverter fall on different columns; the generator has no "
    "anchor that aligns the NMOS row to the PMOS row"))
def test_other_sizes_are_followed():
    sizes = dict(SIZES) | {"l_keep": 1.5, "wp_latch": 1.5, "w_set": 1.0, "l_match": 0.5, "wn_in": 0.6}
    pixel = gated_counter_pixel.Pixel(sky130, COUNTER_SIZES, sizes)
    assert gate(pixel, "XMKP").width() == 1500
    assert (gate(pixel, "XMQP1").width(), gate(pixel, "XMQP1").height()) == (150, 1500)
    assert gate(pixel, "XMSTP").height() == 1000
    assert gate(pixel, "XMW1N").width() == 500
    assert gate(pixel, "XMCAN").height() == gate(pixel, "XMOAN").height() == 600
    box = pixel.layout.cell(gated_counter_pixel.NAME).dbbox()
    assert box.right <= 25 and box.top <= 25


def test_other_sizes_with_the_keeper_unchanged_are_followed():
    sizes = dict(SIZES) | {"wp_latch": 1.5, "w_set": 1.0, "l_match": 0.5, "wn_in": 0.6, "wp_second": 1.2}
    pixel = gated_counter_pixel.Pixel(sky130, COUNTER_SIZES, sizes)
    assert (gate(pixel, "XMQP1").width(), gate(pixel, "XMQP1").height()) == (150, 1500)
    assert gate(pixel, "XMSTP").height() == 1000
    assert gate(pixel, "XMW1N").width() == 500
    assert gate(pixel, "XMOBP").height() == gate(pixel, "XMCBP").height() == 1200
    assert gate(pixel, "XMCAN").height() == gate(pixel, "XMOAN").height() == 600
    box = pixel.layout.cell(gated_counter_pixel.NAME).dbbox()
    assert box.right <= 25 and box.top <= 25


@pytest.mark.parametrize("key", ["l_keep", "wn_in"])
def test_missing_size_is_refused(key):
    sizes = {name: value for name, value in SIZES.items() if name != key}
    with pytest.raises(LayoutError, match=f"gated_counter_pixel.* {key}"):
        gated_counter_pixel.draw(sky130, COUNTER_SIZES, sizes)


def test_missing_counter_size_is_refused():
    sizes = {name: value for name, value in COUNTER_SIZES.items() if name != "l_tx"}
    with pytest.raises(LayoutError, match="charge_counter.* l_tx"):
        gated_counter_pixel.draw(sky130, sizes, SIZES)


@pytest.mark.parametrize("value", ["wide", True, None])
def test_garbled_size_is_refused(value):
    with pytest.raises(LayoutError, match="wp_pulse"):
        gated_counter_pixel.draw(sky130, COUNTER_SIZES, dict(SIZES) | {"wp_pulse": value})


def test_table_that_is_no_table_is_refused():
    with pytest.raises(LayoutError, match=r"\[gated_counter_pixel\]"):
        gated_counter_pixel.draw(sky130, COUNTER_SIZES, [0.42])


def test_unknown_kit_is_refused():
    with pytest.raises(LayoutError, match="nokit"):
        gated_counter_pixel.draw("nokit", COUNTER_SIZES, SIZES)


def test_build_refuses_a_sizing_file_without_the_counter_table(tmp_path):
    (tmp_path / "sizing").mkdir()
    (tmp_path / "circuits").mkdir()
    text = (build.ROOT / "sizing" / "sky130.toml").read_text()
    (tmp_path / "sizing" / "sky130.toml").write_text(text.replace("[charge_counter]", "[charge_counter_old]"))
    shutil.copy(build.ROOT / "circuits" / "gated_counter_pixel.spice", tmp_path / "circuits")
    with pytest.raises(build.BuildError, match=r"\[charge_counter\] table for gated_counter_pixel"):
        build.build_cell("gated_counter_pixel", "sky130", tmp_path / "out", root=tmp_path)


def test_build_draws_the_pixel_from_both_tables(tmp_path):
    build.build_cell("gated_counter_pixel", "sky130", tmp_path)
    layout = db.Layout()
    layout.read(str(tmp_path / "gds" / "gated_counter_pixel.gds"))
    assert layout.top_cell().name == gated_counter_pixel.NAME
