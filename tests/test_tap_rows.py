"""Taps diagonal across a shared VDD edge"""

import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb

from conftest import ROOT, copy_project, run_adtally
from adtally import kit
from adtally.template import Template

# The taps of the two rows touch at one corner on the VDD edge (x = 3.36 um)
ROWS = (
    ("tap", "inv", "tap", "inv", "inv", "tap", "tap"),
    ("tap", "tap", "inv", "tap", "inv", "inv", "tap"),
)


def copy_cells(layout, gds_folder, names):
    """Built cells copied into layout, in the order named"""
    cells = []
    for name in names:
        source = db.Layout()
        source.read(str(gds_folder / f"{name}.gds"))
        cells.append(layout.create_cell(name))
        cells[-1].copy_tree(source.cell(name))
    return cells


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
    runner = kit.klayout_tech() / "drc" / "run_drc.py"
    command = [sys.executable, str(runner), f"--path={gds}", f"--topcell={topcell}",
               "--no_density", f"--run_dir={run_dir}"]
    print("running the kit's DRC deck on", gds.name)
    result = subprocess.run(command, capture_output=True, text=True)
    reports = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    assert reports, f"the kit's DRC wrote no report:\n{result.stdout[-2000:]}{result.stderr[-2000:]}"
    assert "Number of DRC errors for maximum rule set" in result.stdout + result.stderr, \
        "the kit's DRC did not finish its maximal rule set"
    counts = {}
    for report in reports:
        database = rdb.ReportDatabase("")
        database.load(str(report))
        for item in database.each_item():
            rule = database.category_by_id(item.category_id()).name()
            counts[rule] = counts.get(rule, 0) + 1
    print("  violations:", counts or "none")
    return result.returncode, counts


def build_copy(folder, patch=None):
    copy_project(folder, ROOT / "cells" / "paths.toml")
    if patch:
        applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder,
                                 capture_output=True, text=True)
        assert applied.returncode == 0, applied.stdout + applied.stderr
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
