"""Cell datasheets"""

import argparse
from contextlib import contextmanager
from dataclasses import dataclass, field
import json
import math
from pathlib import Path
import re
import sys
import tomllib

from adtally import kit, lef
from adtally.characterize import clockslew, count, flop, liberty
from adtally.characterize.count import shown_path
from adtally.characterize.cells import SLEWS
from adtally.template import Template

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "adtally.toml"
COMMAND = "python -m adtally.datasheet"
CHARACTERISER = "`python -m adtally.characterize`"
CLOCK_SLEW = "`python -m adtally.characterize.clockslew`"
CLOCK_SLEW_STUDY = f"`{clockslew.STUDY_COMMAND}`"
COUNT = f"`{count.COMMAND}`"

# Liberty files of the project and of the kit cells at each corner
CORNERS = {
    "tt": ("adtally_tt_1p20V_25C.lib", "kit_tt_1p20V_25C.lib"),
    "ss": ("adtally_ss_1p08V_125C.lib", "kit_ss_1p08V_125C.lib"),
}

# the kit cell each page is compared with, None for a cell without one
KIT_CELLS = {
    "adtally_inv_1": "sg13g2_inv_1",
    "adtally_tap_1": None,
    "adtally_fill_1": None,
    "adtally_dfrtn_1": "sg13g2_dfrbp_1",
    "adtally_tbit_1": "sg13g2_dfrbp_1",
}
# kit cells that the kit needs beside the compared one for the same job, counted in the area
KIT_PARTNERS = {
    "adtally_tbit_1": ("sg13g2_inv_1",),
}

# Q_N of a toggle bit clocks the next bit: one CLK pin and this much routed wire (pF)
NEXT_BIT_WIRE = 0.005

DELAY_FIGURES = {"cell_rise": "rise delay", "rise_transition": "rise transition",
                 "cell_fall": "fall delay", "fall_transition": "fall transition"}
CHECKS = {"setup": "setup", "hold": "hold", "recovery": "recovery", "removal": "removal",
          "min_pulse_width": "minimum pulse width"}

PICTURE_SIZE = 600
PICTURE_LAYERS = ("prBoundary.boundary", "NWell.drawing", "Activ.drawing", "GatPoly.drawing",
                  "Cont.drawing", "Metal1.drawing", "Metal1.text", "Via1.drawing",
                  "Metal2.drawing")
LAYER_NAMES = {"prBoundary.boundary": "the cell boundary", "NWell.drawing": "NWell",
               "Activ.drawing": "Activ", "GatPoly.drawing": "GatPoly", "Cont.drawing": "Cont",
               "Metal1.drawing": "Metal1", "Metal1.text": "the pin labels",
               "Via1.drawing": "Via1", "Metal2.drawing": "Metal2"}
# Labels use KLayout's built-in bitmap font in black, so they keep one pixel size and do
# not depend on the fonts of the machine.
VIEW_SETTINGS = {
    "background-color": "#ffffff",
    "grid-visible": "false",
    "text-visible": "true",
    "text-font": "0",
    "text-color": "#000000",
    "apply-text-trans": "false",
    "text-lazy-rendering": "false",
    "bitmap-oversampling": "1",
}


class DatasheetError(RuntimeError):
    pass


# Liberty model of one cell at one corner

@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None
    clock: bool
    function: str | None
    max_transition: float | None
    max_capacitance: float | None


@dataclass
class Arc:
    pin: str
    related: str
    kind: str
    sense: str | None
    when: str | None
    tables: dict

    @property
    def key(self):
        return (self.pin, self.related, self.kind, self.when)

    @property
    def name(self):
        if self.kind == "combinational":
            text = f"{self.related} to {self.pin}"
        elif self.kind == "rising_edge":
            text = f"{self.related} rise to {self.pin}"
        elif self.kind == "falling_edge":
            text = f"{self.related} fall to {self.pin}"
        else:
            text = f"{self.related} to {self.pin} ({self.kind.replace('_', ' ')})"
        return f"{text} when {self.when}" if self.when else text


@dataclass
class Energy:
    pin: str
    related: str | None
    when: str | None
    tables: dict

    @property
    def key(self):
        return (self.pin, self.related, self.when)


@dataclass
class Cell:
    name: str
    area: float
    leakage: float
    states: list
    pins: list
    ff: dict | None
    dont_use: bool
    arcs: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    energies: list = field(default_factory=list)

    def pin(self, name):
        for pin in self.pins:
            if pin.name == name:
                return pin
        return None

    @property
    def inputs(self):
        return [pin for pin in self.pins if pin.direction == "input"]

    @property
    def clocks(self):
        return [pin for pin in self.pins if pin.clock]


@dataclass
class Library:
    path: Path
    corner: str
    top: liberty.Group
    vdd: float
    temp: float
    run: str

    @property
    def condition(self):
        return f"{self.corner} ({self.vdd:.2f} V, {self.temp:g} C)"

    def has(self, cell):
        return any(group.name == cell for group in self.top.all("cell"))


@contextmanager
def reading(path):
    try:
        yield
    except liberty.LibertyError as error:
        raise DatasheetError(f"{shown_path(path)}: {error}") from None


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise liberty.LibertyError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise liberty.LibertyError(f"{where}: {text!r} is not a finite number")
    return value


def optional(group, name, where):
    text = group.attributes.get(name)
    return None if text is None else number(text, f"{where} {name}")


def open_library(path, corner, run, missing):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{shown_path(path)} is missing; {missing}")
    with reading(path):
        top = liberty.parse(path.read_text())
        vdd = number(top.attributes.get("nom_voltage"), "nom_voltage")
        temp = number(top.attributes.get("nom_temperature"), "nom_temperature")
    return Library(path, corner, top, vdd, temp, run)


def load_cell(library, name):
    with reading(library.path):
        return _cell(library, name)


def _cell(library, name):
    group = library.top.one("cell", name)
    area = number(group.attributes.get("area"), f"{name} area")

    # read leakage and its states
    states = []
    for entry in group.all("leakage_power"):
        value = number(entry.attributes.get("value"), f"{name} leakage_power value")
        states.append((entry.attributes.get("when", ""), value))
    leakage = number(group.attributes.get("cell_leakage_power"), f"{name} cell_leakage_power")
    if states:
        mean = sum(value for _, value in states) / len(states)
        if not math.isclose(leakage, mean, rel_tol=1e-4, abs_tol=1e-3):
            raise liberty.LibertyError(f"{name}: cell_leakage_power {leakage:g} pW is not the "
                                       f"mean {mean:g} pW of its {len(states)} states")

    # read pins
    pins = []
    for pin in group.all("pin"):
        at = f"{name}/{pin.name}"
        pins.append(Pin(pin.name, pin.attributes.get("direction", ""),
                        optional(pin, "capacitance", at),
                        pin.attributes.get("clock") == "true",
                        pin.attributes.get("function"),
                        optional(pin, "max_transition", at),
                        optional(pin, "max_capacitance", at)))
        if pins[-1].direction == "input" and pins[-1].capacitance is None:
            raise liberty.LibertyError(f"{at}: input pin without capacitance")
    ff = None
    if group.all("ff"):
        ff = dict(group.one("ff").attributes)
        ff["names"] = group.one("ff").name
    cell = Cell(name, area, leakage, states, pins, ff,
                group.attributes.get("dont_use") == "true")

    # sort timing groups into delay arcs and checks
    for pin, timing, tables in liberty.timings(library.top, name):
        attributes = timing.attributes
        arc = Arc(pin, attributes.get("related_pin", ""),
                  attributes.get("timing_type", "combinational"),
                  attributes.get("timing_sense"), attributes.get("when"), tables)
        if set(tables) <= set(liberty.CONSTRAINT_KINDS):
            cell.checks.append(arc)
        elif set(tables) <= set(liberty.DELAY_KINDS):
            cell.arcs.append(arc)
        else:
            raise liberty.LibertyError(f"{name}/{pin} {arc.kind}: tables "
                                       f"{', '.join(sorted(tables))} mix delays and checks")

    # read internal energy tables
    for pin in group.all("pin"):
        for power in pin.all("internal_power"):
            related = power.attributes.get("related_pin")
            at = f"{name}/{pin.name} internal_power from {related or 'the pin itself'}"
            tables = {table.kind: liberty.read_table(table, at) for table in power.groups}
            if not tables:
                raise liberty.LibertyError(f"{at}: no table")
            cell.energies.append(Energy(pin.name, related, power.attributes.get("when"), tables))
    return cell


