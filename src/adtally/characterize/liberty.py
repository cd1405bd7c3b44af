"""Liberty model, writer and reader"""

from dataclasses import dataclass, field
import math
import re


class LibertyError(ValueError):
    pass


# Units are the kit's (ns, pF, V, uA, pW, and pJ for internal energy). Delay and slew
# tables must rise with the load, and one that does not is refused.
RISES_WITH_LOAD = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAY_KINDS = RISES_WITH_LOAD
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")
POWER_KINDS = ("rise_power", "fall_power")

THRESHOLDS = {
    "input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
    "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
    "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
    "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
    "slew_derate_from_library": 1,
}

# template name: (variable_1, variable_2 or None)
TEMPLATES = {
    "delay_template": ("input_net_transition", "total_output_net_capacitance"),
    "constraint_template": ("related_pin_transition", "constrained_pin_transition"),
    "mpw_template": ("related_pin_transition", None),
    "energy_template": ("input_transition_time", "total_output_net_capacitance"),
    "passive_energy_template": ("input_transition_time", None),
}
POWER_TEMPLATES = ("energy_template", "passive_energy_template")


@dataclass
class Table:
    template: str
    index_1: list
    values: list           # a list of rows, or one row for a one-index table
    index_2: list | None = None

    def __post_init__(self):
        if self.template not in TEMPLATES:
            raise LibertyError(f"unknown table template {self.template!r}")
        two = TEMPLATES[self.template][1] is not None
        if two != (self.index_2 is not None):
            raise LibertyError(f"{self.template} takes {'two indexes' if two else 'one index'}")
        rows = self.values if two else [self.values]
        if two and len(rows) != len(self.index_1):
            raise LibertyError(f"{len(rows)} rows for {len(self.index_1)} points of index_1")
        width = len(self.index_2) if two else len(self.index_1)
        for row in rows:
            if len(row) != width:
                raise LibertyError(f"a row of {len(row)} values for {width} index points")
            for value in row:
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise LibertyError(f"a table value {value!r} is not a finite number")
        for index in (self.index_1, self.index_2 or []):
            if any(b <= a for a, b in zip(index, index[1:])):
                raise LibertyError(f"index {index} does not rise")

    def rows(self):
        return self.values if self.index_2 is not None else [self.values]

    def at(self, i, j=None):
        return self.values[i][j] if self.index_2 is not None else self.values[i]


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    tables: dict
    timing_sense: str | None = None
    when: str | None = None


@dataclass
class Power:
    tables: dict
    related_pin: str | None = None
    when: str | None = None


@dataclass
class Pin:
    name: str
    direction: str
    function: str | None = None
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    clock: bool = False
    max_transition: float | None = None
    max_capacitance: float | None = None
    nextstate_type: str | None = None
    timings: list = field(default_factory=list)
    powers: list = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    pins: list = field(default_factory=list)
    leakage: list = field(default_factory=list)    # (when, pW)
    ff: dict | None = None                          # {"names": (IQ, IQN), "clocked_on": ..}
    footprint: str | None = None
    physical: bool = False                          # a tap or fill: no pins, no logic
    comment: str | None = None


@dataclass
class Library:
    name: str
    process: str
    vdd: float
    temp: float
    cells: list
    comment: str = ""


def _number(value):
    text = f"{value:.6g}"
    if text in ("-0", "-0.0"):
        text = "0"
    return text


def _list(values):
    return ", ".join(_number(v) for v in values)


def _quoted(text):
    return '"' + text + '"'


