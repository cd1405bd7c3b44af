"""Taps diagonal across a shared VDD edge"""

import klayout.db as db

from conftest import ROOT, patched_copy, run_adtally
from adtally import kit, neighbours
from adtally.template import Template

# The taps of the two rows touch at one corner on the VDD edge (x = 3.36 um)
ROWS = (
    ("tap", "inv", "tap", "inv", "inv", "tap", "tap"),
    ("tap", "tap", "inv", "tap", "inv", "inv", "tap"),
)


def copy_cells(layout, gds_folder, names):
    """Built cells copied into layout, in the order named"""
    return [neighbours.load_cell(layout, gds_folder, name) for name in names]


def place(gds_folder, out):
    height = Template().height
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("diagonal_taps")
    masters = {short: cell for short, cell in zip(
        ("inv", "tap"), copy_cells(layout, gds_folder, ["adtally_inv_1", "adtally_tap_1"]))}
    boundary = layout.layer(*kit.layer("prBoundary.boundary"))

    # Second row mirrored onto the first row's VDD rail
    for row, names in enumerate(ROWS):
        x = 0
        for short in names:
            master = masters[short]
            if row == 0:
                placement = db.Trans(0, False, x, 0)
            else:
                placement = db.Trans(db.Trans.M0, x, 2 * height)
            top.insert(db.CellInstArray(master.cell_index(), placement))
            x += master.bbox_per_layer(boundary).width()
    layout.write(str(out))


def drc(gds, run_dir, topcell="diagonal_taps"):
    print("running the kit's DRC deck on", gds.name)
    found, code = neighbours.markers(gds, run_dir, topcell=topcell)
    counts = {}
    for rule, _ in found:
        counts[rule] = counts.get(rule, 0) + 1
    print("  violations:", counts or "none")
    return code, counts


def build_copy(folder, patch=None):
    patched_copy(folder, patch)
    result = run_adtally(folder, "build")
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "build" / "gds"


def test_diagonal_taps_are_drc_clean(tmp_path):
    gds = tmp_path / "diagonal.gds"
    place(build_copy(tmp_path / "project"), gds)
    code, counts = drc(gds, tmp_path / "drc")
    assert counts == {}
    assert code == 0


def test_tap_without_band_breaks_the_diagonal(tmp_path):
    patch = ROOT / "tests" / "faults" / "tap_without_band.patch"
    print("planting", patch.name, "in a copy")
    gds = tmp_path / "diagonal.gds"
    place(build_copy(tmp_path / "project", patch), gds)
    code, counts = drc(gds, tmp_path / "drc")
    assert code != 0
    assert counts.get("pSD.a", 0) > 0 and counts.get("pSD.b", 0) > 0