# Other inputs

def library_cells(config):
    config = Path(config)
    if not config.is_file():
        raise DatasheetError(f"{shown_path(config)} is missing")
    try:
        with open(config, "rb") as handle:
            cells = tomllib.load(handle)["library"]["cells"]
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{shown_path(config)}: no [library] cells list ({error})") from None
    return list(cells)


def cell_size(lef_folder, cell):
    path = Path(lef_folder) / f"{cell}.lef"
    if not path.is_file():
        raise DatasheetError(f"{shown_path(path)} is missing; run make cells")
    macro = lef.read(path.read_text())
    if macro.name != cell:
        raise DatasheetError(f"{shown_path(path)} holds {macro.name}, not {cell}")
    return path, macro.width, macro.height


def kit_size(cell):
    path = kit.stdcell() / "lef" / "sg13g2_stdcell.lef"
    found = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$",
                      path.read_text(), re.M | re.S)
    size = found and re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", found[1], re.M)
    if not size:
        raise DatasheetError(f"{path} has no SIZE for {cell}")
    try:
        return path, round(float(size[1]) * 1000), round(float(size[2]) * 1000)
    except ValueError:
        raise DatasheetError(f"{path}: cannot read the SIZE of {cell}") from None


def record(folder, cell, command):
    """A cell's JSON record from one of the characteriser's commands, and where it is"""
    path = Path(folder) / f"{cell}.json"
    if not path.is_file():
        raise DatasheetError(f"{shown_path(path)} is missing; run {command.strip('`')}")
    where = shown_path(path)
    try:
        return path, where, json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{where}: {error}") from None


def slew_rows(data, where):
    """Limits of a clock-slew record, as (name, label, {edge: (limit, beyond, failing)})"""

    def value(entry, name, at):
        found = entry.get(name) if isinstance(entry, dict) else None
        if isinstance(found, bool) or not isinstance(found, (int, float)) \
                or not math.isfinite(found) or found <= 0:
            raise DatasheetError(f"{where}: {at}{name} = {found!r} is not a positive number")
        return float(found)

    def flag(entry, name, at):
        found = entry.get(name)
        if not isinstance(found, bool):
            raise DatasheetError(f"{where}: {at}{name} = {found!r} is not true or false")
        return found

    conditions = data.get("conditions")
    if not isinstance(conditions, dict) or not conditions:
        raise DatasheetError(f"{where}: no conditions")
    rows = []
    for name, entry in conditions.items():
        at = f"conditions.{name}."
        if not isinstance(entry, dict):
            raise DatasheetError(f"{where}: {at[:-1]} is not a table")
        edges = {}
        for edge in ("rise", "fall"):
            if not isinstance(entry.get(edge), dict):
                raise DatasheetError(f"{where}: {at}{edge} is missing")
            limit = value(entry[edge], "limit_ns", f"{at}{edge}.")
            beyond = flag(entry[edge], "beyond", f"{at}{edge}.")

            # a fail is seen past the limit, or not at all when the slow end passed
            failing = None
            if beyond:
                if entry[edge].get("failing_ns") is not None:
                    raise DatasheetError(f"{where}: {at}{edge}.failing_ns = "
                                         f"{entry[edge]['failing_ns']!r}, but the slow end "
                                         "passed")
            else:
                failing = value(entry[edge], "failing_ns", f"{at}{edge}.")
                if failing <= limit:
                    raise DatasheetError(f"{where}: {at}{edge}.failing_ns = {failing:g} is not "
                                         f"past its limit {limit:g}")
            edges[edge] = (limit, beyond, failing)
        vdd = value(entry, "vdd", at)
        temp = entry.get("temp")
        if isinstance(temp, bool) or not isinstance(temp, (int, float)):
            raise DatasheetError(f"{where}: {at}temp = {temp!r} is not a number")
        label = f"{entry.get('process', name)} ({vdd:.2f} V, {temp:g} C)"
        rows.append((name, label, edges))

    reach = data.get("range_ns")
    if not isinstance(reach, list) or len(reach) != 2 \
            or any(isinstance(end, bool) or not isinstance(end, (int, float))
                   or not math.isfinite(end) or end <= 0 for end in reach) \
            or reach[0] >= reach[1]:
        raise DatasheetError(f"{where}: range_ns = {reach!r} is not a fast and a slow end")
    stated = data.get("shortest")
    if not isinstance(stated, dict):
        raise DatasheetError(f"{where}: no shortest limit")
    return {"rows": rows, "range": [float(end) for end in reach],
            "stated": (value(stated, "limit_ns", "shortest."), flag(stated, "beyond", "shortest.")),
            "max_transition": value(stated, "max_transition_ns", "shortest.")}


def clock_slew(folder, cell):
    path, where, data = record(folder, cell, CLOCK_SLEW)
    if not isinstance(data, dict) or data.get("cell") != cell:
        found = data.get("cell") if isinstance(data, dict) else None
        raise DatasheetError(f"{where} is for {found!r}, not {cell}")
    return {"path": path, **slew_rows(data, where)}


def clock_slew_study(folder, extracted, cell):
    """The committed study of a cell, refused unless it was run on the extracted netlist"""
    path = Path(folder) / f"{cell}.json"
    try:
        data = clockslew.study_current(cell, Path(extracted) / f"{cell}.spice", folder)
    except clockslew.SlewError as error:
        raise DatasheetError(str(error)) from None
    return {"path": path, "commit": data["commit"], "clean": data["clean"],
            **slew_rows(data, shown_path(path))}


def agree(sweep, study):
    """Refuse a study and a search where one fails at or below a slew the other passed"""
    where, there = shown_path(sweep["path"]), shown_path(study["path"])
    ours = {name: (label, edges) for name, label, edges in sweep["rows"]}
    theirs = {name: edges for name, _, edges in study["rows"]}
    if set(ours) != set(theirs):
        raise DatasheetError(f"{there} covers {', '.join(theirs)}, but {where} covers "
                             f"{', '.join(ours)}")
    for name, (label, edges) in ours.items():
        for edge in ("rise", "fall"):
            pairs = ((where, edges[edge], there, theirs[name][edge]),
                     (there, theirs[name][edge], where, edges[edge]))
            for passed_in, (limit, _, _), failed_in, (_, _, failing) in pairs:
                if failing is not None and failing <= limit:
                    raise DatasheetError(f"{failed_in}: {label} CLK {edge} fails at "
                                         f"{failing:g} ns, but {passed_in} passes at "
                                         f"{limit:g} ns")


def shortest(rows):
    """The least limit over every condition and edge, as (limit, beyond, label, edge)"""
    found = None
    for _, label, edges in rows:
        for edge, (limit, beyond, _) in edges.items():
            if found is None or limit < found[0]:
                found = (limit, beyond, label, edge)
    return found


