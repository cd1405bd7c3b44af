"""What the command benches share: the corner that sign-off hands over, the Liberty files that
its configuration lists for that corner, the run of each cell's deck and the command's main
function"""

import argparse
import glob
import math
import os
from pathlib import Path
import sys
import tomllib

from adtally import ngspice
from adtally.characterize import liberty

ROOT = Path(__file__).resolve().parents[2]
CONFIG = Path("signoff") / "adtally.toml"
VARIABLES = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")

# share of the supply within which an output counts as at its rail
RAIL_SHARE = 0.1


class BenchError(RuntimeError):
    pass


def at_rail(level, rail, vdd):
    """True when a level (V) lies within RAIL_SHARE of the supply from its rail (0 or 1)"""
    return abs(level - rail * vdd) <= RAIL_SHARE * vdd


def fetch(figures, name):
    try:
        return figures[name]
    except KeyError:
        raise BenchError(f"no figure {name} in the run") from None


# Liberty figures

def library_paths(corner, config, root=ROOT):
    """Liberty files of a corner, as the sign-off configuration's [[corner]] entries list them"""
    # find the corner's entry
    try:
        table = tomllib.loads(Path(root, config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"cannot read {config}: {error}") from None
    entries = [entry for entry in table.get("corner", []) if entry.get("name") == corner]
    if len(entries) != 1:
        raise BenchError(f"{config} has {len(entries)} [[corner]] entries named {corner!r}, "
                         "not one")
    patterns = entries[0].get("lib", [])
    if isinstance(patterns, str):
        patterns = [patterns]
    if not patterns:
        raise BenchError(f"{config}: corner {corner} lists no Liberty file")

    # expand each listed file from the project's root
    paths = []
    for pattern in patterns:
        found = sorted(glob.glob(str(Path(root, pattern))))
        if not found:
            raise BenchError(f"no Liberty file {pattern} for corner {corner}")
        paths += [Path(path) for path in found]
    return paths


def read_library(path):
    try:
        top = liberty.parse(path.read_text())
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    except liberty.LibertyError as error:
        raise BenchError(f"{path}: {error}") from None

    # refuse units other than the characteriser's
    unit = top.attributes.get("time_unit")
    load_unit = [word.lower() for word in top.complex.get("capacitive_load_unit", [])]
    if unit != "1ns" or load_unit != ["1", "pf"]:
        raise BenchError(f"{path}: time in {unit!r} and loads in {load_unit!r}, not 1ns and 1 pF")
    return top


def cell_library(paths, cell):
    """(path, parsed library) of the one file that holds a cell"""
    holding = []
    for path in paths:
        top = read_library(path)
        if any(group.name == cell for group in top.all("cell")):
            holding.append((path, top))
    if len(holding) != 1:
        names = ", ".join(str(path) for path in paths)
        raise BenchError(f"{len(holding)} of the Liberty files {names} hold {cell}, not one")
    return holding[0]


def grid_index(index, value, what):
    for position, point in enumerate(index):
        if math.isclose(point, value, rel_tol=1e-6):
            return position
    raise BenchError(f"{what} has no index point at {value:g}")


def one_table(path, cell, found, pin, related, timing_type, kind):
    """The one `kind` table of a pin's `timing_type` group from `related`, among the
    (pin, group, tables) that liberty.timings gives"""
    tables = [tables[kind] for name, timing, tables in found
              if name == pin and timing.attributes.get("related_pin") == related
              and timing.attributes.get("timing_type") == timing_type and kind in tables]
    if len(tables) != 1:
        raise BenchError(f"{path}: {cell}/{pin} has {len(tables)} {timing_type} {kind} "
                         f"tables from {related}, not one")
    return tables[0]


# The command

def signoff_corner():
    """The corner and the files that sign-off hands over"""
    missing = [name for name in VARIABLES if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this as a sign-off command")

    # read the supply and the temperature
    values = {}
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        text = os.environ[name]
        try:
            values[name] = float(text)
        except ValueError:
            raise BenchError(f"{name} is {text!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is {text!r}, not a finite number")
    if values["SIGNOFF_VDD"] <= 0:
        raise BenchError(f"SIGNOFF_VDD is {values['SIGNOFF_VDD']:g}, not a supply")

    corner = ngspice.Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                            values["SIGNOFF_VDD"], values["SIGNOFF_TEMP"],
                            os.environ.get("SIGNOFF_HBT", ""))
    return corner, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), \
        Path(os.environ["SIGNOFF_DIR"])


def read_handed(netlist_path, header):
    """The netlist text; both files must be readable, since the decks include them"""
    try:
        netlist = netlist_path.read_text()
        header.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {error.filename}: {error.strerror}") from None
    return netlist


def simulate(tag, folder, built, corner, netlist_path, header):
    """Run one deck in a folder of its own, which the runner empties, on one thread, and
    return its printed figures"""
    usage = []
    printed = ngspice.run(folder, built.text, corner, f'.include "{netlist_path}"\n',
                          needed=built.needed, title=built.name,
                          header=f'.include "{header}"\n', usage=usage)
    print(f"{tag}: {built.name}: {len(built.needed)} measures, {sum(usage):.1f} s CPU",
          flush=True)
    return printed


def run_cells(tag, folders, config, root, read, build, judge):
    """{figure: value} of every cell of `folders` ({cell: its run folder's name}) at sign-off's
    corner

    `read(path, top, cell, corner)` takes what the bench needs from the cell's Liberty file,
    `build(cell, netlist, corner, wanted)` gives its deck and `judge(cell, printed, vdd,
    wanted)` its figures. Every Liberty file is read before any simulation, so a bad file
    costs none.
    """
    corner, header, netlist_path, folder = signoff_corner()
    paths = library_paths(corner.name, config, root)
    wanted = {cell: read(*cell_library(paths, cell), cell, corner) for cell in folders}
    netlist = read_handed(netlist_path, header)

    figures = {}
    for cell, subfolder in folders.items():
        built = build(cell, netlist, corner, wanted[cell])
        printed = simulate(tag, folder / subfolder, built, corner, netlist_path, header)
        figures.update(judge(cell, printed, corner.vdd, wanted[cell]))
    return figures


def command(tag, description, run):
    """The main function of a command bench whose `run(config)` gives {figure: value}

    It prints each figure as sign-off reads it, or one line that starts with "TAG: failed:"
    on standard error and exits 1.
    """
    def main(argv=None):
        parser = argparse.ArgumentParser(prog=f"python -m adtally.{tag}",
                                         description=description)
        parser.add_argument("--config", type=Path, default=CONFIG,
                            help="sign-off configuration whose [[corner]] entries name the "
                                 "Liberty files")
        arguments = parser.parse_args(argv)

        try:
            figures = run(arguments.config)
        except (BenchError, ngspice.SpiceError) as problem:
            message = "; ".join(line.strip() for line in str(problem).splitlines()
                                if line.strip())
            print(f"{tag}: failed: {message}", file=sys.stderr)
            return 1

        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        return 0
    return main
