"""Column bus RC ladder"""

import argparse
from collections import Counter
from dataclasses import dataclass
import math
import numbers
import os
from pathlib import Path
import re
import shlex

from adtally import kit
from adtally.template import Template

DRIVER = "adtally_bnlatch_1"
KEEPER = "adtally_buskeep_1"
DEFAULT_SECTIONS = 20
PROBE = "1m"

# LEF statements read from the Metal2 block
FIGURES = (("WIDTH",), ("RESISTANCE", "RPERSQ"), ("CAPACITANCE", "CPERSQDIST"),
           ("EDGECAPACITANCE",))

BEGIN = re.compile(r"^\*\s*begin generated:(.*)$")
END = re.compile(r"^\*\s*end generated\s*$")


class BusError(ValueError):
    pass


@dataclass(frozen=True)
class Metal2:
    width_um: float
    ohm_per_square: float
    area_pf_per_um2: float
    edge_pf_per_um: float
    source: str

    def resistance(self, length_um):
        return self.ohm_per_square * length_um / self.width_um

    def capacitance(self, length_um):
        return (self.area_pf_per_um2 * self.width_um + 2 * self.edge_pf_per_um) * length_um


# Technology LEF
def _figure(path, statements, keys):
    name = " ".join(keys)
    for words in statements:
        if tuple(words[:len(keys)]) == keys:
            break
    else:
        raise BusError(f"{path}: the Metal2 layer has no {name}")
    text = " ".join(words[len(keys):])
    try:
        number = float(text)
    except ValueError:
        raise BusError(f"{path}: Metal2 {name} {text!r} is not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise BusError(f"{path}: Metal2 {name} must be positive, got {text}")
    return number


def _shown(path):
    # Name a kit file from PDK_ROOT, so a committed deck does not go stale on another machine
    pdk_root = os.environ.get("PDK_ROOT")
    if pdk_root:
        try:
            return "$PDK_ROOT/" + path.resolve().relative_to(Path(pdk_root).resolve()).as_posix()
        except ValueError:
            pass
    return str(path)


def metal2(lef=None):
    path = Path(lef) if lef else kit.tech_lef()
    try:
        text = path.read_text()
    except OSError as error:
        raise BusError(f"cannot read {path}: {error.strerror}") from None

    # Take the layer block, not the via definitions that also name Metal2
    match = re.search(r"^\s*LAYER\s+Metal2\s*$(.*?)^\s*END\s+Metal2\b", text, re.M | re.S)
    if not match:
        raise BusError(f"{path} has no LAYER Metal2 block")
    body = re.sub(r"#.*", "", match.group(1))
    statements = [statement.split() for statement in body.split(";")]
    values = [_figure(path, statements, keys) for keys in FIGURES]
    return Metal2(*values, source=_shown(path))


# Ladder netlist
def _whole(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise BusError(f"{name} must be a whole number of at least 1, got {value!r}")
    return int(value)


def pixel_node(index, pixels, sections=DEFAULT_SECTIONS):
    # Round half up in integers, so a pixel midway between two nodes takes the one nearer
    # the foot
    return ((2 * index + 1) * sections + pixels) // (2 * pixels)


def subcircuit_name(pixels, own=(), sections=DEFAULT_SECTIONS, lumped=True):
    name = f"adtally_bus_{pixels}"
    if own:
        name += "_own" + "_".join(str(index) for index in sorted(set(own)))
    if not lumped:
        name += "_each"
    if sections != DEFAULT_SECTIONS:
        name += f"_s{sections}"
    return name


def _number(value):
    return f"{value:.6g}"


def _wrapped(words, width=88):
    lines = [words[0]]
    for word in words[1:]:
        if len(lines[-1]) + 1 + len(word) > width:
            lines.append("+")
        lines[-1] += " " + word
    return lines


def netlist(pixels, own=(), sections=DEFAULT_SECTIONS, lumped=True, template=None, lef=None):
    pixels = _whole(pixels, "the number of pixels")
    sections = _whole(sections, "the number of sections")
    owned = set(own)
    for index in owned:
        if isinstance(index, bool) or not isinstance(index, numbers.Integral):
            raise BusError(f"own pixel {index!r} is not a pixel index")
        if not 0 <= index < pixels:
            raise BusError(f"own pixel {index} is outside the line, which holds pixels "
                           f"0 to {pixels - 1}")
    own = sorted(owned)
    template = template or Template()
    figures = metal2(lef)
    length = pixels * template.pitch_um
    resistance = figures.resistance(length)
    capacitance = figures.capacitance(length)
    name = subcircuit_name(pixels, own, sections, lumped)

    def node(number):
        return "FOOT" if number == sections else f"n{number}"

    # Name the ports
    ports = ["FOOT"]
    for index in own:
        ports += [f"P{index}", f"CLK{index}", f"D{index}"]
    ports += ["DREL", "VDD", "VSS"]
    lines = [
        f"* {name}: {pixels} pixels at {template.pitch_um:g} um, {sections} pi sections",
        f"* Metal2 {figures.width_um:g} um wide, {length:g} um long: "
        f"R {_number(resistance)} ohm, C {_number(capacitance)} pF",
        f"* Metal2 figures from {figures.source}",
        "* n0 is the top of the column, FOOT the foot with the keeper",
        *_wrapped([".SUBCKT", name, *ports]),
    ]

    # Split the line into pi sections
    for number in range(sections):
        lines.append(f"R{number} {node(number)} {node(number + 1)} "
                     f"{_number(resistance / sections)}")
    for number in range(sections + 1):
        share = 1 if number in (0, sections) else 2
        femtofarad = capacitance * 1000 * share / (2 * sections)
        lines.append(f"C{number} {node(number)} VSS {_number(femtofarad)}f")

    # Place own drivers with their probes
    for index in own:
        at = node(pixel_node(index, pixels, sections))
        lines.append(f"XD{index} CLK{index} D{index} {at} VDD VSS {DRIVER}")
        lines.append(f"RP{index} P{index} {at} {PROBE}")

    # Place released drivers, clock held low
    released = [index for index in range(pixels) if index not in owned]
    if lumped:
        counts = Counter(pixel_node(index, pixels, sections) for index in released)
        for number in sorted(counts):
            lines.append(f"XN{number} VSS DREL {node(number)} VDD VSS {DRIVER} "
                         f"m={counts[number]}")
    else:
        for index in released:
            at = node(pixel_node(index, pixels, sections))
            lines.append(f"XR{index} VSS DREL {at} VDD VSS {DRIVER} m=1")

    lines += [f"XK FOOT VDD VSS {KEEPER}", f".ENDS {name}"]
    return "\n".join(lines) + "\n"


# Command options
class _OptionParser(argparse.ArgumentParser):
    def error(self, message):
        raise BusError(message)


def pixel_list(text):
    try:
        return sorted({int(word) for word in text.split(",")})
    except ValueError:
        raise argparse.ArgumentTypeError(
            f"cannot read the pixel list {text!r}; give indices such as 0,5") from None


def add_options(parser):
    parser.add_argument("--pixels", type=int, help="pixels on the line")
    parser.add_argument("--own", type=pixel_list, default=[],
                        help="pixels with their own driver and ports, such as 0,5")
    parser.add_argument("--sections", type=int, default=DEFAULT_SECTIONS,
                        help="pi sections in the ladder")
    parser.add_argument("--released-each", action="store_true",
                        help="one instance per released pixel instead of one per node")


def parse_options(words):
    parser = _OptionParser(prog="adtally bus", add_help=False, allow_abbrev=False)
    add_options(parser)
    arguments = parser.parse_args(words)
    if arguments.pixels is None:
        raise BusError("--pixels is required")
    return arguments


def generate(arguments, template=None, lef=None):
    return netlist(arguments.pixels, arguments.own, arguments.sections,
                   not arguments.released_each, template, lef)


# Generated blocks in bench decks
@dataclass
class Block:
    line: int
    command: str
    stale: bool


def _block_text(command, template, lef, where):
    try:
        words = shlex.split(command)
    except ValueError as error:
        raise BusError(f"{where}: cannot read the command {command!r}: {error}") from None
    if words[:2] != ["adtally", "bus"]:
        raise BusError(f"{where}: a generated block must begin with 'adtally bus', "
                       f"got {command!r}")
    try:
        return generate(parse_options(words[2:]), template, lef)
    except BusError as error:
        raise BusError(f"{where}: {error}") from None


def _block_end(lines, start):
    for number in range(start, len(lines)):
        if BEGIN.match(lines[number].strip()):
            return None
        if END.match(lines[number].strip()):
            return number
    return None


def refresh(path, template=None, check=False, lef=None):
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise BusError(f"cannot read {path}: {error.strerror}") from None
    output = []
    blocks = []
    number = 0
    while number < len(lines):
        line = lines[number]
        output.append(line)
        number += 1
        if END.match(line.strip()):
            raise BusError(f"{path}:{number}: end of a generated block without a begin")
        begin = BEGIN.match(line.strip())
        if not begin:
            continue

        # Find the end first, so an open block is reported before its options
        start = number
        stop = _block_end(lines, start)
        if stop is None:
            raise BusError(f"{path}:{start}: generated block has no '* end generated' line")

        command = begin.group(1).strip()
        fresh = _block_text(command, template, lef, f"{path}:{start}").rstrip("\n").split("\n")
        blocks.append(Block(start, command, lines[start:stop] != fresh))
        output += fresh
        output.append(lines[stop])
        number = stop + 1

    if not check and any(block.stale for block in blocks):
        path.write_text("\n".join(output))
    return blocks
