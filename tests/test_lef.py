"""LEF writer tests"""

import klayout.db as db
import pytest

from adtally import cdl, kit, lef
from conftest import ROOT
from adtally.template import Template

SCHEMATIC = """.SUBCKT cell A VDD VSS
*.PININFO A:I VDD:B VSS:B
.ENDS
"""


def draw(path, labels=("A", "VDD", "VSS"), origin=(0, 0), height=3360, spare=False, bridge=False):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")

    def put(name, box):
        cell.shapes(layout.layer(*kit.layer(name))).insert(box)

    x, y = origin
    put("prBoundary.boundary", db.Box(x, y, x + 960, y + height))
    shapes = {"A": db.Box(300, 1500, 700, 1800), "VDD": db.Box(0, 3230, 960, 3490),
              "VSS": db.Box(0, -130, 960, 130)}
    for net, box in shapes.items():
        put("Metal1.drawing", box)
        put("Metal1.pin", box)
    put("Metal1.drawing", db.Box(400, 130, 560, 900))
    if spare:
        put("Metal1.drawing", db.Box(100, 2200, 300, 2600))

    # Second piece of A, reached only through Via1 and Metal2, and a lone Metal2 shape
    if bridge:
        put("Metal1.drawing", db.Box(100, 2200, 300, 2600))
        for via in (db.Box(405, 1555, 595, 1745), db.Box(105, 2305, 295, 2495)):
            put("Via1.drawing", via)
        put("Metal2.drawing", db.Box(100, 1550, 600, 1750))
        put("Metal2.drawing", db.Box(100, 1550, 300, 2500))
        put("Metal2.drawing", db.Box(700, 2800, 900, 3000))
    for net in labels:
        box = shapes.get(net, db.Box(100, 2200, 300, 2600))
        cell.shapes(layout.layer(*kit.layer("Metal1.text"))).insert(db.Text(net, db.Trans(box.center())))
    layout.write(str(path))
    return path


def schematic():
    return cdl.parse(SCHEMATIC)["cell"]


def test_pins_take_their_joined_metal(tmp_path):
    text = lef.write(draw(tmp_path / "cell.gds"), schematic(), Template())
    assert "SIZE 0.96 BY 3.36 ;" in text
    assert "SITE adtally_site ;" in text
    vss = text[text.index("PIN VSS"):text.index("END VSS")]
    assert "RECT 0.4 0.13 0.56 0.9 ;" in vss
    assert "USE GROUND ;" in vss and "SHAPE ABUTMENT ;" in vss
    assert "OBS" not in text


def test_unlabelled_metal_goes_under_obs(tmp_path):
    text = lef.write(draw(tmp_path / "cell.gds", spare=True), schematic(), Template())
    obstruction = text[text.index("  OBS"):]
    assert "RECT 0.1 2.2 0.3 2.6 ;" in obstruction


def test_missing_label_fails(tmp_path):
    with pytest.raises(lef.LefError, match="no labelled pin for A"):
        lef.write(draw(tmp_path / "cell.gds", labels=("VDD", "VSS")), schematic(), Template())


def test_label_off_a_pin_shape_fails(tmp_path):
    with pytest.raises(lef.LefError, match="label Z is not on a Metal1 pin shape"):
        lef.write(draw(tmp_path / "cell.gds", labels=("A", "VDD", "VSS", "Z")), schematic(), Template())


def test_outline_off_the_origin_fails(tmp_path):
    with pytest.raises(lef.LefError, match="does not start at the origin"):
        lef.write(draw(tmp_path / "cell.gds", origin=(0, 5)), schematic(), Template())


def test_wrong_height_fails(tmp_path):
    with pytest.raises(lef.LefError, match="3.78 um high, the row is 3.36 um"):
        lef.write(draw(tmp_path / "cell.gds", height=3780), schematic(), Template())


def test_missing_cell_fails(tmp_path):
    circuit = cdl.parse(SCHEMATIC.replace("cell", "other"))["other"]
    with pytest.raises(lef.LefError, match="has no cell other"):
        lef.write(draw(tmp_path / "cell.gds"), circuit, Template())


def test_pins_follow_via1_onto_metal2(tmp_path):
    text = lef.write(draw(tmp_path / "cell.gds", bridge=True), schematic(), Template())
    pin = text[text.index("PIN A"):text.index("END A")]
    print(pin)
    assert "RECT 0.3 1.5 0.7 1.8 ;" in pin
    assert "RECT 0.1 2.2 0.3 2.6 ;" in pin
    assert "LAYER Metal2 ;" in pin
    obstruction = text[text.index("  OBS"):]
    assert "LAYER Metal1" not in obstruction
    assert "LAYER Metal2 ;\n        RECT 0.7 2.8 0.9 3 ;" in obstruction


def test_cuts_go_to_their_pin_and_the_rest_to_obs(tmp_path):
    text = lef.write(draw(tmp_path / "cell.gds", bridge=True), schematic(), Template())
    pin = text[text.index("PIN A"):text.index("END A")]
    assert "LAYER Via1 ;\n        RECT 0.405 1.555 0.595 1.745 ;\n        RECT 0.105 2.305 0.295 2.495 ;" in pin
    assert lef.cut_problems(tmp_path / "cell.gds", "cell", text) == []


