"""Canvas tests"""

import pytest

from adtally.layout import DrawError
from adtally.layout.canvas import Canvas
from adtally.template import Template


def canvas():
    return Canvas("adtally_test_1", Template(), 960)


def test_exact_repeat_is_refused():
    drawing = canvas()
    drawing.box("Metal1.drawing", 100, 200, 300, 400)
    print("drawing the same Metal1 box again, corners given the other way round")
    with pytest.raises(DrawError, match=r"Metal1.drawing \(100,200;300,400\) is drawn twice"):
        drawing.box("Metal1.drawing", 300, 400, 100, 200)


def test_pin_over_its_own_metal_is_refused():
    drawing = canvas()
    drawing.box("Metal1.drawing", 100, 200, 300, 400)
    with pytest.raises(DrawError, match="drawn twice"):
        drawing.pin("A", 100, 200, 300, 400)
    drawing.label("A", 100, 200, 300, 400)


@pytest.mark.parametrize("second", [
    ("Metal1.drawing", 150, 250, 350, 450),
    ("Metal1.drawing", 99, 250, 200, 350),
    ("Metal2.drawing", 100, 200, 300, 400),
    ("Metal2.drawing", 120, 220, 280, 380),
])
def test_overlapping_or_other_layer_is_accepted(second):
    drawing = canvas()
    drawing.box("Metal1.drawing", 100, 200, 300, 400)
    drawing.box(*second)
    layer = drawing._layer(second[0])
    assert drawing.cell.shapes(layer).size() == (2 if second[0] == "Metal1.drawing" else 1)


# The toggle bit's pad patch on t7 and the XX strip that covered it, in nm
STRIP = (1780, 2860, 3130, 3020)
PATCH = (2870, 2860, 3130, 3020)


@pytest.mark.parametrize("patch", [
    (2870, 2860, 3131, 3020),
    (2870, 2859, 3130, 3020),
    (1779, 2860, 2000, 3020),
    (2870, 2860, 3130, 3021),
])
def test_shape_one_unit_past_its_neighbour_is_accepted(patch):
    drawing = canvas()
    print("drawing", patch, "beside the strip", STRIP)
    drawing.box("Metal1.drawing", *STRIP)
    drawing.box("Metal1.drawing", *patch)
    assert drawing.cell.shapes(drawing._layer("Metal1.drawing")).size() == 2


def test_shape_inside_another_is_refused():
    drawing = canvas()
    drawing.box("Metal1.drawing", *STRIP)
    with pytest.raises(DrawError, match=r"\(2870,2860;3130,3020\) lies inside "
                                        r"\(1780,2860;3130,3020\)"):
        drawing.box("Metal1.drawing", *PATCH)


def test_shape_holding_another_is_refused():
    drawing = canvas()
    drawing.box("Metal1.drawing", *PATCH)
    with pytest.raises(DrawError, match=r"\(1780,2860;3130,3020\) holds "
                                        r"\(2870,2860;3130,3020\)"):
        drawing.box("Metal1.drawing", *STRIP)


@pytest.mark.parametrize("second", [
    (100, 200, 300, 401),
    (120, 220, 280, 380),
    (100, 200, 300, 300),
])
def test_shape_one_unit_larger_or_smaller_on_one_side_is_refused(second):
    drawing = canvas()
    drawing.box("Metal1.drawing", 100, 200, 300, 400)
    with pytest.raises(DrawError, match="lies inside|holds"):
        drawing.box("Metal1.drawing", *second)


def test_same_two_shapes_on_other_layers_are_accepted():
    drawing = canvas()
    drawing.box("Metal1.drawing", *STRIP)
    drawing.box("Metal2.drawing", *PATCH)
    drawing.box("Metal1.pin", *PATCH)
    for layer in ("Metal1.drawing", "Metal2.drawing", "Metal1.pin"):
        assert drawing.cell.shapes(drawing._layer(layer)).size() == 1


def test_width_off_the_site_grid_is_refused():
    with pytest.raises(DrawError, match="not a whole number of sites"):
        Canvas("adtally_test_1", Template(), 1000)


@pytest.mark.parametrize("rows, height", [(1, 3360), (3, 10080)])
def test_block_canvas_spans_whole_rows(rows, height):
    print(f"a canvas of {rows} rows")
    assert Canvas("adtally_block_1", Template(), 480, rows).height == height


@pytest.mark.parametrize("rows", [0, 1.5, -2])
def test_block_canvas_refuses_part_rows(rows):
    print(f"a canvas of {rows} rows must be refused")
    with pytest.raises(DrawError, match="whole number of rows"):
        Canvas("adtally_block_1", Template(), 480, rows)