def count_energy(folder, cell, libraries):
    """Energy of the two counts of one loop at every corner of the libraries, in fJ"""
    path, where, data = record(folder, cell, COUNT)

    def value(entry, name, at, positive=True):
        found = entry.get(name) if isinstance(entry, dict) else None
        if isinstance(found, bool) or not isinstance(found, (int, float)) \
                or not math.isfinite(found) or (positive and found <= 0):
            kind = "a positive number" if positive else "a number"
            raise DatasheetError(f"{where}: {at}{name} = {found!r} is not {kind}")
        return float(found)

    # check what was measured
    if not isinstance(data, dict) or data.get("cell") != cell:
        found = data.get("cell") if isinstance(data, dict) else None
        raise DatasheetError(f"{where} is for {found!r}, not {cell}")
    if data.get("energy") != "supply":
        raise DatasheetError(f"{where}: energy = {data.get('energy')!r}, not the supply energy "
                             "that the page describes")
    loads = data.get("loads_ff")
    load = value(loads, "Q", "loads_ff.")
    if value(loads, "Q_N", "loads_ff.") != load:
        raise DatasheetError(f"{where}: Q and Q_N carry different loads {loads}")
    corners = data.get("corners")
    if not isinstance(corners, dict):
        raise DatasheetError(f"{where}: no corners")

    # read both counts at every corner and hold them to Q's levels
    found = {}
    for library in libraries:
        entry = corners.get(library.corner)
        if not isinstance(entry, dict):
            raise DatasheetError(f"{where}: no corner {library.corner}")
        at = f"corners.{library.corner}."
        vdd, temp = value(entry, "vdd", at), value(entry, "temp", at, positive=False)
        if not math.isclose(vdd, library.vdd, rel_tol=1e-6) \
                or not math.isclose(temp, library.temp, abs_tol=1e-6):
            raise DatasheetError(f"{where}: corner {library.corner} is at {vdd:.2f} V and "
                                 f"{temp:g} C, but {shown_path(library.path)} is at "
                                 f"{library.condition}")
        entries = entry.get("counts")
        if not isinstance(entries, list) or not entries:
            raise DatasheetError(f"{where}: {at}counts is not a list of counts")
        energies = {}
        for index, item in enumerate(entries):
            place = f"{at}counts[{index}]."
            if not isinstance(item, dict):
                raise DatasheetError(f"{where}: {place[:-1]} is not a table")
            start, end = item.get("q_from"), item.get("q_to")
            if (start, end) not in ((0, 1), (1, 0)) or isinstance(start, bool) \
                    or isinstance(end, bool):
                raise DatasheetError(f"{where}: {place[:-1]} does not toggle Q "
                                     f"({start!r} to {end!r})")
            for moment, level in (("start", start), ("high", end), ("end", end)):
                for node, high in (("q", level), ("q_n", 1 - level)):
                    volts = value(item, f"{node}_{moment}_v", place, positive=False)
                    if abs(volts - high * vdd) > count.LEVEL * vdd:
                        raise DatasheetError(
                            f"{where}: {place[:-1]} did not toggle Q from {start} to {end}; "
                            f"{node.upper()} is at {volts:.3f} V at its {moment}")
            if (start, end) in energies:
                raise DatasheetError(f"{where}: {at}counts holds two counts from Q = {start}")
            energies[(start, end)] = value(item, "energy_fj", place)
        if len(energies) != 2:
            raise DatasheetError(f"{where}: {at}counts needs a count that sets Q and one that "
                                 "clears it")
        mean = value(entry, "mean_fj", at)
        if not math.isclose(mean, sum(energies.values()) / 2, abs_tol=1e-3):
            raise DatasheetError(f"{where}: {at}mean_fj = {mean:g} is not the mean of its "
                                 "counts")
        found[library.corner] = (energies[(0, 1)], energies[(1, 0)], mean)
    return {"path": path, "slew": value(data, "clk_slew_ns", ""),
            "period": value(data, "period_ns", ""), "load": load, "corners": found}


# Text

def figure(value):
    """Three significant digits for the usual sizes, whole numbers from 100 up"""
    for digits, below in ((2, 10), (1, 100)):
        text = f"{value:.{digits}f}"
        if abs(float(text)) < below:
            break
    else:
        text = f"{value:.0f}"
    return "0" if float(text) == 0 else text


def point(value):
    """An index value already in ps or fF"""
    return f"{round(value, 6):.4g}"


def um(nm):
    return f"{nm / 1000:.2f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def sources(libraries):
    names = " and ".join(f"`{shown_path(library.path)}`" for library in libraries)
    return f"from {names}, written by {libraries[0].run}"


def level(expression):
    if re.fullmatch(r"!\s*\w+", expression):
        return f"{expression.lstrip('!').strip()} is low"
    if re.fullmatch(r"\w+", expression):
        return f"{expression} is high"
    return f"`{expression}` is true"


def function_text(cell):
    if not cell.pins:
        text = "The cell has no signal pins and no logic."
        if cell.dont_use:
            text += (" Its Liberty entry is marked dont_use, so synthesis never picks it, and you "
                     "place it as the README asks (section Row template).")
        return text
    outputs = [pin for pin in cell.pins if pin.function]
    if not cell.ff:
        return "The cell drives " + " and ".join(
            f"{pin.name} with the Liberty function `{pin.function}`" for pin in outputs) + "."
    clocked = cell.ff.get("clocked_on", "")
    if re.fullmatch(r"!\s*\w+", clocked):
        edge = f"falling edge of {clocked.lstrip('!').strip()}"
    elif re.fullmatch(r"\w+", clocked):
        edge = f"rising edge of {clocked}"
    else:
        edge = f"rising edge of `{clocked}`"
    stored, inverse = (cell.ff["names"].split(",") + [""])[:2]
    if inverse and cell.ff.get("next_state") == inverse:
        text = f"The cell is a toggle flip-flop. Its state {stored} takes its inverse " \
               f"{inverse} at the {edge}, so it toggles on every such edge."
    else:
        text = f"The cell is a flip-flop. Its state {stored} takes " \
               f"{cell.ff.get('next_state')} at the {edge}."
    if "clear" in cell.ff:
        text += f" While {level(cell.ff['clear'])}, {stored} is cleared to 0."
    if "preset" in cell.ff:
        text += f" While {level(cell.ff['preset'])}, {stored} is set to 1."
    meaning = {stored: "the state", inverse: "its inverse"}
    given = [f"{pin.name} gives {meaning[pin.function]}" if pin.function in meaning
             else f"{pin.name} gives `{pin.function}`" for pin in outputs]
    return text + " " + " and ".join(given) + "."


def per_corner(values, shown):
    """One text when every corner agrees, else one per corner"""
    if len(set(values.values())) == 1:
        return shown(next(iter(values.values())))
    return ", ".join(f"{shown(value)} at {corner}" for corner, value in values.items())


def pin_section(cell, libraries, corners):
    lines = ["## Pins", ""]
    if cell.pins:
        header = ["Pin", "Direction"] + [f"Capacitance {library.corner} (fF)"
                                         for library in libraries] + ["Limits"]
        rows = []
        for pin in cell.pins:
            found = {library.corner: corners[library.corner].pin(pin.name)
                     for library in libraries}
            direction = pin.direction + (", clock" if pin.clock else "")
            values = [figure(other.capacitance * 1000) if other.capacitance is not None else "n/a"
                      for other in found.values()]
            limits = []
            transition = {corner: other.max_transition for corner, other in found.items()}
            if any(value is not None for value in transition.values()):
                limits.append("max transition " + per_corner(
                    transition, lambda value: "none" if value is None else f"{value:g} ns"))
            load = {corner: other.max_capacitance for corner, other in found.items()}
            if any(value is not None for value in load.values()):
                limits.append("max load " + per_corner(
                    load, lambda value: "none" if value is None else f"{figure(value * 1000)} fF"))
            rows.append([pin.name, direction, *values, ", ".join(limits) or "none"])
        lines += [table(header, rows), "", f"Pin figures are {sources(libraries)}.", ""]
    lines.append("VDD and VSS are the rails, shared along the row.")
    return lines