def test_overlapping_cuts_fail(tmp_path):
    gds = draw(tmp_path / "cell.gds", bridge=True)
    layout = db.Layout()
    layout.read(str(gds))
    print("adding a cut 60 nm off the one at (0.5, 1.65)")
    layout.top_cell().shapes(layout.layer(*kit.layer("Via1.drawing"))).insert(
        db.Box(465, 1555, 655, 1745))
    layout.write(str(gds))
    with pytest.raises(lef.LefError, match=r"Via1 cuts overlap or touch at \(405,1555;655,1745\)"):
        lef.write(gds, schematic(), Template())


# Built cells and their cuts

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    from adtally import build
    out = tmp_path_factory.mktemp("built")
    print("building every recorded cell into", out)
    build.build(out=out, root=ROOT, say=print)
    return out


def cells_with_cuts(built):
    return [path.stem for path in sorted((built / "gds").glob("*.gds"))]


def test_every_built_cut_is_in_its_lef(built):
    checked = 0
    for cell in cells_with_cuts(built):
        text = (built / "lef" / f"{cell}.lef").read_text()
        problems = lef.cut_problems(built / "gds" / f"{cell}.gds", cell, text)
        print(cell, text.count("LAYER Via1"), "Via1 groups", problems or "")
        assert problems == []
        checked += text.count("LAYER Via1")
    assert checked > 0


def first_obs_cut(text):
    section = text.index("  OBS")
    start = text.index("LAYER Via1 ;\n", section) + len("LAYER Via1 ;\n")
    return text[start:text.index("\n", start) + 1]


# RESET_B's cut at the far end of its Metal2, which a router's via at (5.04, 2.94) would
# overlap, as one once overlapped an unlisted cut under Q
RESET_B_CUT = "        RECT 4.88 2.845 5.07 3.035 ;\n"


def test_a_cut_left_out_fails(built):
    gds = built / "gds" / "adtally_dfrtn_1.gds"
    text = (built / "lef" / "adtally_dfrtn_1.lef").read_text()
    line = RESET_B_CUT
    assert line in text[text.index("PIN RESET_B\n"):text.index("END RESET_B\n")]
    print("dropping", line.strip())
    problems = lef.cut_problems(gds, "adtally_dfrtn_1", text.replace(line, "", 1))
    assert problems == ["Via1 at (4.975, 2.94) is not in the LEF"]


def test_a_cut_under_the_wrong_owner_fails(built):
    gds = built / "gds" / "adtally_dfrtn_1.gds"
    text = (built / "lef" / "adtally_dfrtn_1.lef").read_text()
    line = RESET_B_CUT
    assert text.count(line) == 1
    print("moving", line.strip(), "from RESET_B to OBS")
    moved = text.replace(line, "", 1).replace("  OBS\n", "  OBS\n      LAYER Via1 ;\n" + line, 1)
    assert lef.cut_problems(gds, "adtally_dfrtn_1", moved) == [
        "Via1 at (4.975, 2.94) is listed under OBS, not RESET_B"]
    line = first_obs_cut(text)
    moved = text.replace(line, "", 1).replace(
        "  PIN D\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n",
        "  PIN D\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n      LAYER Via1 ;\n" + line, 1)
    problems = lef.cut_problems(gds, "adtally_dfrtn_1", moved)
    print(problems)
    assert len(problems) == 1 and problems[0].endswith("is listed under D, not OBS")


def test_a_cut_that_is_not_drawn_fails(built):
    gds = built / "gds" / "adtally_inv_1.gds"
    text = (built / "lef" / "adtally_inv_1.lef").read_text()
    extra = text.replace("  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n",
                         "  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n    PORT\n"
                         "      LAYER Via1 ;\n        RECT 0.2 1.585 0.39 1.775 ;\n", 1)
    assert lef.cut_problems(gds, "adtally_inv_1", extra) == [
        "Via1 0.2 1.585 0.39 1.775 under A is not drawn"]


def test_garbled_rect_fails(built):
    text = (built / "lef" / "adtally_inv_1.lef").read_text()
    garbled = text.replace("RECT 0 3.23 1.44 3.49 ;", "RECT 0 3.23 1.44x 3.49 ;")
    with pytest.raises(lef.LefError, match="cannot read"):
        lef.cut_problems(built / "gds" / "adtally_inv_1.gds", "adtally_inv_1", garbled)
    with pytest.raises(lef.LefError, match="line 36: cannot read"):
        lef.read(text.replace("RECT 0 3.23 1.44 3.49 ;", "RECT 0 3.23 1.44 ;"))


def test_read_macro_and_refuse_two(built):
    text = (built / "lef" / "adtally_dfrtn_1.lef").read_text()
    macro = lef.read(text)
    assert (macro.name, macro.width, macro.height) == ("adtally_dfrtn_1", 9600, 3360)
    assert macro.signals == ["CLK", "D", "RESET_B", "Q", "Q_N"]
    assert macro.uses["VSS"] == "GROUND"
    with pytest.raises(lef.LefError, match="exactly one MACRO, this one 2"):
        lef.read(text + text.replace("MACRO adtally_dfrtn_1", "MACRO adtally_copy_1"))
    with pytest.raises(lef.LefError, match="has no SIZE"):
        lef.read(text.replace("  SIZE 9.6 BY 3.36 ;\n", ""))


def test_missing_gds_cell_is_a_problem(built):
    text = (built / "lef" / "adtally_inv_1.lef").read_text()
    assert lef.cut_problems(built / "gds" / "adtally_inv_1.gds", "adtally_nand9_1", text) == [
        f"{built / 'gds' / 'adtally_inv_1.gds'} has no cell adtally_nand9_1"]
