"""Router vias on the pins of the flip-flop and the toggle bit, in the kit's DRC"""

import klayout.db as db
import pytest

from conftest import ROOT
from adtally import build, kit
from adtally.template import Template
from test_tap_rows import copy_cells, drc

# On-grid Via1 positions of D and Q_N in the cell (nm), with the way Metal2 leaves along its track
POSITIONS = [
    ("D", 1200, 840, "down"),
    ("D", 1680, 840, "down"),
    ("Q_N", 9360, 1260, "up"),
    ("Q_N", 9360, 1680, "up"),
    ("Q_N", 9360, 2520, "down"),
]

# Known bad: a router via on CLK that overlaps the cell's own cut under the first CLK landing,
# as a routed counter once had on Q, and one on Q_N at t5, whose pad leaves a 0.155 um notch
# under Q_N's PMOS contact patch
OVERLAP = ("CLK", 2160, 420, "up")
NOTCH = ("Q_N", 9360, 2100, "down")

# Toggle bit access points as OpenROAD lists them, the Metal2 pins left out
TOGGLE = [
    ("Q", 7920, 1680, "up"),
    ("Q", 7920, 2100, "down"),
    ("Q_N", 9360, 840, "down"),
    ("Q_N", 9360, 1260, "up"),
    ("Q_N", 9360, 1680, "up"),
    ("Q_N", 9360, 2100, "down"),
    ("Q_N", 9360, 2520, "down"),
]

# Flip-flop Q access points as OpenROAD lists them
FLOP_Q = [
    pytest.param(("Q", 7920, 1260, "up"), marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the pad lies 0.175 um from QI's NMOS contact patch "
                            "(M1.b), so a router's usual via fails there and a turned one "
                            "clears")),
    ("Q", 7920, 1680, "up"),
    ("Q", 7920, 2100, "down"),
]

# The Q positions beside contact patches with the via turned, its Metal1 pad along y as in
# the kit's Via1_YX
FLOP_Q_TURNED = [
    ("Q", 7920, 1260, "up", "turned"),
    ("Q", 7920, 2100, "down", "turned"),
]

ROW_GAP = 20000


def router_via(cell, layout, x, y, way, turned=False):
    """Via1 with the kit's Via1_XX Metal1 pad, or Via1_YX's when turned, and a 0.72 um Metal2
    stub along the track"""
    def put(name, box):
        cell.shapes(layout.layer(*kit.layer(name))).insert(box)

    put("Via1.drawing", db.Box(x - 95, y - 95, x + 95, y + 95))
    if turned:
        put("Metal1.drawing", db.Box(x - 105, y - 145, x + 105, y + 145))
    else:
        put("Metal1.drawing", db.Box(x - 145, y - 105, x + 145, y + 105))
    if way == "up":
        put("Metal2.drawing", db.Box(x - 100, y - 145, x + 100, y + 575))
    else:
        put("Metal2.drawing", db.Box(x - 100, y - 575, x + 100, y + 145))


def rows(gds_folder, cases, out, cell="adtally_dfrtn_1"):
    """One row per case, tap, cell and tap, each row far from the next"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pin_vias")
    names = ["adtally_tap_1", cell]
    masters = dict(zip(names, copy_cells(layout, gds_folder, names)))
    boundary = layout.layer(*kit.layer("prBoundary.boundary"))
    tap = masters["adtally_tap_1"].bbox_per_layer(boundary).width()
    width = masters[cell].bbox_per_layer(boundary).width()
    for row, (pin, x, y, way, *turned) in enumerate(cases):
        base = row * ROW_GAP
        for name, at in (("adtally_tap_1", 0), (cell, tap), ("adtally_tap_1", tap + width)):
            top.insert(db.CellInstArray(masters[name].cell_index(), db.Trans(at, base)))
        router_via(top, layout, tap + x, base + y, way, bool(turned))
    layout.write(str(out))


def rule_rows(run_dir):
    """Rows of the array that hold each rule's markers"""
    import klayout.rdb as rdb
    found = {}
    for report in sorted(run_dir.glob("*.lyrdb")):
        database = rdb.ReportDatabase("")
        database.load(str(report))
        for item in database.each_item():
            rule = database.category_by_id(item.category_id()).name()
            for value in item.each_value():
                box = value.box() if value.is_box() else value.polygon().bbox() \
                    if value.is_polygon() else value.edge_pair().bbox()
                row = round(box.center().y / (ROW_GAP / 1000))
                found.setdefault(rule, set()).add(row)
    return found


def test_router_vias_on_d_and_q_n_are_drc_clean(tmp_path):
    out = tmp_path / "built"
    build.build(["adtally_tap_1", "adtally_dfrtn_1"], Template(), out, ROOT, say=print)
    gds = tmp_path / "pin_vias.gds"
    rows(out / "gds", [*POSITIONS, *FLOP_Q_TURNED, OVERLAP, NOTCH], gds)
    code, counts = drc(gds, tmp_path / "drc", "pin_vias")
    found = rule_rows(tmp_path / "drc")
    print("rules by row:", found)
    overlap_row = len(POSITIONS) + len(FLOP_Q_TURNED)
    notch_row = overlap_row + 1
    clean = {rule: sorted(rows - {overlap_row, notch_row}) for rule, rows in found.items()
             if rows - {overlap_row, notch_row}}
    assert clean == {}, f"rows of D, Q_N and turned Q vias with DRC markers: {clean}"
    assert found.get("V1.a") == {overlap_row}, "the overlapping via on CLK was not seen"
    assert found.get("M1.b") == {notch_row}, "the notch under Q_N's contact patch was not seen"
    assert code != 0


def test_router_vias_on_toggle_bit_pins(tmp_path):
    out = tmp_path / "built"
    build.build(["adtally_tap_1", "adtally_tbit_1"], Template(), out, ROOT, say=print)
    gds = tmp_path / "pin_vias.gds"
    rows(out / "gds", TOGGLE, gds, cell="adtally_tbit_1")
    code, counts = drc(gds, tmp_path / "drc", "pin_vias")
    found = rule_rows(tmp_path / "drc")
    print("rules by row:", {rule: sorted(rows) for rule, rows in found.items()})
    for row, case in enumerate(TOGGLE):
        print(f"  {case}: {sorted(rule for rule, rows in found.items() if row in rows) or 'clean'}")
    assert found == {}
    assert code == 0


@pytest.mark.parametrize("case", FLOP_Q)
def test_router_via_on_flip_flop_q(tmp_path, case):
    out = tmp_path / "built"
    build.build(["adtally_tap_1", "adtally_dfrtn_1"], Template(), out, ROOT, say=print)
    gds = tmp_path / "pin_vias.gds"
    rows(out / "gds", [case], gds)
    code, counts = drc(gds, tmp_path / "drc", "pin_vias")
    found = rule_rows(tmp_path / "drc")
    print(f"{case}: {sorted(found) or 'clean'}")
    assert found == {}
    assert code == 0