def delay_section(cell, libraries, corners):
    groups = {}
    for library in libraries:
        for arc in corners[library.corner].arcs:
            for kind in DELAY_FIGURES:
                if kind not in arc.tables:
                    continue
                found = arc.tables[kind]
                key = (found.index_1[0], tuple(found.index_2))
                groups.setdefault(key, {}).setdefault((arc.name, kind), {})[library.corner] = \
                    [found.at(0, j) for j in range(len(found.index_2))]
    lines = ["## Timing", ""]
    if not groups:
        lines.append("The cell has no timing arcs.")
        return lines
    lines.append(f"Delays run from 50 % of the input to 50 % of the output, and transitions "
                 f"from 20 % to 80 %. Rise and fall name the output edge. The figures are "
                 f"{sources(libraries)}.")
    for (slew, loads), rows in groups.items():
        header = ["Arc", "Figure", "Corner"] + [f"{point(load * 1000)} fF" for load in loads]
        body = []
        for (name, kind), values in rows.items():
            for library in libraries:
                if library.corner in values:
                    body.append([name, DELAY_FIGURES[kind], library.corner]
                                + [figure(value * 1000) for value in values[library.corner]])
        lines += ["", f"At an input slew of {point(slew * 1000)} ps, in ps:", "",
                  table(header, body)]
    return lines


def first_point(found):
    return (found.index_1[0], found.index_2[0] if found.index_2 is not None else None)


def matched(libraries, corners, what, describe):
    """{key: {corner: item}} over the corners, refusing an item that one corner lacks"""
    keyed = {}
    for library in libraries:
        for item in what(corners[library.corner]):
            keyed.setdefault(item.key, {})[library.corner] = item
    for found in keyed.values():
        for library in libraries:
            if library.corner not in found:
                present = next(iter(found.values()))
                raise DatasheetError(f"{shown_path(library.path)}: {library.top.name} lacks "
                                     f"{describe(present)}, which the other corner has")
    return keyed


def same_points(key, corner_tables):
    points = {corner: first_point(table) for corner, table in corner_tables.items()}
    if len(set(points.values())) != 1:
        raise DatasheetError(f"{key}: the corners start their tables at different points {points}")
    return next(iter(points.values()))


def event_name(energy, kind):
    event = f"{energy.pin} {'rises' if kind == 'rise_power' else 'falls'}"
    return f"{event} when {energy.when}" if energy.when else event


def toggles(cell):
    """True for a flip-flop whose next state is its own inverse"""
    names = ((cell.ff or {}).get("names", "") + ",").split(",")
    return bool(cell.ff) and bool(names[1]) and cell.ff.get("next_state") == names[1]


def power_section(cell, libraries, corners):
    lines = ["## Power", ""]
    rows = []
    energies = matched(libraries, corners, lambda cell: cell.energies,
                       lambda item: f"the internal power of {item.pin} from "
                                    f"{item.related or 'the pin itself'}")
    for found in energies.values():
        first = found[libraries[0].corner]
        for kind in ("rise_power", "fall_power"):
            if kind not in first.tables:
                continue
            tables = corner_tables(found, libraries, kind,
                                   f"{cell.name}/{first.pin} has no {kind} from "
                                   f"{first.related or 'itself'}")
            where = f"{cell.name}/{first.pin} {kind} from {first.related or 'itself'}"
            spot = same_points(where, tables)
            rows.append([event_name(first, kind), first.related or "none",
                         point(spot[0] * 1000),
                         point(spot[1] * 1000) if spot[1] is not None else "n/a"]
                        + [figure(tables[library.corner].at(0, 0 if spot[1] is not None else None)
                                  * 1000) for library in libraries])
    if rows:
        lines += [f"Internal energy per event in fJ, at the fastest input slew and, for an "
                  f"output event, the smallest load of the tables, {sources(libraries)}. It "
                  f"excludes the energy that charges the load, so a figure near zero can come "
                  f"out slightly negative.", "",
                  table(["Event", "Related pin", "Slew (ps)", "Load (fF)"]
                        + [f"{library.corner} (fJ)" for library in libraries], rows), ""]

    # add the leakage mean and its range over the states
    if not any(corners[library.corner].states for library in libraries):
        given = per_corner({library.corner: corners[library.corner].leakage
                            for library in libraries}, lambda value: f"{figure(value)} pW")
        lines.append(f"The Liberty entry gives a leakage of {given} and lists no states, "
                     f"{sources(libraries)}.")
        return lines
    body = []
    for library in libraries:
        found = corners[library.corner]
        if not found.states:
            raise DatasheetError(f"{shown_path(library.path)}: {cell.name} lists no leakage "
                                 "states, but the other corner does")
        least = min(found.states, key=lambda state: state[1])
        most = max(found.states, key=lambda state: state[1])
        body.append([library.condition, str(len(found.states)), figure(found.leakage),
                     figure(least[1]), f"`{least[0]}`", figure(most[1]), f"`{most[0]}`"])
    lines += [f"Leakage in pW, the mean over the states of the Liberty entry and its range, "
              f"{sources(libraries)}:", "",
              table(["Corner", "States", "Mean", "Least", "In state", "Most", "In state"], body)]
    return lines


def check_section(cell, libraries, corners):
    rows = []
    checks = matched(libraries, corners, lambda cell: cell.checks,
                     lambda item: f"the {item.kind} check of {item.pin} from {item.related}")
    for found in checks.values():
        first = found[libraries[0].corner]
        family = first.kind.rsplit("_", 1)[0] if first.kind.endswith(("_rising", "_falling")) \
            else first.kind
        for kind in liberty.CONSTRAINT_KINDS:
            if kind not in first.tables:
                continue
            tables = corner_tables(found, libraries, kind,
                                   f"{cell.name}/{first.pin} {first.kind} has no {kind}")
            spot = same_points(f"{cell.name}/{first.pin} {first.kind} {kind}", tables)
            high = kind == "rise_constraint"
            slews = [point(value * 1000) for value in spot if value is not None]
            if first.kind == "min_pulse_width":
                pin = f"{first.pin} {'high' if high else 'low'} pulse"
                reference = "n/a"
                slews = ["n/a", slews[0]]
            else:
                pin = f"{first.pin} {'rise' if high else 'fall'}"
                edge = "rise" if first.kind.endswith("_rising") else "fall"
                reference = f"{first.related} {edge}"
            if first.when:
                pin += f" when {first.when}"
            rows.append([CHECKS.get(family, first.kind.replace("_", " ")), pin, reference, *slews]
                        + [figure(tables[library.corner].at(0, 0 if spot[1] is not None else None)
                                  * 1000) for library in libraries])
    if not rows:
        return []
    header = ["Check", "Pin", "Reference", "Reference slew (ps)", "Pin slew (ps)"]
    lines = ["## Constraints", "",
             f"Checks in ps at the fastest grid point of each table, {sources(libraries)}:", "",
             table(header + [f"{library.corner} (ps)" for library in libraries], rows)]
    if any(found[libraries[0].corner].kind in flop.RELEASES for found in checks.values()):
        widths = ", ".join(f"{times:g}" for times in flop.SHORT_RESETS[:-1])
        lines += ["", "Recovery and removal hold after a settled reset and after one RESET_B "
                  f"low pulse of {widths} or {flop.SHORT_RESETS[-1]:g} times the RESET_B pulse "
                  "width with Q = 1 stored before it (`doc/characterisation.md`, section "
                  "Recovery and removal after a short reset)."]
    return lines


