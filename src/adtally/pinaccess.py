"""Router's view of the pins of one cell"""

import argparse
import json
import math
from pathlib import Path
import shutil
import subprocess
import sys
from typing import NamedTuple

from adtally import kit
from adtally.kit import KitError
from adtally.lef import LefError, read as read_lef
from adtally.template import (METAL1_PITCH, METAL2_OFFSET, METAL2_PITCH, SITE_NAME, Template,
                              um)

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "block" / "pin_access.py"
SITE_LEF = ROOT / "lef" / "adtally_site.lef"
LAYERS = "Metal1-Metal2"
PREFIX = "pinaccess: "

# Place the cell at a corner that lies on both track grids
MARGIN = math.lcm(METAL1_PITCH, METAL2_PITCH)

ORIENTATIONS = {"N": "R0", "FS": "MX", "FN": "MY", "S": "R180"}
NAMES = {"N": "unflipped", "FS": "flipped row (mirrored about x)",
         "FN": "mirrored about y", "S": "rotated 180"}


class PinAccessError(RuntimeError):
    pass


class AccessPoint(NamedTuple):
    x: float
    y: float
    layer: str
    on_grid: bool
    access: str
    preferred: bool


class Cell(NamedTuple):
    name: str
    width: int
    height: int
    signals: list


def on_grid(x, y):
    return x % METAL2_PITCH == METAL2_OFFSET % METAL2_PITCH and y % METAL1_PITCH == 0


def microns(nm):
    return round(nm / 1000, 3)


def read_cell(lef):
    lef = Path(lef)
    if not lef.is_file():
        raise PinAccessError(f"{lef} does not exist")
    try:
        macro = read_lef(lef.read_text())
    except LefError as error:
        raise PinAccessError(f"{lef}: {error}") from None
    if not macro.signals:
        raise PinAccessError(f"{lef}: {macro.name} has no signal pin")
    return Cell(macro.name, macro.width, macro.height, macro.signals)


def write_def(cell, orientation, path):
    die_width = 2 * MARGIN + math.ceil(cell.width / MARGIN) * MARGIN
    die_height = 2 * MARGIN + math.ceil(cell.height / MARGIN) * MARGIN
    sites = die_width // METAL2_PITCH
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        "DESIGN pin_access ;",
        "UNITS DISTANCE MICRONS 1000 ;",
        f"DIEAREA ( 0 0 ) ( {die_width} {die_height} ) ;",
        f"ROW row_0 {SITE_NAME} 0 {MARGIN} {orientation} DO {sites} BY 1 "
        f"STEP {METAL2_PITCH} 0 ;",
        "COMPONENTS 1 ;",
        f"  - cell {cell.name} + PLACED ( {MARGIN} {MARGIN} ) {orientation} ;",
        "END COMPONENTS",
        f"NETS {len(cell.signals)} ;",
        *(f"  - {pin} ( cell {pin} ) ;" for pin in cell.signals),
        "END NETS",
        "END DESIGN",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def check_tracks(tracks, cell, x, y, where):
    # Each template grid must exist, match in the cell frame and cover the cell
    wanted = (("Metal2", "x", x, METAL2_PITCH, METAL2_OFFSET, cell.width),
              ("Metal1", "y", y, METAL1_PITCH, 0, cell.height))
    for layer, axis, corner, pitch, offset, length in wanted:
        found = [(origin, step, count) for name, direction, origin, step, count in tracks
                 if name == layer and direction == axis]
        if not found:
            raise PinAccessError(f"{where}: OpenROAD made no {layer} tracks along {axis}")
        for origin, step, count in found:
            last = origin + (count - 1) * step
            if (step != pitch or (origin - corner - offset) % pitch
                    or origin > corner + offset or last < corner + length - pitch + offset):
                raise PinAccessError(
                    f"{where}: {layer} tracks along {axis} start at {origin} nm with a "
                    f"{step} nm step, which is not the template's grid over the cell")


