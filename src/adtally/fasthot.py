"""Sign-off benches at the fast hot point"""

import argparse
import os
from pathlib import Path
import re
import sys

from adtally import ngspice

PREFIX = "ff_"
FOLDER = "ff"
VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")

LIBRARY = re.compile(r"(?im)^(\.lib\s+\S*corner(MOSlv|MOShv|DIO|HBT)\.lib\s+)(\S+)[ \t]*$")
PLAIN_SECTION = re.compile(r"(?i)(mos|dio|hbt)_[a-z]+")
TEMPERATURE = re.compile(r"(?im)^\.temp\s+(\S+)\s*$")
SUPPLY = re.compile(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$")


def sections(corner):
    return {"moslv": f"mos_{corner.process}", "moshv": f"mos_{corner.process}",
            "dio": f"dio_{corner.process}", "hbt": f"hbt_{corner.hbt}"}


def only_number(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ngspice.SpiceError(f"the sign-off header sets {what} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise ngspice.SpiceError(f"the sign-off header sets {what} to {found[0]!r}") from None


def fast_header(text, corner=ngspice.FF_HOT):
    """The sign-off header with the corner's device sections, once its supply and temperature are checked"""

    # The row sets supply and temperature, so a header at other values means the row was changed.
    vdd = only_number(SUPPLY, text, "vdd")
    temp = only_number(TEMPERATURE, text, "the temperature")
    if abs(vdd - corner.vdd) > 1e-9 or abs(temp - corner.temp) > 1e-9:
        raise ngspice.SpiceError(
            f"the sign-off header is at {vdd:g} V, {temp:g} C, not {corner.vdd:g} V, "
            f"{corner.temp:g} C; the row must set both with at")

    # swap each device section
    wanted = sections(corner)
    swapped = []

    def swap(match):
        if not PLAIN_SECTION.fullmatch(match[3]):
            raise ngspice.SpiceError(f"the sign-off header loads {match[3]}, not a plain corner section")
        swapped.append(match[2].lower())
        return match[1] + wanted[match[2].lower()]

    text = LIBRARY.sub(swap, text)
    if swapped.count("moslv") != 1:
        raise ngspice.SpiceError(
            f"the sign-off header loads cornerMOSlv.lib {swapped.count('moslv')} times, not once")

    # drop the comment that names the base corner
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith("*"))


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m adtally.fasthot",
        description="Run a sign-off deck at ff, 1.32 V, 125 C from a sign-off command bench")
    parser.add_argument("deck", type=Path)
    parser.add_argument("needed", nargs="+", metavar="FIGURE", help="figures the deck must print")
    arguments = parser.parse_args(argv)
    corner = ngspice.FF_HOT

    try:
        # read what sign-off hands over
        missing = [name for name in VARIABLES if not os.environ.get(name)]
        if missing:
            raise ngspice.SpiceError(f"{', '.join(missing)} not set; run this as a sign-off command")
        try:
            header = fast_header(Path(os.environ["SIGNOFF_HEADER"]).read_text(), corner)
            body = ngspice.body(arguments.deck.read_text())
        except OSError as error:
            raise ngspice.SpiceError(f"cannot read {error.filename}: {error.strerror}") from None

        # simulate in a folder of its own, since the runner empties it
        folder = Path(os.environ["SIGNOFF_DIR"]) / FOLDER
        print(f"fasthot: {arguments.deck} at {corner.process}, {corner.vdd:g} V, "
              f"{corner.temp:g} C in {folder}", flush=True)
        figures = ngspice.run(folder, body, corner, f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n',
                              needed=arguments.needed, title=f"{arguments.deck.name} at ff",
                              header=header)
    except ngspice.SpiceError as problem:
        print(f"fasthot: failed: {problem}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{PREFIX}{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