def clock_section(cell, libraries, corners, folder, study_folder, extracted):
    if not cell.clocks:
        return []
    if len(cell.clocks) != 1:
        raise DatasheetError(f"{cell.name} has {len(cell.clocks)} clock pins; the sweep "
                             "covers one")
    clock = cell.clocks[0].name
    sweep = clock_slew(folder, cell.name)
    where = shown_path(sweep["path"])
    limit, beyond, label, edge = shortest(sweep["rows"])
    stated, stated_beyond = sweep["stated"]
    if not math.isclose(stated, limit, rel_tol=1e-9) or stated_beyond != beyond:
        raise DatasheetError(f"{where}: the stated shortest limit {stated:g} ns is not the "
                             f"least of its conditions, {limit:g} ns at {label} CLK {edge}")
    capped = sweep["max_transition"]
    rounded = math.floor(limit * 100 + 1e-6) / 100
    if not math.isclose(capped, min(rounded, SLEWS[-1]), rel_tol=1e-9):
        raise DatasheetError(f"{where}: max_transition {capped:g} ns is not the shortest limit "
                             f"{limit:g} ns rounded down to 10 ps and capped at {SLEWS[-1]:g} ns")
    for library in libraries:
        found = corners[library.corner].pin(clock).max_transition
        if found is None or not math.isclose(found, capped, rel_tol=1e-6):
            raise DatasheetError(f"{shown_path(library.path)}: {cell.name}/{clock} max_transition "
                                 f"is {found}, but {where} gives {capped:g} ns")

    # hold the study to the same netlist and to the search
    study = clock_slew_study(study_folder, extracted, cell.name)
    agree(sweep, study)

    def shown(value, past, _=None):
        return f"at least {value:.3f}" if past else f"{value:.3f}"

    def rows(found):
        return [[label, shown(*edges["rise"]), shown(*edges["fall"])]
                for _, label, edges in found["rows"]]

    def passed_at_the_end(found):
        if any(past for _, _, edges in found["rows"] for _, past, _ in edges.values()):
            return (f" An entry marked at least passed at the slow end of the search "
                    f"({found['range'][1]:g} ns), so the real limit lies beyond it.")
        return ""

    header = ["Condition", f"{clock} rise (ns)", f"{clock} fall (ns)"]
    lines = ["## Clock slew", "",
             f"The cell keeps toggling correctly with one slow {clock} edge up to the limit "
             f"below, in ns from 20 % to 80 %. The other edge stays fast. The limits are "
             f"from `{where}`, written by {CLOCK_SLEW}.{passed_at_the_end(sweep)}",
             "", table(header, rows(sweep)), "",
             f"The shortest limit is {shown(limit, beyond)} ns, for a slow {clock} {edge} at "
             f"{label}."]
    if capped < rounded:
        lines[-1] += (f" Both Liberty files give {clock} a max_transition of {capped:g} ns, "
                      f"the slowest slew of the characterised tables, because timing tools "
                      f"would have to extrapolate the tables beyond it.")
    else:
        lines[-1] += (f" Both Liberty files give {clock} a max_transition of {capped:g} ns, "
                      f"which is this limit rounded down to 10 ps.")
    lines[-1] += f" You must keep the {clock} slew below it at every corner."

    # cite the study for slower edges
    state = "" if study["clean"] else " from a tree with uncommitted changes"
    lines += ["",
              f"For slower edges, the study `{shown_path(study['path'])}` runs the same search "
              f"from {study['range'][0]:g} ns to {study['range'][1]:g} ns on the same extracted "
              f"netlist. It was run at commit {study['commit']}{state}, and "
              f"{CLOCK_SLEW_STUDY} renews it.{passed_at_the_end(study)}",
              "", table(header, rows(study))]
    return lines


def corner_tables(found, libraries, kind, missing):
    """One kind of table from the same group at every corner"""
    tables = {}
    for library in libraries:
        if kind not in found[library.corner].tables:
            raise DatasheetError(f"{shown_path(library.path)}: {missing}")
        tables[library.corner] = found[library.corner].tables[kind]
    return tables


def grid_index(values, value, where):
    for index, found in enumerate(values):
        if math.isclose(found, value, rel_tol=1e-6, abs_tol=1e-9):
            return index
    raise DatasheetError(f"{where} has no grid point at {value:g}")


def value_at(found, slew, load, where):
    i = grid_index(found.index_1, slew, f"{where}, slew")
    j = grid_index(found.index_2, load, f"{where}, load")
    return found.at(i, j)


