"""Pin access tests"""

import os
from pathlib import Path
import re
import shutil
import subprocess
import sys

import pytest

from adtally import pinaccess
from adtally.pinaccess import PinAccessError

ROOT = Path(__file__).resolve().parent.parent
INVERTER = ROOT / "build" / "lef" / "adtally_inv_1.lef"
FLOP = ROOT / "build" / "lef" / "adtally_dfrtn_1.lef"
TOGGLE = ROOT / "build" / "lef" / "adtally_tbit_1.lef"
KEEPER = ROOT / "build" / "lef" / "adtally_buskeep_1.lef"
LATCH = ROOT / "build" / "lef" / "adtally_bnlatch_1.lef"


def run_module(folder, *arguments, path=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([sys.executable, "-m", "adtally.pinaccess", *arguments,
                           "--out", str(folder / "runs")],
                          cwd=folder, env=environment, capture_output=True, text=True)


def test_inverter_pins(tmp_path):
    print(f"pin access of {INVERTER} unflipped")
    table = pinaccess.run(INVERTER, "N", tmp_path)
    for pin, points in table.items():
        print(f"  {pin}: {len([point for point in points if point.on_grid])} of "
              f"{len(points)} on the grid")
    assert sorted(table) == ["A", "Y"]
    assert all(points for points in table.values())
    assert all(point.layer == "Metal1" and point.access == "U"
               for points in table.values() for point in points)

    # A spans x 0.09 to 0.835 and y 1.535 to 1.825 um, which holds the Metal2 tracks
    # x = 0.24 and 0.72 and one Metal1 track, y = 1.68, so two points are on the grid.
    grid = sorted((point.x, point.y) for point in table["A"] if point.on_grid)
    assert grid == [(0.24, 1.68), (0.72, 1.68)]

    # The grid is symmetric over the 3.36 um row, so the mirrored row finds the same points
    print("pin access of the inverter in a flipped row")
    flipped = pinaccess.run(INVERTER, "FS", tmp_path)
    for pin in table:
        assert ({(point.x, point.y) for point in flipped[pin] if point.on_grid}
                == {(point.x, point.y) for point in table[pin] if point.on_grid})


def on_grid_points(lef, orientation, folder):
    """On-grid access points of each pin, as OpenROAD lists them for one orientation"""
    print(f"pin access of {lef} in orientation {orientation}")
    table = pinaccess.run(lef, orientation, folder)
    grid = {pin: sorted((point.x, point.y) for point in points if point.on_grid)
            for pin, points in table.items()}
    for pin, points in grid.items():
        print(f"  {pin}: {points}")
    return grid


@pytest.mark.parametrize("orientation", ["N", "FS"])
def test_flop_pins_have_two_on_grid_points(tmp_path, orientation):
    grid = on_grid_points(FLOP, orientation, tmp_path)
    assert grid["D"] == [(1.2, 0.84), (1.68, 0.84)]
    assert grid["Q_N"] == [(9.36, 1.26), (9.36, 1.68), (9.36, 2.52)]
    assert all(len(points) >= 2 for points in grid.values())


@pytest.mark.parametrize("orientation", ["N", "FS"])
def test_toggle_bit_pins_have_two_on_grid_points(tmp_path, orientation):
    grid = on_grid_points(TOGGLE, orientation, tmp_path)
    assert sorted(grid) == ["CLK", "Q", "Q_N", "RESET_B"]
    assert grid["Q"] == [(7.92, 1.68), (7.92, 2.1)]
    assert grid["Q_N"] == [(9.36, 0.84), (9.36, 1.26), (9.36, 1.68), (9.36, 2.1), (9.36, 2.52)]
    assert all(len(points) >= 2 for points in grid.values())


@pytest.mark.parametrize("orientation", ["N", "FS"])
def test_keeper_pin_has_two_on_grid_points(tmp_path, orientation):
    grid = on_grid_points(KEEPER, orientation, tmp_path)
    assert sorted(grid) == ["Z"]
    assert len(grid["Z"]) >= 2


def test_latch_block_pins_have_two_on_grid_points(tmp_path):
    grid = on_grid_points(LATCH, "N", tmp_path)
    assert sorted(grid) == ["CLK", "D", "Q"]
    assert grid["D"][:2] == [(0.72, 4.62), (1.2, 4.62)]
    assert grid["CLK"][:2] == [(0.72, 5.46), (1.2, 5.46)]
    assert {(15.6, 6.72), (15.6, 7.14)} <= set(grid["Q"])


def test_missing_lef_fails(tmp_path):
    print("pin access of a LEF that does not exist")
    result = run_module(tmp_path, str(tmp_path / "adtally_none_1.lef"))
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "adtally_none_1.lef does not exist" in result.stderr


# A broken RECT stops the project's own reader, a layer the kit lacks stops OpenROAD
@pytest.mark.parametrize("pattern, replacement, message", [
    (r"RECT (\S+) (\S+) (\S+) (\S+) ;", r"RECT \1 \2 \3 banana ;", "cannot read 'RECT"),
    (r"LAYER Metal1 ;", "LAYER Metal9 ;", "openroad failed"),
])
def test_garbled_lef_fails(tmp_path, pattern, replacement, message):
    print(f"pin access of an inverter LEF with {pattern!r} made {replacement!r}")
    broken, count = re.subn(pattern, replacement, INVERTER.read_text(), count=1)
    assert count == 1
    lef = tmp_path / "adtally_inv_1.lef"
    lef.write_text(broken)
    result = run_module(tmp_path, str(lef), "--orient", "N")
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert "On grid" not in result.stdout


def test_missing_openroad_fails(tmp_path):
    print("pin access with a PATH that holds no openroad")
    empty = tmp_path / "bin"
    empty.mkdir()
    assert shutil.which("openroad", path=str(empty)) is None
    result = run_module(tmp_path, str(INVERTER), path=str(empty))
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "openroad is not on PATH" in result.stderr
    assert "On grid" not in result.stdout


@pytest.mark.parametrize("line", ["pinaccess: point A 240 Metal1",
                                  "pinaccess: point A 240 1680 Metal1 U maybe",
                                  "pinaccess: end some"])
def test_unparsed_line_fails(line):
    print(f"parsing {line!r}")
    cell = pinaccess.read_cell(INVERTER)
    with pytest.raises(PinAccessError, match="cannot parse line 1"):
        pinaccess.parse(line, cell, "N", "test")


def test_run_without_end_fails():
    print("parsing output that stops before its end line")
    cell = pinaccess.read_cell(INVERTER)
    text = ("pinaccess: cell adtally_inv_1 R0 3360 3360 1440 3360 1000\n"
            "pinaccess: pin A\npinaccess: pin Y\n")
    with pytest.raises(PinAccessError, match="stopped before"):
        pinaccess.parse(text, cell, "N", "test")
