import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from ravic import kits
from ravic.checks import guard
from ravic.kits import sky130
from ravic.layout.guard import guard_ring
from ravic.layout.transistor import transistor

CASES = Path(__file__).parent / "cases" / "guard"
ANALOG = ("INT", "CASN")


def read_cases():
    with open(CASES / "cases.toml", "rb") as handle:
        return tomllib.load(handle)["case"]


def space(value):
    named = {"reach": sky130.GUARD_REACH, "reach+grid": sky130.GUARD_REACH + sky130.GRID}
    return named[value] if isinstance(value, str) else value


def draw(case, folder, labels=True, edit=None):
    """The case's transistor and rings, flattened into case_<kind> and written to a GDS."""
    layout = db.Layout()
    layout.dbu = sky130.DBU
    top = layout.create_cell(f"case_{case['kind']}")
    device = transistor(sky130, case["kind"], 1, 0.5, gate="top", body=None, layout=layout)
    top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans()))
    diffusion = db.Region(device.cell.begin_shapes_rec(layout.layer(*sky130.LAYERS["diff"]))).bbox()
    left, bottom, right, top_edge = (value * sky130.DBU for value in
                                     (diffusion.left, diffusion.bottom, diffusion.right, diffusion.top))

    cuts = []
    for ring in case["rings"]:
        gap_left, gap_below, gap_right, gap_above = (space(value) for value in ring["space"])
        box = (round(left - gap_left, 3), round(bottom - gap_below, 3), round(right + gap_right, 3),
               round(top_edge + gap_above, 3))
        drawn = guard_ring(sky130, ring["kind"], box, ring["net"], layout=layout)
        top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans()))
        if "gap" in ring:
            cuts.append(_cut(drawn, ring["gap"]))

    if labels:
        layer = layout.layer(*sky130.LABELS["met1"])
        for net, terminal in (("INT", "sources"), ("CASN", "drains"), ("GCAS", "gate")):
            point = device.terminals[terminal][0]
            top.shapes(layer).insert(db.Text(net, db.Trans(db.Point(round(point.x * 1000), round(point.y * 1000)))))

    top.flatten(True)
    tap = layout.layer(*sky130.LAYERS["tap"])
    region = db.Region(top.shapes(tap))
    for cut in cuts:
        region -= db.Region(cut)
    top.shapes(tap).clear()
    top.shapes(tap).insert(region)
    if edit:
        edit(layout, top)
    path = Path(folder) / f"{case['name']}.gds"
    layout.write(str(path))
    return path


def _cut(ring, side):
    """A strip one grid step wide across the ring's tap on `side`, in dbu."""
    inner, outer = ring.inner, ring.outer
    grid = round(sky130.GRID / sky130.DBU)
    middle_x = round((inner.left + inner.right) / 2 * 1000 / grid) * grid
    middle_y = round((inner.bottom + inner.top) / 2 * 1000 / grid) * grid
    nm = lambda value: round(value * 1000)
    if side in ("below", "above"):
        low, high = (outer.bottom, inner.bottom) if side == "below" else (inner.top, outer.top)
        return db.Box(middle_x, nm(low) - 500, middle_x + grid, nm(high) + 500)
    low, high = (outer.left, inner.left) if side == "left" else (inner.right, outer.right)
    return db.Box(nm(low) - 500, middle_y, nm(high) + 500, middle_y + grid)


def judge(case, folder, labels=True, edit=None):
    gds = draw(case, folder, labels, edit)
    return guard.check_cell("sky130", gds, [CASES / f"{case['kind']}.spice"], f"case_{case['kind']}", ANALOG)


@pytest.mark.parametrize("case", read_cases(), ids=lambda case: case["name"])
def test_case(case, tmp_path):
    report = judge(case, tmp_path)
    if case["expect"] == "guarded":
        assert not report.findings, report.lines()
        assert len(report.guarded) == 1 and report.guarded[0].startswith("XM1 ")
    else:
        assert not report.guarded, report.lines()
        assert len(report.findings) == 1
        assert report.findings[0].device.startswith("XM1 ")
        assert case["expect"] in report.findings[0].problem


def test_gaps_are_the_drawn_spaces(tmp_path):
    case = {"name": "spaces", "kind": "nfet", "rings": [{"kind": "p", "net": "VSS", "space": [0.5, 1.2, 0.8, 1.35]}]}
    report = judge(case, tmp_path)
    assert report.guarded[0].endswith("above 1.350, below 1.200, left 0.500, right 0.800 um")