def compare_section(cell, kit_name, libraries, corners, kits, kit_cells, size, count_folder):
    first = libraries[0].corner

    # find each arc of the kit file in both corners of both cells
    groups, compared = {}, set()
    for arc in kit_cells[kits[0].corner].arcs:
        pairs = []
        for library, other_library in zip(libraries, kits):
            mine = next((item for item in corners[library.corner].arcs if item.key == arc.key),
                        None)
            other = next((item for item in kit_cells[other_library.corner].arcs
                          if item.key == arc.key), None)
            if mine is None:
                raise DatasheetError(f"{shown_path(library.path)}: {cell.name} has no arc "
                                     f"{arc.name}, which the kit file gives for {kit_name}")
            if other is None:
                raise DatasheetError(f"{shown_path(other_library.path)}: {kit_name} has no arc "
                                     f"{arc.name}")
            pairs.append((library, other_library, mine, other))
        compared.add(arc.key)

        # read both cells at the kit's grid points
        for kind, label in DELAY_FIGURES.items():
            if kind not in arc.tables:
                continue
            grid = tuple((slew, load) for slew in arc.tables[kind].index_1
                         for load in arc.tables[kind].index_2)
            for library, other_library, mine, other in pairs:
                if kind not in mine.tables or kind not in other.tables:
                    raise DatasheetError(f"{arc.name}: {kind} is missing at {library.corner}")
                entries = []
                for slew, load in grid:
                    own = value_at(mine.tables[kind], slew, load,
                                   f"{cell.name} {kind} of {arc.name} at {library.corner}")
                    theirs = value_at(other.tables[kind], slew, load,
                                      f"{kit_name} {kind} of {arc.name} at {other_library.corner}")
                    entries.append(f"{figure(own * 1000)} / {figure(theirs * 1000)}")
                groups.setdefault(grid, []).append([arc.name, label, library.corner, *entries])
    if not groups:
        raise DatasheetError(f"{shown_path(kits[0].path)} gives no delay arc of {kit_name} "
                             "to compare")
    kit_files = " and ".join(f"`{shown_path(other_library.path)}`" for other_library in kits)
    lines = [f"## Comparison with {kit_name}", "",
             f"The kit figures are from the same decks on the kit cell's netlist extracted by "
             f"`signoff extract`, in {kit_files}. The cells are compared at the grid points of "
             f"the kit file only. Each entry gives {cell.name} first and {kit_name} second, in "
             f"ps."]
    for grid, rows in groups.items():
        header = ["Arc", "Figure", "Corner"] + [
            f"{point(slew * 1000)} ps, {point(load * 1000)} fF" for slew, load in grid]
        lines += ["", table(header, rows)]
    left = [arc.name for arc in corners[first].arcs if arc.key not in compared]
    if left:
        lines += ["", f"The kit file has no {' or '.join(left)} arc, so "
                  f"{'it is' if len(left) == 1 else 'they are'} not compared."]

    # compare pin capacitance and leakage
    # the data pin of the kit's flip-flop has no counterpart where the data is internal
    reference = kit_cells[kits[0].corner]
    internal = cell.ff is not None and cell.pin(cell.ff.get("next_state", "")) is None
    rows, absent = [], []
    for pin in reference.inputs:
        if corners[first].pin(pin.name) is None and internal and reference.ff and \
                reference.ff.get("next_state") == pin.name:
            absent.append(pin.name)
            continue
        row = [f"{pin.name} capacitance (fF)"]
        for library, other_library in zip(libraries, kits):
            mine = corners[library.corner].pin(pin.name)
            other = kit_cells[other_library.corner].pin(pin.name)
            if mine is None or mine.capacitance is None:
                raise DatasheetError(f"{shown_path(library.path)}: {cell.name} has no input "
                                     f"{pin.name}, which {kit_name} has")
            if other is None:
                raise DatasheetError(f"{shown_path(other_library.path)}: {kit_name} has no pin "
                                     f"{pin.name}")
            row.append(f"{figure(mine.capacitance * 1000)} / {figure(other.capacitance * 1000)}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{shown_path(kits[0].path)} gives no input pin of {kit_name}")
    for label, pick in (("mean", None), ("least", min), ("most", max)):
        row = [f"leakage {label} (pW)"]
        for library, other_library in zip(libraries, kits):
            entry = []
            for found, source in ((corners[library.corner], library),
                                  (kit_cells[other_library.corner], other_library)):
                if pick is None:
                    entry.append(figure(found.leakage))
                elif found.states:
                    entry.append(figure(pick(value for _, value in found.states)))
                else:
                    raise DatasheetError(f"{shown_path(source.path)}: {found.name} lists no "
                                         "leakage states")
            row.append(" / ".join(entry))
        rows.append(row)
    lines += ["", f"Input capacitance and leakage, {cell.name} first, from the same files:", "",
              table(["Figure"] + [library.corner for library in libraries], rows)]
    if absent:
        lines += ["", f"{cell.name} has no {' or '.join(absent)} pin, because its data comes "
                  f"from inside the cell, so the {' and '.join(absent)} capacitance of "
                  f"{kit_name} is not compared."]

    # compare the energy of every event, and of a whole count for a toggle bit
    lines += energy_comparison(cell, kit_name, libraries, corners, kits, kit_cells, absent)
    if toggles(cell):
        lines += count_comparison(cell, kit_name, libraries, corners, kits, kit_cells,
                                  count_folder)

    # compare the area of both LEF files
    _, width, height = size
    kit_lef, kit_width, kit_height = kit_size(kit_name)
    partners = [(name, *kit_size(name)[1:]) for name in KIT_PARTNERS.get(cell.name, ())]
    kit_area = kit_width * kit_height + sum(w * h for _, w, h in partners)
    share = width * height / kit_area * 100
    lines += ["", f"{cell.name} is {um(width)} x {um(height)} um "
              f"({width * height / 1e6:.2f} um2). "
              f"{kit_name} is {um(kit_width)} x {um(kit_height)} um "
              f"({kit_width * kit_height / 1e6:.2f} um2, from the kit's `{kit_lef.name}`)"]
    if partners:
        named = " and ".join(f"{name} ({w * h / 1e6:.2f} um2)" for name, w, h in partners)
        lines[-1] += (f". It needs {named} beside it for the same job, {kit_area / 1e6:.2f} um2 "
                      f"together, and {cell.name} takes {share:.0f} % of that area.")
    else:
        lines[-1] += f", so {cell.name} takes {share:.0f} % of its area."
    return lines


def entry_at(found, spot, where):
    """A table's entry at (slew, load), the load being None for a one-index table"""
    slew, load = spot
    i = grid_index(found.index_1, slew, f"{where}, slew")
    if (found.index_2 is None) != (load is None):
        raise DatasheetError(f"{where} has {'no' if found.index_2 is None else 'a'} load "
                             "index, unlike the kit's table")
    if load is None:
        return found.at(i)
    return found.at(i, grid_index(found.index_2, load, f"{where}, load"))


def energy_comparison(cell, kit_name, libraries, corners, kits, kit_cells, absent):
    """Internal energy of every power group of the kit cell, both cells at both corners"""
    def describe(item):
        return f"the internal power of {item.pin} from {item.related or 'the pin itself'}"

    theirs = matched(kits, kit_cells, lambda found: found.energies, describe)
    mine = matched(libraries, corners, lambda found: found.energies, describe)
    for key, found in mine.items():
        if key not in theirs:
            raise DatasheetError(f"{shown_path(kits[0].path)}: {kit_name} lacks "
                                 f"{describe(found[libraries[0].corner])}, which {cell.name} "
                                 "has")

    # read both cells at the first point of each kit table
    rows, left = [], []
    for key, found in theirs.items():
        first = found[kits[0].corner]
        related = first.related or "itself"
        if key not in mine:
            if first.pin in absent:
                left.append(first.pin)
                continue
            raise DatasheetError(f"{shown_path(libraries[0].path)}: {cell.name} lacks "
                                 f"{describe(first)}, which the kit file gives for {kit_name}")
        own = mine[key][libraries[0].corner]
        if set(own.tables) != set(first.tables):
            raise DatasheetError(f"{cell.name}/{first.pin} from {related} has "
                                 f"{', '.join(sorted(own.tables))}, but {kit_name} has "
                                 f"{', '.join(sorted(first.tables))}")
        for kind in liberty.POWER_KINDS:
            if kind not in first.tables:
                continue
            other = corner_tables(found, kits, kind,
                                  f"{kit_name}/{first.pin} has no {kind} from {related}")
            spot = same_points(f"{kit_name}/{first.pin} {kind} from {related}", other)
            tables = corner_tables(mine[key], libraries, kind,
                                   f"{cell.name}/{first.pin} has no {kind} from {related}")
            entries = []
            for library, reference in zip(libraries, kits):
                own_value = entry_at(tables[library.corner], spot,
                                     f"{cell.name}/{first.pin} {kind} from {related} at "
                                     f"{library.corner}")
                kit_value = entry_at(other[reference.corner], spot, kit_name)
                entries.append(f"{figure(own_value * 1000)} / {figure(kit_value * 1000)}")
            rows.append([event_name(first, kind), first.related or "none",
                         point(spot[0] * 1000),
                         point(spot[1] * 1000) if spot[1] is not None else "n/a", *entries])
    if not rows:
        raise DatasheetError(f"{shown_path(kits[0].path)} gives no internal power of {kit_name}")
    lines = ["", f"Internal energy per event, {cell.name} first, in fJ from the same files, at "
             f"the fastest input slew and, for an output event, the smallest load of the kit "
             f"file. As in the power table, the energy that charges the load is excluded.", "",
             table(["Event", "Related pin", "Slew (ps)", "Load (fF)"]
                   + [f"{library.corner} (fJ)" for library in libraries], rows)]
    if left:
        names = sorted(set(left))
        lines += ["", f"{cell.name} has no {' or '.join(names)} pin, so the "
                  f"{' and '.join(names)} energies of {kit_name} are not compared."]
    if toggles(cell):
        clock = cell.ff.get("clocked_on", "CLK")
        lines += ["", f"Note that the {clock} energies of {cell.name} are measured with "
                  f"RESET_B low, because every rising {clock} edge toggles it, while those of "
                  f"{kit_name} are measured with D equal to Q. Neither is the energy of a "
                  f"count, which is compared below."]
    return lines


