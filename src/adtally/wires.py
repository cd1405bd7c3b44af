"""Wire load of the routed block's nets"""

import argparse
import fnmatch
from pathlib import Path
import re
import sys

from adtally import kit

UNITS = {"FF": 1e-3, "PF": 1.0, "NF": 1e3}


class WireError(ValueError):
    pass


def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise WireError(f"{what} {path} does not exist")
    return path.read_text()


def spef_caps(text):
    """Total capacitance of every net in a SPEF, in fF"""
    unit = re.search(r"^\*C_UNIT\s+([0-9.eE+-]+)\s+(\w+)\s*$", text, re.M)
    if unit is None or unit[2].upper() not in UNITS:
        raise WireError("the SPEF has no *C_UNIT line in FF, PF or NF")
    scale = float(unit[1]) * UNITS[unit[2].upper()] * 1e3

    # Undo the name map
    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|POWER_NETS|GROUND_NETS|D_NET)",
                        text, re.S | re.M)
    if section:
        for line in section[1].splitlines():
            if line.strip():
                found = re.fullmatch(r"\s*(\*\d+)\s+(\S+)\s*", line)
                if found is None:
                    raise WireError(f"cannot read the name map line {line.strip()!r}")
                names[found[1]] = found[2].replace("\\", "")

    caps = {}
    for line in re.findall(r"^\*D_NET\b.*$", text, re.M):
        found = re.fullmatch(r"\*D_NET\s+(\S+)\s+([0-9.eE+-]+)\s*", line)
        if found is None:
            raise WireError(f"cannot read {line.strip()!r}")
        caps[names.get(found[1], found[1])] = float(found[2]) * scale
    if not caps:
        raise WireError("the SPEF has no *D_NET")
    return caps


def layer_caps(text):
    """Capacitance per um of a minimum-width wire on each routing layer, in fF/um"""
    caps = {}
    for name, body in re.findall(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.S | re.M):
        if not re.search(r"^\s*TYPE\s+ROUTING\s*;", body, re.M):
            continue
        figures = {}
        for key in ("WIDTH", "CAPACITANCE\\s+CPERSQDIST", "EDGECAPACITANCE"):
            found = re.search(rf"^\s*{key}\s+([0-9.eE+-]+)\s*;", body, re.M)
            if found:
                figures[key.split("\\s+")[0]] = float(found[1])
        if len(figures) == 3:
            caps[name] = (figures["WIDTH"] * figures["CAPACITANCE"]
                          + 2 * figures["EDGECAPACITANCE"]) * 1e3
    if not caps:
        raise WireError("the technology LEF has no routing layer with its capacitance")
    return caps


def def_lengths(text):
    """Routed wire length of every net of a DEF, by layer, in um"""
    units = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    nets = re.search(r"^NETS\s+\d+\s*;(.*?)^END NETS", text, re.S | re.M)
    if units is None or nets is None:
        raise WireError("the DEF has no UNITS DISTANCE or NETS section")
    scale = int(units[1])

    lengths = {}
    for entry in nets[1].split(";"):
        name = re.match(r"\s*-\s+(\S+)", entry)
        if name is None:
            if entry.strip():
                raise WireError(f"cannot read the net entry {entry.strip()[:60]!r}")
            continue
        by_layer = lengths.setdefault(name[1].replace("\\", ""), {})
        for layer, points in re.findall(r"(?:ROUTED|NEW)\s+(\S+)((?:\s*\([^)]*\))+)", entry):
            previous = None
            for point in re.findall(r"\(([^)]*)\)", points):
                fields = point.split()
                if len(fields) < 2:
                    raise WireError(f"{name[1]}: cannot read the point ({point})")
                if previous is None:
                    x, y = (int(value) for value in fields[:2])
                else:
                    x = previous[0] if fields[0] == "*" else int(fields[0])
                    y = previous[1] if fields[1] == "*" else int(fields[1])
                    step = abs(x - previous[0]) + abs(y - previous[1])
                    by_layer[layer] = by_layer.get(layer, 0.0) + step / scale
                previous = (x, y)
    return lengths


def estimate(lengths, caps):
    """Wire capacitance from the routed length and the technology LEF's figures, in fF"""
    total = 0.0
    for layer, length in lengths.items():
        if layer not in caps:
            raise WireError(f"the technology LEF gives no capacitance for {layer}")
        total += length * caps[layer]
    return total


def report(def_text, spef_text, lef_text, pattern):
    lengths = def_lengths(def_text)
    extracted = spef_caps(spef_text)
    caps = layer_caps(lef_text)
    nets = sorted(name for name in lengths if fnmatch.fnmatchcase(name, pattern))
    if not nets:
        raise WireError(f"no net of the DEF matches {pattern}")
    rows = []
    for net in nets:
        # A net with one pin has no wire, and OpenRCX leaves it out
        if not lengths[net] and net not in extracted:
            rows.append((net, 0.0, 0.0, 0.0))
            continue
        if net not in extracted:
            raise WireError(f"{net} is routed in the DEF but missing from the SPEF")
        rows.append((net, sum(lengths[net].values()), estimate(lengths[net], caps),
                     extracted[net]))
    return rows


def largest(rows):
    return max(rows, key=lambda row: row[3])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adtally.wires")
    parser.add_argument("--def", dest="def_file", default="build/block/adtally_block.def")
    parser.add_argument("--spef", default="build/block/adtally_block.spef")
    parser.add_argument("--tech-lef", help="default: the kit's technology LEF")
    parser.add_argument("--nets", default="q_n[[]*[]]", help="net name pattern (fnmatch)")
    arguments = parser.parse_args(argv)
    try:
        tech_lef = arguments.tech_lef or kit.tech_lef()
        rows = report(_read(arguments.def_file, "DEF"), _read(arguments.spef, "SPEF"),
                      _read(tech_lef, "technology LEF"), arguments.nets)
    except (WireError, kit.KitError) as error:
        print(f"wires: {error}", file=sys.stderr)
        return 1
    print(f"{'wires: net':16s} {'length (um)':>12s} {'LEF (fF)':>9s} {'OpenRCX (fF)':>13s}")
    for net, length, by_lef, by_rcx in rows:
        print(f"wires: {net:9s} {length:12.2f} {by_lef:9.3f} {by_rcx:13.3f}")
    net, _, _, most = largest(rows)
    print(f"wires: largest {net}, {most:.3f} fF extracted")
    return 0


if __name__ == "__main__":
    sys.exit(main())