def parse(text, cell, orientation, where):
    tracks = []
    placed = None
    pins = []
    points = []
    end = None

    # Read every tagged line strictly
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(PREFIX):
            continue
        fields = line[len(PREFIX):].split()
        kind = fields[0] if fields else ""
        try:
            if kind == "tracks" and len(fields) == 6:
                tracks.append((fields[1], fields[2], *(int(value) for value in fields[3:])))
            elif kind == "cell" and len(fields) == 8 and placed is None:
                placed = (fields[1], fields[2], *(int(value) for value in fields[3:]))
            elif kind == "pin" and len(fields) == 2:
                pins.append(fields[1])
            elif kind == "point" and len(fields) == 7 and fields[6] in ("yes", "no"):
                points.append((fields[1], int(fields[2]), int(fields[3]), fields[4],
                               fields[5], fields[6] == "yes"))
            elif kind == "end" and len(fields) == 2 and end is None:
                end = int(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise PinAccessError(f"{where}: cannot parse line {number}: {line}") from None

    # Check that the run is whole
    if placed is None or end is None:
        raise PinAccessError(f"{where}: OpenROAD stopped before it reported the access points")
    if end != len(points):
        raise PinAccessError(f"{where}: OpenROAD reported {end} access points but printed "
                             f"{len(points)}")
    name, orient, x, y, width, height, units = placed
    if units != 1000:
        raise PinAccessError(f"{where}: database has {units} units per um, not 1000")
    if (name, orient, width, height) != (cell.name, ORIENTATIONS[orientation],
                                         cell.width, cell.height):
        raise PinAccessError(f"{where}: OpenROAD placed {name} {orient} {width} x {height}, "
                             f"not {cell.name} {ORIENTATIONS[orientation]} "
                             f"{cell.width} x {cell.height}")
    if sorted(pins) != sorted(cell.signals):
        raise PinAccessError(f"{where}: OpenROAD saw signal pins {' '.join(pins)}, the LEF "
                             f"lists {' '.join(cell.signals)}")
    check_tracks(tracks, cell, x, y, where)

    # Group the points by pin
    table = {pin: [] for pin in cell.signals}
    for pin, point_x, point_y, layer, access, preferred in points:
        if pin not in table:
            raise PinAccessError(f"{where}: access point on {pin}, which is not a signal pin")
        table[pin].append(AccessPoint(microns(point_x), microns(point_y), layer,
                                      on_grid(point_x, point_y), access, preferred))
    for pin in table:
        table[pin].sort(key=lambda point: (point.x, point.y, point.layer))
    return table


def openroad():
    program = shutil.which("openroad")
    if program is None:
        raise PinAccessError("openroad is not on PATH")
    return program


def tracks(metal3=False):
    lines = Template().make_tracks().splitlines()
    if metal3:
        # Give Metal3 the Metal1 rows, as the kit's technology LEF does. Pin access takes
        # the y of a point on a Metal2 pin from the Metal3 tracks.
        lines.append(f"make_tracks Metal3 -x_offset {um(METAL2_OFFSET)} "
                     f"-x_pitch {um(METAL2_PITCH)} -y_offset 0 "
                     f"-y_pitch {um(METAL1_PITCH)}")
    return lines


def run(lef, orientation="N", out=Path("build/pin_access"), site=SITE_LEF, metal3=False,
        min_access_points=None):
    if orientation not in ORIENTATIONS:
        raise PinAccessError(f"orientation must be one of {', '.join(ORIENTATIONS)}, "
                             f"got {orientation}")
    if min_access_points is not None and min_access_points < 1:
        raise PinAccessError(f"min_access_points must be at least 1, got {min_access_points}")
    program = openroad()
    lef = Path(lef).resolve()
    site = Path(site).resolve()
    if not site.is_file():
        raise PinAccessError(f"site LEF {site} does not exist")
    if not SCRIPT.is_file():
        raise PinAccessError(f"{SCRIPT} is missing")
    cell = read_cell(lef)

    # Write the run folder
    folder = Path(out) / cell.name
    folder.mkdir(parents=True, exist_ok=True)
    stem = "_".join([orientation, *(["metal3"] if metal3 else []),
                     *([f"min{min_access_points}"] if min_access_points else [])])
    write_def(cell, orientation, folder / f"{stem}.def")
    settings = {
        "tech_lef": str(kit.tech_lef()),
        "lefs": [str(site), str(lef)],
        "def": f"{stem}.def",
        "cell": cell.name,
        "tracks": tracks(metal3),
        "layers": LAYERS,
        "min_access_points": min_access_points,
    }
    (folder / f"{stem}.json").write_text(json.dumps(settings, indent=2) + "\n")

    # Run OpenROAD on one thread
    result = subprocess.run(
        [program, "-exit", "-no_init", "-threads", "1", "-python", str(SCRIPT),
         f"{stem}.json"],
        cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = folder / f"{stem}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-8:])
        raise PinAccessError(f"openroad failed with exit code {result.returncode} on "
                             f"{cell.name} {orientation}; see {log}\n{tail}")
    return parse(result.stdout, cell, orientation, log)


def coordinates(points):
    groups = {}
    for point in points:
        groups.setdefault(point.layer, []).append(f"({point.x:g}, {point.y:g})")
    return "; ".join(f"{layer} {' '.join(spots)}" for layer, spots in groups.items()) or "none"


def print_table(cell, orientation, table, details, metal3=False, min_access_points=None):
    grids = "Metal1, Metal2 and Metal3" if metal3 else "Metal1 and Metal2"
    least = (f", at least {min_access_points} points a pin" if min_access_points
             else "")
    print(f"\n{cell.name}, {NAMES[orientation]} ({orientation}), "
          f"{microns(cell.width):g} x {microns(cell.height):g} um, {grids} tracks{least}")
    print(f"{'Pin':10s} {'On grid':>7s} {'Off grid':>8s}  Points on the grid (x, y um)")
    for pin, points in table.items():
        grid = [point for point in points if point.on_grid]
        print(f"{pin:10s} {len(grid):7d} {len(points) - len(grid):8d}  {coordinates(grid)}")
    if not details:
        return
    print(f"\n{'Pin':10s} {'x um':>7s} {'y um':>7s} {'Layer':7s} {'Grid':4s} "
          f"{'Access':6s} Preferred")
    for pin, points in table.items():
        for point in points:
            print(f"{pin:10s} {point.x:7.3f} {point.y:7.3f} {point.layer:7s} "
                  f"{'on' if point.on_grid else 'off':4s} {point.access:6s} "
                  f"{'yes' if point.preferred else ''}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m adtally.pinaccess",
        description="Place each cell alone in OpenROAD, run pin access and list the "
                    "access points of its signal pins in the cell frame.")
    parser.add_argument("lefs", nargs="+", metavar="LEF")
    parser.add_argument("--orient", nargs="+", default=["N", "FS"], choices=ORIENTATIONS)
    parser.add_argument("--out", default="build/pin_access")
    parser.add_argument("--site", default=str(SITE_LEF))
    parser.add_argument("--points", action="store_true", help="list every access point")
    parser.add_argument("--metal3", action="store_true",
                        help="add Metal3 tracks on the Metal1 rows")
    parser.add_argument("--min-access-points", type=int, metavar="COUNT",
                        help="pass -min_access_points COUNT to pin_access")
    arguments = parser.parse_args(argv)
    try:
        for lef in arguments.lefs:
            cell = read_cell(lef)
            for orientation in arguments.orient:
                print(f"adtally pinaccess: {cell.name} {orientation} into "
                      f"{Path(arguments.out) / cell.name}", flush=True)
                table = run(lef, orientation, Path(arguments.out), arguments.site,
                            arguments.metal3, arguments.min_access_points)
                print_table(cell, orientation, table, arguments.points, arguments.metal3,
                            arguments.min_access_points)
    except (PinAccessError, KitError, OSError) as error:
        print(f"adtally pinaccess: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
