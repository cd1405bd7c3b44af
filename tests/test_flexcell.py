"""Flexcell layout path"""

import sys
import time

import pytest

from adtally import kit
from adtally.layout import PathError, flexcell
from adtally.template import Template, template_problems


def stack_importable():
    try:
        import pdkmaster.design.library  # noqa: F401
        import c4m.flexcell.factory  # noqa: F401
        import c4m.pdk.ihpsg13g2  # noqa: F401
    except Exception:
        return False
    return True


def test_broken_stack_is_an_install_failure(monkeypatch, tmp_path):
    print("hiding pdkmaster from the importer")
    monkeypatch.setitem(sys.modules, "pdkmaster", None)

    with pytest.raises(PathError) as caught:
        flexcell.generate("adtally_inv_1", Template(), tmp_path / "adtally_inv_1.gds")
    print(f"got: {caught.value}")
    assert str(caught.value).startswith("install: ")
    assert "\n" not in str(caught.value)


def test_unknown_cell_is_a_generate_failure(tmp_path):
    print("asking for a cell with no recipe")
    with pytest.raises(PathError) as caught:
        flexcell.generate("adtally_xor9_1", Template(), tmp_path / "adtally_xor9_1.gds")
    print(f"got: {caught.value}")
    assert str(caught.value) == "generate: no flexcell recipe for adtally_xor9_1"


# The stack builds both cells at 3.36 um, but c4m-flexcell draws each rail
# inside the cell (y=0..260 and H-260..H) rather than centred on the row edge.
@pytest.mark.parametrize("cell", ["adtally_inv_1", "adtally_tap_1"])
def test_default_template_outcome(cell, tmp_path):
    template = Template()
    gds_path = tmp_path / f"{cell}.gds"

    # Time the stack import on its own
    start = time.perf_counter()
    importable = stack_importable()
    print(f"stack importable: {importable} ({time.perf_counter() - start:.2f} s)")

    print(f"generating {cell} at {template.height} nm")
    start = time.perf_counter()
    with pytest.raises(PathError) as caught:
        flexcell.generate(cell, template, gds_path)
    reason = str(caught.value)
    print(f"got after {time.perf_counter() - start:.2f} s: {reason}")

    # Check the reason for this interpreter
    if not importable:
        assert reason.startswith("install: ")
        return
    assert reason.startswith(f"template: {cell} ")
    assert "VSS rail on Metal1 at y=0..260 nm, want y=-130..130 nm" in reason
    assert "VDD rail on Metal1 at y=3100..3360 nm, want y=3230..3490 nm" in reason
    assert "height" not in reason and "width" not in reason
    assert not gds_path.exists()


def test_template_check_accepts_a_conforming_cell(tmp_path):
    import klayout.db as db

    print("drawing a two-site cell with centred rails")
    template = Template()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("adtally_fill_2")
    cell.shapes(layout.layer(*kit.layer("prBoundary.boundary"))).insert(db.Box(0, 0, 960, template.height))
    metal1 = layout.layer(*kit.layer("Metal1.drawing"))
    for bottom, top in (template.vss_rail, template.vdd_rail):
        cell.shapes(metal1).insert(db.Box(0, bottom, 960, top))
    cell.shapes(layout.layer(*kit.layer("pSD.drawing"))).insert(db.Box(0, template.psd[0], 960, template.psd[1]))
    gds_path = tmp_path / "adtally_fill_2.gds"
    layout.write(str(gds_path))

    problems = template_problems(gds_path, "adtally_fill_2", template)
    print(f"problems: {problems}")
    assert problems == []


def draw_strips(path, strips, psd=((0, 1680, 960, 3360),)):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("adtally_fill_2")
    cell.shapes(layout.layer(*kit.layer("prBoundary.boundary"))).insert(db.Box(0, 0, 960, 3360))
    metal1 = layout.layer(*kit.layer("Metal1.drawing"))
    for bottom, top in strips:
        cell.shapes(metal1).insert(db.Box(0, bottom, 960, top))
    for box in psd:
        cell.shapes(layout.layer(*kit.layer("pSD.drawing"))).insert(db.Box(*box))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("strips", [
    [(-130, 130), (3230, 3490), (1600, 1760)],
    [(1600, 1760), (3230, 3490), (-130, 130)],
])
def test_template_check_takes_the_strip_nearest_each_edge(strips, tmp_path):
    print(f"strips drawn in the order {strips}")
    gds_path = draw_strips(tmp_path / "adtally_fill_2.gds", strips)
    assert template_problems(gds_path, "adtally_fill_2", Template()) == []


@pytest.mark.parametrize("strips", [
    [(-125, 135), (3230, 3490), (300, 460)],
    [(300, 460), (3230, 3490), (-125, 135)],
])
def test_template_check_refuses_a_rail_5_nm_off(strips, tmp_path):
    print(f"VSS rail 5 nm high, strips in the order {strips}")
    gds_path = draw_strips(tmp_path / "adtally_fill_2.gds", strips)
    problems = template_problems(gds_path, "adtally_fill_2", Template())
    assert problems == ["VSS rail on Metal1 at y=-125..135 nm, want y=-130..130 nm "
                        "(260 nm centred on y=0)"]


def test_template_check_refuses_a_missing_cell(tmp_path):
    gds_path = draw_strips(tmp_path / "adtally_fill_2.gds", [(-130, 130), (3230, 3490)])
    assert template_problems(gds_path, "adtally_fill_4", Template()) == [
        "no top cell named adtally_fill_4"]


@pytest.mark.parametrize("psd", [
    [(0, 3050, 960, 3360)],
    [(0, 2680, 480, 3360), (480, 2680, 960, 3360)],
])
def test_template_check_accepts_a_band_just_deep_enough(psd, tmp_path):
    gds_path = draw_strips(tmp_path / "adtally_fill_2.gds", [(-130, 130), (3230, 3490)], psd)
    assert template_problems(gds_path, "adtally_fill_2", Template()) == []


@pytest.mark.parametrize("psd", [
    [],
    [(0, 3051, 960, 3360)],
    [(0, 2680, 960, 3359)],
    [(1, 2680, 960, 3360)],
    [(0, 2680, 959, 3360)],
    [(0, 2680, 470, 3360), (490, 2680, 960, 3360)],
])
def test_template_check_refuses_a_band_off_the_vdd_edge(psd, tmp_path):
    print(f"pSD drawn as {psd}")
    gds_path = draw_strips(tmp_path / "adtally_fill_2.gds", [(-130, 130), (3230, 3490)], psd)
    problems = template_problems(gds_path, "adtally_fill_2", Template())
    assert problems == ["pSD does not cover the VDD edge 310 nm deep over the full width"]
