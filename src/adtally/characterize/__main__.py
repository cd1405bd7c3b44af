"""adtally characteriser command line"""

import argparse
import json
import os
import re
from pathlib import Path
import sys
import time

from adtally import ngspice
from adtally.characterize import cells, flop, liberty
from adtally.characterize.bisect import BisectError
from adtally.characterize.cells import CharacteriseError, Context
from adtally.characterize.decks import DeckError
from adtally.characterize.pool import Pool, Tally
from adtally.lef import LefError, read as read_lef

ROOT = Path(__file__).resolve().parents[3]
BUILDERS = {
    "adtally_inv_1": cells.inverter,
    "adtally_dfrtn_1": flop.dfrtn,
    "adtally_tbit_1": flop.tbit,
}
PHYSICAL = {"adtally_tap_1": "tap", "adtally_fill_1": "fill"}
CLOCKED = {"adtally_dfrtn_1", "adtally_tbit_1"}
CONSTRAINED = CLOCKED

# kit cells, only at the points that the datasheets print
KIT = {"sg13g2_inv_1": cells.inverter, "sg13g2_dfrbp_1": flop.dfrtn}
KIT_SLEWS = [0.0186, 0.0966]
KIT_LOADS = [0.001, 0.0234]
KIT_LIBERTY = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def library_name(corner):
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    return f"adtally_{corner.name}_{volts}V_{corner.temp:g}C"


def area(cell):
    try:
        macro = read_lef((ROOT / "build" / "lef" / f"{cell}.lef").read_text())
    except (OSError, LefError) as error:
        raise CharacteriseError(f"{cell}: no area from its built LEF: {error}") from None
    return round(macro.width * macro.height / 1e6, 4)


def kit_area(cell):
    path = Path(os.path.expandvars(KIT_LIBERTY))
    try:
        found = re.search(rf"cell \({cell}\) {{\s*area : ([0-9.]+);", path.read_text())
    except OSError as error:
        raise CharacteriseError(f"{cell}: cannot read the kit's Liberty: {error}") from None
    if found is None:
        raise CharacteriseError(f"{cell}: no area in {path}")
    return float(found[1])


def clock_limit(path, cell):
    """CLK max_transition from the clock-slew sweep"""
    try:
        record = json.loads(Path(path).read_text())
        return float(record["shortest"]["max_transition_ns"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CharacteriseError(f"{cell}: no clock-slew limit in {path}: {error}") from None


def start_library(pattern, title):
    """The parsed committed Liberty of one corner, or None where there is none"""
    if pattern == "none":
        return None
    path = Path(pattern.format(library=title))
    if not path.is_file():
        print(f"characterise: no {path}, so every constraint search starts from its ends",
              flush=True)
        return None
    try:
        return liberty.parse(path.read_text())
    except (OSError, liberty.LibertyError) as error:
        raise CharacteriseError(f"cannot read the committed {path}: {error}") from None


def committed_start(library, cell):
    """The committed constraint bounds of a cell, or None where the library lacks the cell"""
    if not library.all("cell") or cell not in {group.name for group in library.all("cell")}:
        print(f"characterise: {cell} has no committed tables to start from", flush=True)
        return None
    try:
        return flop.committed_bounds(library, cell)
    except liberty.LibertyError as error:
        raise CharacteriseError(f"{cell}: cannot read its committed tables: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adtally.characterize")
    parser.add_argument("cells", nargs="*", help="cells to characterise (default: all built)")
    parser.add_argument("--corner", action="append", help="corner name (default: every one)")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--clock-slew", default="build/clock_slew/{cell}.json",
                        help="JSON with the clock-slew sweep of each clocked cell")
    parser.add_argument("--kit", action="store_true",
                        help="the kit's cells at the datasheet points, as kit_CORNER.lib")
    parser.add_argument("--start", default="lib/{library}.lib",
                        help="committed Liberty whose constraint bounds the searches start "
                             "from; 'none' starts every search from its ends")
    arguments = parser.parse_args(argv)
    builders = KIT if arguments.kit else BUILDERS

    corners = ngspice.corners()
    names = arguments.corner or list(corners)
    wanted = arguments.cells or list(builders) + ([] if arguments.kit else list(PHYSICAL))
    out = Path(arguments.out)
    pool = Pool(out / "runs", arguments.workers)
    summary = []
    earlier = {}        # constraint bounds of the first corner, where later corners start
    try:
        for name in names:
            if name not in corners:
                raise CharacteriseError(f"no corner {name} in the limits")
            corner = corners[name]
            title = library_name(corner)
            if arguments.kit:
                title = title.replace("adtally_", "kit_", 1)
            library = liberty.Library(title, corner.process, corner.vdd,
                                      corner.temp, [],
                                      comment=f"Generated by python -m adtally.characterize from "
                                              f"the netlists of signoff extract at {name}; "
                                              "do not edit")
            committed = None if arguments.kit else start_library(arguments.start, title)
            for cell in wanted:
                if cell in PHYSICAL:
                    library.cells.append(liberty.Cell(cell, area(cell), physical=True,
                                                      footprint=PHYSICAL[cell]))
                    continue
                if cell not in builders:
                    raise CharacteriseError(f"{cell}: the characteriser has no points for it")
                netlist_path = Path(arguments.extracted) / f"{cell}.spice"
                try:
                    netlist = netlist_path.read_text()
                except OSError as error:
                    raise CharacteriseError(f"{cell}: no extracted netlist: {error}") from None
                if arguments.kit:
                    context = Context(cell, netlist, corner, kit_area(cell), KIT_SLEWS[-1],
                                      list(KIT_SLEWS), list(KIT_LOADS), constraints=False)
                else:
                    context = Context(cell, netlist, corner, area(cell))
                if cell in CLOCKED:
                    context.clock_slew = clock_limit(arguments.clock_slew.format(cell=cell), cell)
                if cell in earlier:
                    context.guesses, context.guess_process = earlier[cell]
                if committed is not None and cell in CONSTRAINED:
                    context.start = committed_start(committed, cell)
                tally = Tally()
                start = time.monotonic()
                print(f"characterise {cell} at {name}", flush=True)
                library.cells.append(builders[cell](context, pool.run, tally))
                if context.bounds and cell not in earlier:
                    earlier[cell] = (context.bounds, corner.process)
                summary.append((cell, name, tally.decks, tally.runs, tally.cpu,
                                time.monotonic() - start))
                print(f"  {cell} {name}: {tally.decks} decks, {tally.runs} runs, "
                      f"{tally.cpu:.1f} s CPU, {summary[-1][-1]:.1f} s wall", flush=True)
            out.mkdir(parents=True, exist_ok=True)
            path = out / f"{library.name}.lib"
            path.write_text(liberty.write(library))
            print(f"wrote {path}", flush=True)
    except (BisectError, CharacteriseError, DeckError, ngspice.SpiceError,
            liberty.LibertyError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    finally:
        pool.close()

    # cost
    print(f"{'cell':20s} {'corner':6s} {'decks':>5s} {'runs':>5s} {'CPU s':>7s}")
    for cell, name, decks, runs, cpu, _ in summary:
        print(f"{cell:20s} {name:6s} {decks:5d} {runs:5d} {cpu:7.1f}")
    print(f"characterisation CPU: {sum(s[4] for s in summary):.1f} s in ngspice")
    return 0


if __name__ == "__main__":
    sys.exit(main())
