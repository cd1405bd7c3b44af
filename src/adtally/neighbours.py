"""Row cells against the edges of a block"""

import argparse
from pathlib import Path
import subprocess
import sys

import klayout.db as db
import klayout.rdb as rdb

from adtally import kit
from adtally.template import Template

BLOCK = "adtally_bnlatch_1"
TAP = "adtally_tap_1"
FILL = "adtally_fill_1"

# Cells that touch the block's left and right edges, one per row beside it
BESIDE = (("adtally_inv_1", "adtally_dfrtn_1"), ("adtally_tbit_1", "adtally_inv_1"),
          ("adtally_buskeep_1", "adtally_tap_1"))
SPACING = 20000

# The block's sides carry the NWell bands of rows that start upright at its bottom edge, so
# it stands upright among such rows and flipped about x among the others
PLACEMENTS = ((0, False), (1, True))

# Markers farther than this from a block's outline, in um, belong to the rows' own ends
REACH = 3.0


class NeighbourError(RuntimeError):
    pass


def load_cell(layout, gds_folder, name):
    """A built cell copied into layout"""
    path = Path(gds_folder) / f"{name}.gds"
    if not path.is_file():
        raise NeighbourError(f"{path} is missing; run 'adtally build' first")
    source = db.Layout()
    source.read(str(path))
    cell = source.cell(name)
    if cell is None:
        raise NeighbourError(f"{path} has no cell {name}")
    target = layout.create_cell(name)
    target.copy_tree(cell)
    return target


def _width(cell):
    box = cell.dbbox_per_layer(cell.layout().find_layer(*kit.layer("prBoundary.boundary")))
    return round(box.width() * 1000)


def _row(top, cells, names, x, y, flipped, height):
    """Cells side by side from x, each row flipped about its middle when asked"""
    for name in names:
        cell = cells[name]
        if flipped:
            transform = db.Trans(db.Trans.M0, x, y + height)
        else:
            transform = db.Trans(x, y)
        top.insert(db.CellInstArray(cell.cell_index(), transform))
        x += _width(cell)
    return x


def _filled(cells, start, end, first, last):
    """Names for a row from start to end: first, fills and a tap every 15 um, last"""
    names = [first]
    x = start + _width(cells[first])
    stop = end - _width(cells[last])
    since_tap = 0
    while x < stop:
        name = TAP if since_tap >= 15000 and x + _width(cells[TAP]) <= stop else FILL
        since_tap = 0 if name == TAP else since_tap + _width(cells[name])
        names.append(name)
        x += _width(cells[name])
    if x != stop:
        raise NeighbourError(f"row from {start} to {end} nm does not fill in whole sites")
    return names + [last]


def arrangement(gds_folder, template=None):
    """The block in both row parities, with row cells on every side"""
    template = template or Template()
    layout = db.Layout()
    layout.dbu = 0.001
    names = {BLOCK, TAP, FILL} | {name for pair in BESIDE for name in pair}
    cells = {name: load_cell(layout, gds_folder, name) for name in sorted(names)}
    top = layout.create_cell("neighbours")
    height = template.height
    block = cells[BLOCK]
    width = _width(block)
    rows = round(block.dbbox().height() * 1000) // height
    if block.dbbox().height() * 1000 > (rows + 1) * height:
        raise NeighbourError(f"{BLOCK} is taller than its rows")
    margin = 40 * template.site_width
    placed = []
    for index, (parity, flip) in enumerate(PLACEMENTS):
        left = index * (width + 2 * margin + SPACING)
        x = left + margin

        # Block at its origin, or mirrored about its middle row
        if flip:
            transform = db.Trans(db.Trans.M0, x, rows * height)
        else:
            transform = db.Trans(x, 0)
        top.insert(db.CellInstArray(block.cell_index(), transform))
        placed.append((parity, flip, x))

        # Rows beside the block, one below and one above
        for row in range(-1, rows + 1):
            y = row * height
            flipped = (row + parity) % 2 == 1
            if 0 <= row < rows:
                inner_left, inner_right = BESIDE[row % len(BESIDE)]
                _row(top, cells, _filled(cells, left, x, TAP, inner_left), left, y, flipped,
                     height)
                _row(top, cells, _filled(cells, x + width, x + width + margin, inner_right,
                                         TAP), x + width, y, flipped, height)
            else:
                _row(top, cells, _filled(cells, left, x + width + margin, TAP, TAP), left, y,
                     flipped, height)
    return layout, top, placed


def markers(gds, run_dir, workers=1, topcell="neighbours"):
    """Each marker of the kit's deck as its rule and box in um, without the chip-level
    density rules, and the deck's exit code"""
    script = kit.klayout_tech() / "drc" / "run_drc.py"
    command = [sys.executable, str(script), f"--path={gds}", f"--topcell={topcell}",
               "--no_density", f"--run_dir={run_dir}", f"--mp={workers}"]
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    databases = sorted(Path(run_dir).glob("*_full.lyrdb"))
    if not databases:
        raise NeighbourError(f"the kit's DRC wrote no report (exit {result.returncode}): "
                             f"{output[-400:]}")
    if "Number of DRC errors for maximum rule set" not in output:
        raise NeighbourError("the kit's DRC did not finish its maximal rule set")
    report = rdb.ReportDatabase("")
    report.load(str(databases[0]))
    found = []
    for category in report.each_category():
        for item in report.each_item_per_category(category.rdb_id()):
            where = db.DBox()
            for value in item.each_value():
                if value.is_edge_pair():
                    where += value.edge_pair().bbox()
                elif value.is_polygon():
                    where += value.polygon().bbox()
                elif value.is_box():
                    where += value.box()
                elif value.is_edge():
                    where += value.edge().bbox()
                else:
                    raise NeighbourError(f"cannot place a {category.name()} marker")
            found.append((category.name(), where))
    return found, result.returncode


def drc(gds, run_dir, workers, near):
    """Violations by rule within the given boxes (um), and the count of those outside"""
    found, code = markers(gds, run_dir, workers)
    if code and not found:
        raise NeighbourError(f"the kit's DRC stopped with exit {code} and no marker")
    counts, far = {}, 0
    for rule, where in found:
        if any(where.overlaps(zone) or where.inside(zone) for zone in near):
            counts[rule] = counts.get(rule, 0) + 1
        else:
            far += 1
    return counts, far


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adtally.neighbours")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/neighbours")
    parser.add_argument("--workers", type=int, default=4)
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        layout, top, placed = arrangement(arguments.gds)
        block = layout.cell(BLOCK)
        width, height = (round(1000 * value) for value in
                         (block.dbbox().width(), block.dbbox().height()))
        gds = out / "neighbours.gds"
        layout.write(str(gds))
        for parity, flip, x in placed:
            print(f"neighbours: {BLOCK} at x = {x / 1000:g} um, "
                  f"{'flipped' if flip else 'upright'}, rows of parity {parity}")
        near = [db.DBox(x / 1000, 0, (x + width) / 1000, height / 1000).enlarged(REACH, REACH)
                for _, _, x in placed]
        counts, far = drc(gds, out / "drc", arguments.workers, near)
    except (NeighbourError, kit.KitError) as error:
        print(f"neighbours: {error}", file=sys.stderr)
        return 1
    for rule, count in sorted(counts.items()):
        print(f"neighbours: {rule}: {count}")
    print(f"neighbours: {sum(counts.values())} violations within {REACH:g} um of a block, "
          f"{far} farther away at the rows' own ends")
    return 1 if counts else 0


if __name__ == "__main__":
    raise SystemExit(main())
