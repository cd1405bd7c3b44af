"""Routed block placement"""

import argparse
from dataclasses import dataclass
from pathlib import Path
import re
import sys

from adtally.lef import LefError, read as read_lef
from adtally.template import (DEFAULT_PITCH_UM, DEFAULT_ROWS, METAL1_PITCH, METAL2_OFFSET,
                              METAL2_PITCH, Template, TemplateError, um)

TAP = "adtally_tap_1"
FILL = "adtally_fill_1"
TAP_SITES = 2
# Keep every block edge 3.36 um from the core, a multiple of both track pitches, so the
# core origin sits on the Metal1 and Metal2 grids and each block pin has room to be reached.
MARGIN = 3360
PIN_LENGTH = 720
PIN_WIDTH = 200

# Tile pattern: one counter bit per row, tap | bit | tap, bit 0 at the bottom
SLICE = [[f"bit{k}"] for k in range(8)]
# Every other row cell, in rows of their own above the slice
OTHERS = [["inverter", "flop", "keeper"]]
# Block pins at the top edge, in this order from the left
TOP_PINS = [f"Q[{k}]" for k in range(8)]

# Rows and top pins of each design the scripts place
PATTERNS = {
    "adtally_block": (SLICE, OTHERS, TOP_PINS),
    "adtally_slice": (SLICE, [], [f"Q{k}" for k in range(8)]),
}

KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign"}


class BlockError(ValueError):
    pass


@dataclass
class Netlist:
    module: str
    instances: dict
    ports: list


@dataclass
class Plan:
    sites: int
    rows: int
    cells: list
    taps: list
    pins: list

    @property
    def core(self):
        return (MARGIN, MARGIN, MARGIN + self.sites * METAL2_PITCH,
                MARGIN + self.rows * Template().height)

    @property
    def die(self):
        _, _, right, top = self.core
        return (0, 0, right + MARGIN, top + MARGIN)


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"netlist {path} does not exist")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    modules = re.findall(r"\bmodule\s+(\w+)", text)
    header = re.search(r"\bmodule\s+\w+\s*\((.*?)\)\s*;", text, flags=re.S)
    if len(modules) != 1 or header is None or not re.search(r"\bendmodule\b", text):
        raise BlockError(f"{path}: expected exactly one module with a port list and its "
                         f"endmodule, found {len(modules)} modules")

    # Collect the ports, scalar and bus
    ports = []
    direction = bus = None
    for item in header[1].split(","):
        found = re.fullmatch(r"\s*(?:(input|output|inout)\s*(\[\s*\d+\s*:\s*\d+\s*\])?)?"
                             r"\s*(\w+)\s*", item)
        if found is None or (found[1] is None and direction is None):
            raise BlockError(f"{path}: cannot read the port {item.strip()!r}")
        if found[1]:
            direction, bus = found[1], found[2]
        if bus:
            high, low = (int(value) for value in re.findall(r"\d+", bus))
            step = 1 if high >= low else -1
            ports += [f"{found[3]}[{k}]" for k in range(low, high + step, step)]
        else:
            ports.append(found[3])

    # Collect the cell instances
    instances = {}
    for master, name in re.findall(r"(?m)^\s*(\w+)\s+(\w+)\s*\(", text):
        if master in KEYWORDS:
            continue
        if name in instances:
            raise BlockError(f"{path}: instance {name} appears twice")
        instances[name] = master
    if not instances:
        raise BlockError(f"{path}: no cell instance found")
    return Netlist(modules[0], instances, ports)


def cell_sites(master, lef_folder):
    path = Path(lef_folder) / f"{master}.lef"
    if not path.is_file():
        raise BlockError(f"{master} has no LEF {path}; build the cells first (make cells)")
    try:
        macro = read_lef(path.read_text())
    except LefError as error:
        raise BlockError(f"{path}: {error}") from None
    if macro.name != master:
        raise BlockError(f"{path} holds {macro.name}, not {master}")
    if macro.width % METAL2_PITCH:
        raise BlockError(f"{master} is {um(macro.width)} um wide, not a whole number of sites")
    return macro.width // METAL2_PITCH


def check_pattern(slice_rows, others, netlist, template):
    if len(slice_rows) > template.rows:
        raise BlockError(
            f"the slice needs {len(slice_rows)} rows, but a {template.pitch_um:g} um pitch "
            f"holds only {template.rows} rows of {um(template.height)} um")
    named = [name for row in [*slice_rows, *others] for name in row]
    missing = [name for name in named if name not in netlist.instances]
    if missing:
        raise BlockError(f"the tile pattern places {', '.join(missing)}, which the netlist "
                         f"{netlist.module} does not have")
    repeated = sorted({name for name in named if named.count(name) > 1})
    if repeated:
        raise BlockError(f"the tile pattern places {', '.join(repeated)} more than once")
    unplaced = sorted(set(netlist.instances) - set(named))
    if unplaced:
        raise BlockError(f"the netlist {netlist.module} has {', '.join(unplaced)}, which the "
                         "tile pattern does not place")