def count_comparison(cell, kit_name, libraries, corners, kits, kit_cells, folder):
    """Supply energy of whole counts, the toggle bit against the kit flip-flop as a loop"""
    mine = count_energy(folder, cell.name, libraries)
    theirs = count_energy(folder, kit_name, kits)
    for name in ("slew", "period", "load"):
        if not math.isclose(mine[name], theirs[name], rel_tol=1e-9):
            raise DatasheetError(f"{shown_path(mine['path'])} and {shown_path(theirs['path'])} "
                                 f"differ in {name}: {mine[name]:g} and {theirs[name]:g}")
    clock = cell.ff.get("clocked_on", "CLK")
    rows = [[label] + [f"{figure(mine['corners'][library.corner][index])} / "
                       f"{figure(theirs['corners'][reference.corner][index])}"
                       for library, reference in zip(libraries, kits)]
            for index, label in enumerate(("count that sets Q", "count that clears Q", "mean"))]

    # add the charge of the CLK pin, which the clock's driver supplies
    charge, total = [f"{clock} pin, C V2"], [f"mean with the {clock} pin"]
    for library, reference in zip(libraries, kits):
        pins = [found.pin(clock) for found in (corners[library.corner],
                                               kit_cells[reference.corner])]
        if any(pin is None or pin.capacitance is None for pin in pins):
            raise DatasheetError(f"{clock} capacitance of {cell.name} or {kit_name} is missing "
                                 f"at {library.corner}")
        energies = [pin.capacitance * library.vdd ** 2 * 1000 for pin in pins]
        means = [mine["corners"][library.corner][2], theirs["corners"][reference.corner][2]]
        charge.append(" / ".join(figure(value) for value in energies))
        total.append(" / ".join(figure(a + b) for a, b in zip(means, energies)))
    rows += [charge, total]

    load = mine["load"]
    rising = per_corner({library.corner: load * library.vdd ** 2 for library in libraries},
                        lambda value: f"{figure(value)} fJ")
    files = " and ".join(f"`{shown_path(found['path'])}`" for found in (mine, theirs))
    return ["", f"A count is a rising {clock} edge that toggles Q and the falling edge after "
            f"it. The table gives the energy drawn from VDD over one count that sets Q, one "
            f"that clears it and their mean, {cell.name} first and {kit_name} with D tied to "
            f"Q_N outside the cell second, in fJ. Both cells count from reset with "
            f"{point(mine['slew'] * 1000)} ps {clock} edges, a period of {mine['period']:g} ns "
            f"and {point(load)} fF on Q and on Q_N, on their extracted netlists. The figures "
            f"are whole supply energies, so each count includes the C V2 of the output that "
            f"rises in it ({rising}). The driver of {clock} supplies the pin's own charge on "
            f"top, which the last two rows give from the {clock} capacitance of the Liberty "
            f"files. The counts are from {files}, written by {COUNT}.", "",
            table(["Figure"] + [f"{library.corner} (fJ)" for library in libraries], rows)]


def interpolated(found, slew, load, where):
    """Bilinear value of a delay table inside its grid; a point outside it is refused"""
    def bracket(values, value, axis):
        if not values[0] - 1e-12 <= value <= values[-1] + 1e-12:
            raise DatasheetError(f"{where}: {axis} {value:g} lies outside the table "
                                 f"({values[0]:g} to {values[-1]:g})")
        for k in range(len(values) - 1):
            if value <= values[k + 1] + 1e-12:
                return k, (value - values[k]) / (values[k + 1] - values[k])
        return len(values) - 2, 1.0

    i, x = bracket(found.index_1, slew, "slew")
    j, y = bracket(found.index_2, load, "load")
    low = found.at(i, j) * (1 - y) + found.at(i, j + 1) * y
    high = found.at(i + 1, j) * (1 - y) + found.at(i + 1, j + 1) * y
    return low * (1 - x) + high * x


def chained_slew(found, load, where, rounds=20):
    """Q_N's transition when it is also the slew of the CLK edge that makes it"""
    slew = found.index_1[0]
    for _ in range(rounds):
        following = interpolated(found, slew, load, where)
        following = max(following, found.index_1[0])
        if math.isclose(following, slew, rel_tol=1e-6, abs_tol=1e-9):
            return following
        slew = following
    raise DatasheetError(f"{where}: the chained slew does not settle in {rounds} rounds")


def chain_section(cell, libraries, corners):
    """Q_N of a toggle bit clocking the next bit's CLK against the CLK max_transition"""
    stored, inverse = ((cell.ff or {}).get("names", "") + ",").split(",")[:2]
    if not cell.ff or cell.ff.get("next_state") != inverse:
        return []
    clock = cell.ff.get("clocked_on", "")
    rows = []
    for library in libraries:
        found = corners[library.corner]
        pin = found.pin(clock)
        output = next((item for item in found.pins if item.function == inverse), None)
        if pin is None or pin.capacitance is None or pin.max_transition is None or output is None:
            raise DatasheetError(f"{shown_path(library.path)}: {cell.name} needs {clock} with a "
                                 f"capacitance and a max_transition, and an output of {inverse}")
        arc = next((item for item in found.arcs if item.pin == output.name
                    and item.related == clock and item.kind == "rising_edge"), None)
        if arc is None:
            raise DatasheetError(f"{shown_path(library.path)}: {cell.name} has no arc from "
                                 f"{clock} to {output.name}")
        load = pin.capacitance + NEXT_BIT_WIRE
        edges = []
        for kind in ("rise_transition", "fall_transition"):
            if kind not in arc.tables:
                raise DatasheetError(f"{shown_path(library.path)}: {arc.name} has no {kind}")
            edges.append(chained_slew(arc.tables[kind], load,
                                      f"{cell.name} {arc.name} {kind} at {library.corner}"))
        worst = max(edges)
        rows.append([library.condition, figure(load * 1000), figure(edges[0] * 1000),
                     figure(edges[1] * 1000), figure(pin.max_transition * 1000),
                     f"{worst / pin.max_transition * 100:.0f} %"])
    return ["## Driving the next bit", "",
            f"In a ripple counter {output.name} of one bit clocks {clock} of the next, so its "
            f"edges must stay well inside the {clock} max_transition. The table gives "
            f"{output.name}'s transitions into one {clock} pin of the cell and "
            f"{figure(NEXT_BIT_WIRE * 1000)} fF of routed wire, read from the Liberty tables by "
            f"linear interpolation. Each transition is taken at the {clock} slew that it "
            f"produces itself, as along a chain of bits, {sources(libraries)}.", "",
            table(["Corner", "Load (fF)", f"{output.name} rise (ps)", f"{output.name} fall (ps)",
                   f"{clock} max_transition (ps)", "Slower edge of the limit"], rows)]


# Pages

def drawn_layers(gds):
    """The picture's layers that hold shapes in the cell, in the picture's order"""
    import klayout.db as db
    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{shown_path(gds)} is missing; run make cells")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = []
    for name in PICTURE_LAYERS:
        index = layout.find_layer(*kit.layer(name))
        if index is not None and not top.begin_shapes_rec(index).at_end():
            found.append(name)
    if "prBoundary.boundary" not in found:
        raise DatasheetError(f"{shown_path(gds)} has no cell boundary")
    return found


