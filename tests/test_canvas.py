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
    ("Metal1.drawing", 100, 200, 300, 401),
    ("Metal1.drawing", 150, 250, 350, 450),
    ("Metal1.drawing", 120, 220, 280, 380),
    ("Metal2.drawing", 100, 200, 300, 400),
])
def test_unequal_or_other_layer_is_accepted(second):
    drawing = canvas()
    drawing.box("Metal1.drawing", 100, 200, 300, 400)
    drawing.box(*second)
    layer = drawing._layer(second[0])
    assert drawing.cell.shapes(layer).size() == (2 if second[0] == "Metal1.drawing" else 1)


def test_width_off_the_site_grid_is_refused():
    with pytest.raises(DrawError, match="not a whole number of sites"):
        Canvas("adtally_test_1", Template(), 1000)