def plan(netlist, lef_folder, template=None, slice_rows=SLICE, others=OTHERS,
         top_pins=TOP_PINS):
    template = template or Template()
    check_pattern(slice_rows, others, netlist, template)
    if template.height != Template().height:
        raise BlockError(f"the built cells are {um(Template().height)} um high, the template "
                         f"asks for {um(template.height)} um")
    widths = {master: cell_sites(master, lef_folder)
              for master in sorted({*netlist.instances.values(), TAP, FILL})}
    if widths[TAP] != TAP_SITES:
        raise BlockError(f"{TAP} is {widths[TAP]} sites wide, the placement expects {TAP_SITES}")

    # Pack each row from the left between its two taps
    rows = [*slice_rows, *others]
    used = [sum(widths[netlist.instances[name]] for name in row) for row in rows]
    sites = max(used) + 2 * TAP_SITES
    span = (sites - TAP_SITES) * METAL2_PITCH
    if span > template.tap_spacing:
        raise BlockError(f"the widest row puts its taps {um(span)} um apart, more than "
                         f"{um(template.tap_spacing)} um")
    cells, taps = [], []
    for index, row in enumerate(rows):
        taps += [(f"tap_{index}_left", index, 0),
                 (f"tap_{index}_right", index, sites - TAP_SITES)]
        site = TAP_SITES
        for name in row:
            cells.append((name, netlist.instances[name], index, site))
            site += widths[netlist.instances[name]]

    # Put the named pins on Metal2 tracks at the top edge, the rest at the bottom edge
    missing = [pin for pin in top_pins if pin not in netlist.ports]
    if missing:
        raise BlockError(f"the netlist {netlist.module} has no port {', '.join(missing)}")
    bottom = [port for port in netlist.ports if port not in top_pins]
    core = Plan(sites, len(rows), cells, taps, []).core
    first = (core[0] - METAL2_OFFSET) // METAL2_PITCH + TAP_SITES + 1
    top = core[3] + MARGIN
    pins = []
    for edge, names, y in (("top", top_pins, top), ("bottom", bottom, 0)):
        last = first + 2 * (len(names) - 1)
        if METAL2_OFFSET + last * METAL2_PITCH > core[2] - TAP_SITES * METAL2_PITCH:
            raise BlockError(f"{len(names)} pins do not fit on every other Metal2 track "
                             f"along the {edge} edge")
        for k, name in enumerate(names):
            pins.append((name, "Metal2", METAL2_OFFSET + (first + 2 * k) * METAL2_PITCH, y))
    return Plan(sites, len(rows), cells, taps, pins)


def tcl(plan, source):
    def box(values):
        return "{" + " ".join(um(value) for value in values) + "}"

    lines = [f"# Generated by python -m adtally.block from {source}; do not edit.",
             f"set block_die {box(plan.die)}",
             f"set block_core {box(plan.core)}",
             f"set block_sites {plan.sites}",
             f"set block_rows {plan.rows}",
             f"set block_tap {TAP}",
             f"set block_fill {FILL}",
             f"set block_pin_size {{{um(PIN_WIDTH)} {um(PIN_LENGTH)}}}",
             "set block_cells {"]
    lines += [f"  {{{name} {master} {row} {site}}}" for name, master, row, site in plan.cells]
    lines += ["}", "set block_taps {"]
    lines += [f"  {{{name} {row} {site}}}" for name, row, site in plan.taps]
    lines += ["}", "set block_pins {"]
    lines += [f"  {{{{{name}}} {layer} {um(x)} {um(y)}}}" for name, layer, x, y in plan.pins]
    lines += ["}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adtally.block")
    parser.add_argument("--netlist", default="block/adtally_block.v")
    parser.add_argument("--lef", default="build/lef", help="folder of the built cell LEFs")
    parser.add_argument("--out", default="build/block/placement.tcl")
    parser.add_argument("--pitch", default=str(DEFAULT_PITCH_UM))
    parser.add_argument("--rows", default=str(DEFAULT_ROWS))
    arguments = parser.parse_args(argv)
    try:
        template = Template(arguments.pitch, arguments.rows)
        netlist = read_netlist(arguments.netlist)
        if netlist.module not in PATTERNS:
            raise BlockError(f"{arguments.netlist}: no tile pattern for the module "
                             f"{netlist.module}; the patterns are {', '.join(PATTERNS)}")
        slice_rows, others, top_pins = PATTERNS[netlist.module]
        result = plan(netlist, arguments.lef, template, slice_rows, others, top_pins)
    except (BlockError, TemplateError) as error:
        print(f"block: {error}", file=sys.stderr)
        return 1
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(tcl(result, arguments.netlist))
    print(f"block: {len(result.cells)} cells and {len(result.taps)} taps in {result.rows} rows "
          f"of {result.sites} sites, core {um(result.core[2] - result.core[0])} x "
          f"{um(result.core[3] - result.core[1])} um, into {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
