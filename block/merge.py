# Routed DEF and cell GDS into one GDS

import argparse
from pathlib import Path
import re
import sys

import klayout.db as db

from adtally import kit

# Take every macro from its GDS and never from its LEF abstract
FROM_GDS = 2


def fail(message):
    sys.exit(f"merge: {message}")


def masters(def_text):
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", def_text, re.S | re.M)
    if section is None:
        fail("the DEF has no COMPONENTS section")
    return sorted(set(re.findall(r"^\s*-\s+\S+\s+(\S+)", section[1], re.M)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="merge.py")
    parser.add_argument("--def", dest="def_file", default="build/block/adtally_block.def")
    parser.add_argument("--lef", default="build/lef", help="folder of the cell LEFs")
    parser.add_argument("--gds", default="build/gds", help="folder of the cell GDS")
    parser.add_argument("--out", default="build/block/adtally_block.gds")
    parser.add_argument("--top", default="adtally_block")
    arguments = parser.parse_args(argv)

    # Find the views of every master the DEF places
    def_path = Path(arguments.def_file)
    if not def_path.is_file():
        fail(f"{def_path} does not exist; run the block flow first")
    try:
        tech_lef, layer_map = kit.tech_lef(), kit.klayout_tech() / "sg13g2.map"
    except kit.KitError as error:
        fail(str(error))
    for path in (tech_lef, layer_map):
        if not path.is_file():
            fail(f"{path} does not exist")
    cells = masters(def_path.read_text())
    gds_files, lef_files = [], []
    for cell in cells:
        gds = Path(arguments.gds) / f"{cell}.gds"
        lef = Path(arguments.lef) / f"{cell}.lef"
        for path in (gds, lef):
            if not path.is_file():
                fail(f"{cell} has no {path}")
        gds_files.append(str(gds.resolve()))
        lef_files.append(str(lef.resolve()))

    # Read the DEF with each macro taken from its GDS
    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(layer_map)
    site = (Path(arguments.lef) / "adtally_site.lef").resolve()
    config.lef_files = [str(tech_lef), str(site), *lef_files]
    config.read_lef_with_def = False
    config.macro_resolution_mode = FROM_GDS
    config.macro_layout_files = gds_files
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(def_path), options)

    # Check that each placed master holds its drawn cell
    tops = [cell for cell in layout.top_cells()]
    if len(tops) != 1:
        fail(f"the merged layout has {len(tops)} top cells, not one")
    top = tops[0]
    for cell in cells:
        found = layout.cell(cell)
        if found is None or found.is_empty():
            fail(f"{cell} came out empty; its GDS was not merged")
    top.name = arguments.top

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    part = out.with_name(f"{out.stem}.part{out.suffix}")
    layout.write(str(part))
    part.replace(out)
    print(f"merge: {len(cells)} cells ({', '.join(cells)}) into {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