def test_n_ring_outside_the_pmos_well(tmp_path):
    def split_well(layout, top):
        well = layout.layer(*sky130.LAYERS["nwell"])
        tap = db.Region(top.shapes(layout.layer(*sky130.LAYERS["tap"]))).merged()
        diffusion = db.Region(top.shapes(layout.layer(*sky130.LAYERS["diff"]))).bbox()
        (ring,) = list(tap.each())
        hole = db.Region(db.Polygon(list(ring.each_point_hole(0))))
        top.shapes(well).clear()
        top.shapes(well).insert(db.Region(ring.bbox().enlarged(300, 300)) - hole.sized(-300))
        top.shapes(well).insert(diffusion.enlarged(500, 500))

    case = {"name": "split", "kind": "pfet", "rings": [{"kind": "n", "net": "VDD", "space": [1.2] * 4}]}
    report = judge(case, tmp_path, edit=split_well)
    assert [finding.problem for finding in report.findings] == ["its n+ ring does not lie in the PMOS's n-well"]


def test_device_without_its_labels_is_missed_by_name(tmp_path):
    case = {"name": "bare", "kind": "nfet", "rings": [{"kind": "p", "net": "VSS", "space": [1.2] * 4}]}
    report = judge(case, tmp_path, labels=False)
    assert [finding.device for finding in report.findings] == ["XM1"]
    assert "no transistor of the layout matches it" in report.findings[0].problem


def test_missing_layout_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="layout missing"):
        guard.check_cell("sky130", tmp_path / "none.gds", [CASES / "nfet.spice"], "case_nfet", ANALOG)


def test_garbled_layout_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream file")
    with pytest.raises(guard.GuardError, match="cannot read"):
        guard.check_cell("sky130", gds, [CASES / "nfet.spice"], "case_nfet", ANALOG)


def test_layout_without_the_cell_fails(tmp_path):
    gds = draw(read_cases()[0], tmp_path)
    with pytest.raises(guard.GuardError, match="has no cell case_pfet"):
        guard.check_cell("sky130", gds, [CASES / "pfet.spice"], "case_pfet", ANALOG)


def test_missing_schematic_fails(tmp_path):
    gds = draw(read_cases()[0], tmp_path)
    with pytest.raises(guard.GuardError, match="schematic missing"):
        guard.check_cell("sky130", gds, [tmp_path / "none.spice"], "case_nfet", ANALOG)


def test_garbled_schematic_fails(tmp_path):
    gds = draw(read_cases()[0], tmp_path)
    spice = tmp_path / "garbled.spice"
    spice.write_text(".subckt case_nfet INT CASN GCAS VDD VSS\nXM1 CASN GCAS INT VSS sky130_fd_pr__nfet_01v8 w=1\n.ends\n")
    with pytest.raises(guard.GuardError, match="lacks a numeric w and l"):
        guard.check_cell("sky130", gds, [spice], "case_nfet", ANALOG)
    spice.write_text(".subckt case_nfet INT CASN GCAS VDD VSS\nM1 CASN GCAS INT VSS nmos\n.ends\n")
    with pytest.raises(guard.GuardError, match="can't read"):
        guard.check_cell("sky130", gds, [spice], "case_nfet", ANALOG)


def test_unknown_kit_fails(tmp_path):
    gds = draw(read_cases()[0], tmp_path)
    with pytest.raises(kits.KitError, match="nokit"):
        guard.check_cell("nokit", gds, [CASES / "nfet.spice"], "case_nfet", ANALOG)
    assert guard.main(["nokit"]) == 1


def test_cell_without_analog_nets_fails():
    with pytest.raises(guard.GuardError, match="no module ravic.cells.nokit_cell"):
        guard.analog_nets_of("nokit_cell")


def test_no_built_layouts_fails(tmp_path):
    with pytest.raises(guard.GuardError, match="no layouts"):
        guard.check_kit("sky130", root=tmp_path)


def test_built_layouts_are_guarded(capsys):
    assert guard.main(["sky130"]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == "guard: PASS, 18 analog transistors guarded"
    for cell, prefix in (("charge_counter", ""), ("gated_counter_pixel", "Xcnt.")):
        for name in ("XMSLN", "XMCAS", "XMTX", "XMPDQ", "XMPDC", "XMSLP", "XMRST", "XMCC", "XMPRE"):
            assert f"sky130 {cell}: {prefix}{name} (" in out