def _table_lines(kind, table, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({table.template}) {{",
             f'{pad}  index_1 ("{_list(table.index_1)}");']
    if table.index_2 is not None:
        lines.append(f'{pad}  index_2 ("{_list(table.index_2)}");')
    rows = table.rows()
    lines.append(f"{pad}  values ( \\")
    for n, row in enumerate(rows):
        end = ", \\" if n < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{_list(row)}"{end}')
    lines.append(f"{pad}  );")
    lines.append(f"{pad}}}")
    return lines


def _check_monotonic(cell, pin, timing, kind, table):
    if kind not in RISES_WITH_LOAD:
        return
    for row in table.rows():
        if any(b < a for a, b in zip(row, row[1:])):
            raise LibertyError(f"{cell}/{pin}: {kind} from {timing} falls as the load grows: {row}")


def write(library):
    """Liberty text of a library"""
    out = [f"/* {library.comment} */" if library.comment else "",
           f"library ({library.name}) {{",
           "  delay_model : table_lookup;",
           "  capacitive_load_unit (1,pf);",
           '  current_unit : "1uA";',
           '  leakage_power_unit : "1pW";',
           '  time_unit : "1ns";',
           '  voltage_unit : "1V";',
           "  default_fanout_load : 1;",
           "  default_inout_pin_cap : 0.002;",
           "  default_input_pin_cap : 0.002;",
           "  default_output_pin_cap : 0;",
           "  default_leakage_power_density : 0;",
           "  default_cell_leakage_power : 0;"]
    out += [f"  {name} : {value};" for name, value in THRESHOLDS.items()]
    out += ["  nom_process : 1;",
            f"  nom_temperature : {_number(library.temp)};",
            f"  nom_voltage : {_number(library.vdd)};",
            f"  operating_conditions ({library.name}) {{",
            "    process : 1;",
            f"    temperature : {_number(library.temp)};",
            f"    voltage : {_number(library.vdd)};",
            "  }",
            f"  default_operating_conditions : {library.name};"]
    for name, (first, second) in TEMPLATES.items():
        kind = "power_lut_template" if name in POWER_TEMPLATES else "lu_table_template"
        out.append(f"  {kind} ({name}) {{")
        out.append(f"    variable_1 : {first};")
        if second:
            out.append(f"    variable_2 : {second};")
        out.append("  }")
    for cell in library.cells:
        out += _cell_lines(cell)
    out.append("}")
    return "\n".join(line for line in out if line != "" or False) + "\n"


def _cell_lines(cell):
    out = []
    if cell.comment:
        out.append(f"  /* {cell.comment} */")
    out.append(f"  cell ({cell.name}) {{")
    out.append(f"    area : {_number(cell.area)};")
    if cell.footprint:
        out.append(f"    cell_footprint : {_quoted(cell.footprint)};")
    if cell.physical:
        out += ["    dont_touch : true;", "    dont_use : true;"]
    if cell.leakage:
        mean = sum(value for _, value in cell.leakage) / len(cell.leakage)
        out.append(f"    cell_leakage_power : {_number(mean)};")
        for when, value in cell.leakage:
            out += ["    leakage_power () {",
                    f"      value : {_number(value)};",
                    f"      when : {_quoted(when)};",
                    "    }"]
    elif cell.physical:
        out.append("    cell_leakage_power : 0;")
    for pin in cell.pins:
        out += _pin_lines(cell, pin)
    if cell.ff:
        names = ",".join(cell.ff["names"])
        out.append(f"    ff ({names}) {{")
        for key in ("clear", "preset", "clocked_on", "next_state"):
            if key in cell.ff:
                out.append(f"      {key} : {_quoted(cell.ff[key])};")
        out.append("    }")
    out.append("  }")
    return out


def _pin_lines(cell, pin):
    out = [f"    pin ({pin.name}) {{", f"      direction : {_quoted(pin.direction)};"]
    if pin.clock:
        out.append("      clock : true;")
    if pin.function:
        out.append(f"      function : {_quoted(pin.function)};")
    if pin.nextstate_type:
        out.append(f"      nextstate_type : {_quoted(pin.nextstate_type)};")
    for name in ("capacitance", "rise_capacitance", "fall_capacitance",
                 "max_transition", "max_capacitance"):
        value = getattr(pin, name)
        if value is not None:
            out.append(f"      {name} : {_number(value)};")
    for timing in pin.timings:
        out.append("      timing () {")
        out.append(f"        related_pin : {_quoted(timing.related_pin)};")
        if timing.when:
            out.append(f"        when : {_quoted(timing.when)};")
        if timing.timing_sense:
            out.append(f"        timing_sense : {timing.timing_sense};")
        out.append(f"        timing_type : {timing.timing_type};")
        for kind, table in timing.tables.items():
            _check_monotonic(cell.name, pin.name, timing.timing_type, kind, table)
            out += _table_lines(kind, table, 8)
        out.append("      }")
    for power in pin.powers:
        out.append("      internal_power () {")
        if power.related_pin:
            out.append(f"        related_pin : {_quoted(power.related_pin)};")
        if power.when:
            out.append(f"        when : {_quoted(power.when)};")
        for kind, table in power.tables.items():
            out += _table_lines(kind, table, 8)
        out.append("      }")
    out.append("    }")
    return out


# --- reader -----------------------------------------------------------------

@dataclass
class Group:
    kind: str
    name: str
    attributes: dict = field(default_factory=dict)    # simple attributes, text
    complex: dict = field(default_factory=dict)       # name: [argument texts]
    groups: list = field(default_factory=list)

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [g for g in self.groups if g.kind == kind and (name is None or g.name == name)]
        if len(found) != 1:
            what = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({self.name}): {len(found)} groups {what}, not one")
        return found[0]


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))',
                   re.S)


