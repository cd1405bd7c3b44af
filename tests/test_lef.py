"""LEF writer tests"""

import klayout.db as db
import pytest

from adtally import cdl, kit, lef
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
