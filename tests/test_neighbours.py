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


def fake_deck(folder, message, code, boxes=()):
    """A stand-in for the kit's run_drc.py that writes an NW.c marker at each box (um),
    prints message and exits with code"""
    drc = folder / "tech" / "drc"
    drc.mkdir(parents=True)
    (drc / "run_drc.py").write_text(
        "import pathlib\n"
        "import sys\n"
        "import klayout.db as db\n"
        "import klayout.rdb as rdb\n"
        "run_dir = [word.split('=', 1)[1] for word in sys.argv if word.startswith('--run_dir=')][0]\n"
        "pathlib.Path(run_dir).mkdir(parents=True, exist_ok=True)\n"
        "report = rdb.ReportDatabase('')\n"
        "category = report.create_category('NW.c')\n"
        "cell = report.create_cell('neighbours')\n"
        f"for box in {list(boxes)!r}:\n"
        "    item = report.create_item(cell.rdb_id(), category.rdb_id())\n"
        "    item.add_value(db.DBox(*box))\n"
        "report.save(run_dir + '/top_full.lyrdb')\n"
        f"print({message!r})\n"
        f"sys.exit({code})\n")
    return folder / "tech"


def test_drc_without_its_maximal_rule_set_fails(tmp_path, monkeypatch):
    print("a deck that writes a report but never reaches its maximal rule set")
    monkeypatch.setattr(kit, "klayout_tech", lambda: fake_deck(tmp_path, "done", 0))
    with pytest.raises(neighbours.NeighbourError, match="maximal rule set"):
        neighbours.drc(tmp_path / "any.gds", tmp_path / "drc", 1, [])


def test_drc_that_stops_without_a_marker_fails(tmp_path, monkeypatch):
    print("a deck that exits 1 with an empty report")
    line = "Number of DRC errors for maximum rule set: 0"
    monkeypatch.setattr(kit, "klayout_tech", lambda: fake_deck(tmp_path, line, 1))
    with pytest.raises(neighbours.NeighbourError, match="exit 1 and no marker"):
        neighbours.drc(tmp_path / "any.gds", tmp_path / "drc", 1, [])


def test_markers_near_a_block_are_counted_apart_from_the_rest(tmp_path, monkeypatch):
    print("one marker inside the block's reach and one far from it")
    line = "Number of DRC errors for maximum rule set: 2"
    boxes = [(9.9, 1.0, 10.1, 2.0), (40.0, 1.0, 40.2, 2.0)]
    monkeypatch.setattr(kit, "klayout_tech", lambda: fake_deck(tmp_path, line, 1, boxes))
    counts, far = neighbours.drc(tmp_path / "any.gds", tmp_path / "drc", 1,
                                 [db.DBox(0, 0, 10, 10)])
    print(counts, far)
    assert counts == {"NW.c": 1} and far == 1
