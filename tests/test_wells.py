"""Well and implant bands of the built cells"""

import klayout.db as db
import pytest

from conftest import ROOT
from adtally import build, kit, paths
from adtally.template import Template, template_problems

PITCHES = [(55, 16), (70, 16)]


def regions(gds_path, cell):
    layout = db.Layout()
    layout.read(str(gds_path))
    top = layout.cell(cell)
    assert top is not None, f"{gds_path} has no cell {cell}"
    found = {}
    for name in ("prBoundary.boundary", "NWell.drawing", "pSD.drawing", "Activ.drawing"):
        index = layout.find_layer(*kit.layer(name))
        found[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    return found


@pytest.fixture(scope="module", params=PITCHES, ids=lambda value: f"{value[0]}um")
def built(request, tmp_path_factory):
    template = Template(*request.param)
    out = tmp_path_factory.mktemp(f"cells_{request.param[0]}")
    print(f"building every recorded cell at a {template.pitch_um:g} um pitch, "
          f"{template.tracks} tracks")
    build.build(template=template, out=out, root=ROOT, say=print)
    return template, out


def test_every_cell_meets_the_template(built):
    template, out = built
    for cell in paths.read(ROOT / paths.RECORD):
        if build.is_block(cell):
            continue
        problems = template_problems(out / "gds" / f"{cell}.gds", cell, template)
        print(f"  {cell}: {problems or 'on the template'}")
        assert problems == [], f"{cell} is off the {template.pitch_um:g} um template"


def test_every_block_spans_whole_rows_and_sites(built):
    template, out = built
    blocks = [cell for cell in paths.read(ROOT / paths.RECORD) if build.is_block(cell)]
    assert blocks, "no recorded cell is a block"
    for cell in blocks:
        outline = regions(out / "gds" / f"{cell}.gds", cell)["prBoundary.boundary"].bbox()
        print(f"  {cell}: {outline.width()} x {outline.height()} nm")
        assert (outline.left, outline.bottom) == (0, 0)
        assert outline.width() % template.site_width == 0
        assert outline.height() % template.height == 0 and outline.height() > template.height


def test_tap_nwell_tie_keeps_its_enclosure_and_band_space(built):
    template, out = built
    cell = "adtally_tap_1"
    shapes = regions(out / "gds" / f"{cell}.gds", cell)
    nwell, psd = shapes["NWell.drawing"], shapes["pSD.drawing"]
    tie = (shapes["Activ.drawing"] & nwell) - psd
    assert not tie.is_empty(), "the tap has no NWell tie"
    assert tie.bbox().bottom == template.nwell_tie[0]
    assert tie.bbox().top == template.nwell_tie[1]

    # NW.e enclosure, and the pSD_d space to the tap's own band
    enclosure = kit.rule_nm("NW_e")
    assert (tie.sized(enclosure) - nwell).is_empty(), "NWell tie breaks rule NW.e"
    assert not (tie.sized(enclosure + 1) - nwell).is_empty(), "tie enclosure not measured at its sides"
    space = kit.rule_nm("pSD_d")
    assert space == 180
    assert (tie.sized(space) & psd).is_empty(), "NWell tie closer than 0.18 um to pSD"
    band_bottom = min(shape.bbox().bottom for shape in psd.each() if shape.bbox().top == template.height)
    assert band_bottom - tie.bbox().top == space
