"""Row cells around the BiCMOS latch block"""

import klayout.db as db
import pytest

from conftest import ROOT, copy_project, run_adtally
from adtally import kit, neighbours
from adtally.template import Template


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    print("building every recorded cell")
    copy_project(folder, ROOT / "cells" / "paths.toml")
    result = run_adtally(folder, "build")
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "build" / "gds"


def test_rows_meet_each_edge_of_the_block(gds):
    print("placing the latch among rows")
    layout, top, placed = neighbours.arrangement(gds)
    template = Template()
    block = layout.cell(neighbours.BLOCK)
    width = round(block.dbbox().width() * 1000)
    rows = round(block.dbbox().height() * 1000) // template.height
    boundary = layout.find_layer(*kit.layer("prBoundary.boundary"))
    assert boundary is not None
    outlines = [instance.bbox_per_layer(boundary) for instance in top.each_inst()]
    assert [parity for parity, _, _ in placed] == [0, 1]
    for _, _, x in placed:
        print(f"rows around the block at x = {x} nm")
        for row in range(-1, rows + 1):
            low, high = row * template.height, (row + 1) * template.height
            band = [box for box in outlines if box.bottom == low and box.top == high]
            if 0 <= row < rows:
                assert any(box.right == x for box in band), (x, row)
                assert any(box.left == x + width for box in band), (x, row)
            else:
                span = db.Region(db.Box(x, low, x + width, high))
                assert (span - db.Region(band)).is_empty(), (x, row)

    # Check no two outlines overlap
    merged = db.Region()
    for box in outlines:
        assert (merged & db.Region(box)).area() == 0, box
        merged.insert(box)


def test_missing_cell_stops_the_arrangement(tmp_path):
    print("placing from an empty folder")
    with pytest.raises(neighbours.NeighbourError, match="missing"):
        neighbours.arrangement(tmp_path)


def test_drc_without_a_report_fails(tmp_path):
    print("running the kit's deck on a file that is not there")
    with pytest.raises(neighbours.NeighbourError, match="no report"):
        neighbours.drc(tmp_path / "none.gds", tmp_path / "drc", 1, [])