def _tokens(text):
    position = 0
    while True:
        match = TOKEN.match(text, position)
        if match is None or match.end() == position:
            rest = text[position:].strip()
            if rest:
                line = text.count("\n", 0, position) + 1
                raise LibertyError(f"line {line}: cannot read {rest[:30]!r}")
            return
        position = match.end()
        if match[1] or match[4]:
            continue
        yield match[2] or match[3] or match[5], text.count("\n", 0, match.start()) + 1


def parse(text):
    """The top group of a Liberty text"""
    tokens = list(_tokens(text))
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(tokens):
            raise LibertyError(f"the text ends inside a group (expected {expected or 'more'})")
        token, line = tokens[position]
        if expected is not None and token != expected:
            raise LibertyError(f"line {line}: expected {expected!r}, found {token!r}")
        position += 1
        return token

    def group_body(group):
        while True:
            token = take()
            if token == "}":
                return group
            name = token
            mark = take()
            if mark == ":":
                parts = []
                while tokens[position][0] != ";":
                    parts.append(take())
                take(";")
                group.attributes[name] = " ".join(parts).strip('"')
            elif mark == "(":
                arguments = []
                while tokens[position][0] != ")":
                    token = take()
                    if token != ",":
                        arguments.append(token.strip('"'))
                take(")")
                if tokens[position][0] == "{":
                    take("{")
                    group.groups.append(group_body(Group(name, ",".join(arguments))))
                else:
                    take(";")
                    group.complex[name] = arguments
            else:
                raise LibertyError(f"line {tokens[position - 1][1]}: {name!r} followed by {mark!r}")

    take("library")
    take("(")
    name = take()
    take(")")
    take("{")
    top = group_body(Group("library", name))
    if position != len(tokens):
        raise LibertyError(f"line {tokens[position][1]}: text after the library's end")
    return top


def numbers(text, where):
    values = []
    for item in text.replace("\\", " ").split(","):
        item = item.strip()
        try:
            value = float(item)
        except ValueError:
            raise LibertyError(f"{where}: {item!r} is not a number") from None
        if not math.isfinite(value):
            raise LibertyError(f"{where}: {item!r} is not a finite number")
        values.append(value)
    return values


def read_table(group, where):
    """A Table from a parsed table group"""
    if "index_1" not in group.complex or "values" not in group.complex:
        raise LibertyError(f"{where}: {group.kind} lacks index_1 or values")
    index_1 = numbers(group.complex["index_1"][0], f"{where} index_1")
    index_2 = (numbers(group.complex["index_2"][0], f"{where} index_2")
               if "index_2" in group.complex else None)
    rows = [numbers(row, f"{where} values") for row in group.complex["values"]]
    try:
        return Table(group.name, index_1, rows if index_2 is not None else rows[0], index_2)
    except LibertyError as error:
        raise LibertyError(f"{where}: {error}") from None


def timings(top, cell_name):
    """Every timing group of a cell as (pin, Group, {kind: Table}), tables checked"""
    cell = top.one("cell", cell_name)
    found = []
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            kind_of = timing.attributes.get("timing_type", "combinational")
            where = f"{cell_name}/{pin.name} {kind_of} from {timing.attributes.get('related_pin')}"
            tables = {table.kind: read_table(table, where) for table in timing.groups}
            if not tables:
                raise LibertyError(f"{where}: no table")
            for kind, table in tables.items():
                _check_monotonic(cell_name, pin.name, kind_of, kind, table)
            found.append((pin.name, timing, tables))
    return found