def page(cell_name, libraries, kits, lef_folder, gds_folder, clock_folder, count_folder,
         study_folder, extracted):
    if cell_name not in KIT_CELLS:
        raise DatasheetError(f"no kit cell is named for {cell_name}; add it to KIT_CELLS in "
                             "adtally.datasheet")
    corners = {library.corner: load_cell(library, cell_name) for library in libraries}
    cell = corners[libraries[0].corner]

    # hold every corner to the same pins and to the LEF's area
    names = [pin.name for pin in cell.pins]
    for library in libraries[1:]:
        others = [pin.name for pin in corners[library.corner].pins]
        if others != names:
            raise DatasheetError(f"{shown_path(library.path)}: {cell_name} has pins "
                                 f"{', '.join(others) or 'none'}, not {', '.join(names) or 'none'}")
    size = cell_size(lef_folder, cell_name)
    lef_path, width, height = size
    area = width * height / 1e6
    for library in libraries:
        found = corners[library.corner].area
        if not math.isclose(found, area, rel_tol=1e-5):
            raise DatasheetError(f"{shown_path(library.path)}: {cell_name} area {found:g} is not "
                                 f"the LEF area {area:g} um2 of {shown_path(lef_path)}")

    # head the page with the function, the picture and the size
    gds = Path(gds_folder) / f"{cell_name}.gds"
    layers = [LAYER_NAMES[name] for name in drawn_layers(gds) if name != "Metal1.text"]
    layers.append(LAYER_NAMES["Metal1.text"])
    sites = width / Template().site_width
    lines = [f"<!-- Generated by `{COMMAND}`; do not edit by hand. -->",
             f"# {cell_name}", "",
             function_text(cell), "",
             f"![Layout of {cell_name}]({cell_name}.png)", "",
             f"The cell is {um(width)} um wide ({sites:g} site{'' if sites == 1 else 's'}) and {um(height)} um high, "
             f"{area:.2f} um2, from `{shown_path(lef_path)}`, written by `adtally build`. The "
             f"picture is drawn from `{shown_path(gds)}` in the kit's layer colours and shows "
             f"{', '.join(layers[:-1])} and {layers[-1]}.", ""]

    # add the sections a cell with pins needs
    lines += pin_section(cell, libraries, corners) + [""]
    if cell.pins:
        lines += delay_section(cell, libraries, corners) + [""]
    lines += power_section(cell, libraries, corners) + [""]
    for section in (check_section(cell, libraries, corners),
                    clock_section(cell, libraries, corners, clock_folder, study_folder,
                                  extracted),
                    chain_section(cell, libraries, corners)):
        if section:
            lines += section + [""]

    # compare with the kit cell
    kit_name = KIT_CELLS[cell_name]
    if kit_name is None:
        lines += ["## Comparison with the kit", "",
                  "The kit has no cell of this kind, so there is no comparison.", ""]
        return "\n".join(lines)
    kit_cells = {}
    for reference, library in zip(kits(), libraries):
        if not reference.has(kit_name):
            raise DatasheetError(f"{shown_path(reference.path)} has no cell {kit_name}")
        if (library.vdd, library.temp) != (reference.vdd, reference.temp):
            raise DatasheetError(f"{shown_path(reference.path)} is at {reference.condition}, but "
                                 f"{shown_path(library.path)} is at {library.condition}")
        kit_cells[reference.corner] = load_cell(reference, kit_name)
    lines += compare_section(cell, kit_name, libraries, corners, kits(), kit_cells, size,
                             count_folder) + [""]
    return "\n".join(lines)


def picture(gds, out):
    import klayout.lay as lay
    gds = Path(gds)
    if not gds.is_file():
        raise DatasheetError(f"{shown_path(gds)} is missing; run make cells")
    view = lay.LayoutView()
    for name, value in VIEW_SETTINGS.items():
        view.set_config(name, value)
    index = view.load_layout(str(gds), False)
    view.load_layer_props(str(kit.klayout_tech() / "sg13g2.lyp"), index, False)
    view.max_hier()

    # show only the drawing layers of the page
    shown = set()
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = node.name in PICTURE_LAYERS
        if node.visible:
            shown.add(node.name)
        layer.next()
    if "prBoundary.boundary" not in shown:
        raise DatasheetError("the kit's layer properties have no prBoundary.boundary")

    # frame the cell with a margin of a tenth of its height
    box = view.cellview(index).cell.dbbox()
    box = box.enlarged(box.height() / 10, box.height() / 10)
    scale = PICTURE_SIZE / max(box.width(), box.height())
    view.save_image_with_options(str(out), round(box.width() * scale),
                                 round(box.height() * scale), 0, 1, 0, box, False)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("cells", nargs="*", help="cells to write; every library cell with a "
                        "Liberty entry when none are given")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheets"))
    parser.add_argument("--lib", default=str(ROOT / "lib"),
                        help="folder of the corner Liberty files")
    parser.add_argument("--kit-lib", default=str(ROOT / "build" / "kit"),
                        help="folder of the kit cells' Liberty files")
    parser.add_argument("--lef", default=str(ROOT / "build" / "lef"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    parser.add_argument("--clock-slew", default=str(ROOT / "build" / "clock_slew"))
    parser.add_argument("--clock-slew-study", default=str(clockslew.STUDIES),
                        help="folder of the committed clock-slew studies")
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"),
                        help="folder of the extracted netlists that the studies must match")
    parser.add_argument("--count-energy", default=str(ROOT / "build" / "count_energy"),
                        help="folder of the energy-per-count records")
    parser.add_argument("--config", default=str(CONFIG))
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)

    try:
        # open both corners of the project and, when a page needs them, of the kit
        libraries = [open_library(Path(arguments.lib) / own, corner, CHARACTERISER,
                                  f"it is written by {CHARACTERISER.strip('`')}")
                     for corner, (own, _) in CORNERS.items()]
        opened = []

        def kits():
            if not opened:
                opened.extend(open_library(
                    Path(arguments.kit_lib) / other, corner, CHARACTERISER,
                    f"it is written by {CHARACTERISER.strip('`')} on the kit cells, and "
                    "without it the comparison cannot be made")
                    for corner, (_, other) in CORNERS.items())
            return opened

        # choose the cells
        listed = library_cells(arguments.config)
        if arguments.cells:
            for name in arguments.cells:
                if name not in listed:
                    raise DatasheetError(f"{name} is not in the [library] cells of "
                                         f"{shown_path(arguments.config)}")
                for library in libraries:
                    if not library.has(name):
                        raise DatasheetError(f"{shown_path(library.path)} has no cell {name}")
            cells = arguments.cells
        else:
            cells = []
            for name in listed:
                present = [library for library in libraries if library.has(name)]
                if not present:
                    print(f"datasheet: {name} has no Liberty entry, no page", flush=True)
                elif len(present) < len(libraries):
                    absent = next(library for library in libraries if library not in present)
                    raise DatasheetError(f"{shown_path(absent.path)} has no cell {name}, "
                                         f"which {shown_path(present[0].path)} has")
                else:
                    cells.append(name)
            if not cells:
                raise DatasheetError("no library cell has a Liberty entry")

        # write every page before any file, so a failure leaves the old set whole
        pages = {}
        for name in cells:
            print(f"datasheet: {name}", flush=True)
            pages[name] = page(name, libraries, kits, arguments.lef, arguments.gds,
                               arguments.clock_slew, arguments.count_energy,
                               arguments.clock_slew_study, arguments.extracted)
        out.mkdir(parents=True, exist_ok=True)
        for name, text in pages.items():
            (out / f"{name}.md").write_text(text)
            picture(Path(arguments.gds) / f"{name}.gds", out / f"{name}.png")
            print(f"datasheet: wrote {out / name}.md and .png", flush=True)
    except (DatasheetError, lef.LefError, kit.KitError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
