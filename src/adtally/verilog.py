"""Verilog specify blocks from the Liberty"""

import argparse
from pathlib import Path
import re
import sys

from adtally.characterize import liberty

# the table entry each path delay is taken from: the second input slew and the second load
POINT = (1, 1)
CONSTRAINT_POINT = (0, 0)
SPECIFY = re.compile(r"(^[ \t]*specify[ \t]*\n)(.*?)(^[ \t]*endspecify)", re.S | re.M)


class VerilogError(ValueError):
    pass


def _ps(value):
    return f"{value:.3f}"


def _entry(table, point, where):
    i, j = point
    try:
        return table.at(i, j) if table.index_2 is not None else table.at(i)
    except IndexError:
        raise VerilogError(f"{where}: the table has no entry {point}") from None


def edge_source(top, cell, pin):
    """Polarity and data source of the clocked path to an output, from the ff group

    A flip-flop's outputs follow its data pin. The toggle bit's next state is its own
    inverse, so Q takes the old Q_N and Q_N the old Q, both non-inverting.
    """
    group = top.one("cell", cell)
    flops = group.all("ff")
    if len(flops) != 1:
        raise VerilogError(f"{cell}/{pin}: a clocked path needs one ff group, not {len(flops)}")
    names = [name.strip() for name in flops[0].name.split(",")]
    if len(names) != 2:
        raise VerilogError(f"{cell}: ff ({flops[0].name}) does not name a state and its inverse")
    state, inverse = names
    next_state = flops[0].attributes.get("next_state", "").strip()
    functions = {found.name: found.attributes.get("function", "").strip()
                 for found in group.all("pin")}
    function = functions.get(pin)
    if function not in names:
        raise VerilogError(f"{cell}/{pin}: function {function!r} is neither {state} nor {inverse}")
    if next_state in functions and not functions[next_state]:
        return ("+" if function == state else "-"), next_state
    if next_state == inverse:
        other = [name for name, found in functions.items() if found == names[function == state]]
        if len(other) != 1:
            raise VerilogError(f"{cell}/{pin}: no single output is the other side of the toggle")
        return "+", other[0]
    raise VerilogError(f"{cell}: no Verilog path for next_state {next_state!r}")


def specify_lines(top, cell):
    """Path delays and timing checks of one cell"""
    lines = []
    checks = {}
    for pin, group, tables in liberty.timings(top, cell):
        related = group.attributes.get("related_pin")
        kind = group.attributes.get("timing_type", "combinational")
        where = f"{cell}/{pin} {kind} from {related}"
        if kind in ("combinational", "rising_edge", "clear", "preset"):
            rise = tables.get("cell_rise")
            fall = tables.get("cell_fall")
            if kind == "combinational":
                path = f"({related} => {pin})"
            elif kind == "rising_edge":
                sign, source = edge_source(top, cell, pin)
                path = f"(posedge {related} => ({pin} {sign}: {source}))"
            else:
                level = "1'b0" if kind == "clear" else "1'b1"
                path = f"(negedge {related} => ({pin} +: {level}))"
            if rise is not None and fall is not None:
                delay = f"({_ps(_entry(rise, POINT, where))}, {_ps(_entry(fall, POINT, where))})"
            elif rise is not None or fall is not None:
                delay = _ps(_entry(rise or fall, POINT, where))
            else:
                raise VerilogError(f"{where}: no cell_rise or cell_fall")
            lines.append(f"    {path} = {delay};")
            continue
        if kind == "min_pulse_width":
            continue
        checks[(pin, related, kind)] = max(_entry(table, CONSTRAINT_POINT, where)
                                           for table in tables.values())

    # timing checks
    def take(pin, related, kind):
        return checks.pop((pin, related, kind), None)

    for (pin, related, kind) in list(checks):
        if kind == "setup_rising":
            setup, hold = take(pin, related, kind), take(pin, related, "hold_rising")
            if hold is None:
                raise VerilogError(f"{cell}/{pin}: setup from {related} without hold")
            lines.append(f"    $setuphold(posedge {related}, {pin}, {_ps(setup)}, {_ps(hold)});")
        elif kind == "recovery_rising":
            recovery, removal = take(pin, related, kind), take(pin, related, "removal_rising")
            if removal is None:
                raise VerilogError(f"{cell}/{pin}: recovery from {related} without removal")
            lines.append(f"    $recrem(posedge {pin}, posedge {related}, {_ps(recovery)}, "
                         f"{_ps(removal)});")
    for pin, group, tables in liberty.timings(top, cell):
        if group.attributes.get("timing_type") != "min_pulse_width":
            continue
        for kind, table in tables.items():
            edge = "posedge" if kind == "rise_constraint" else "negedge"
            lines.append(f"    $width({edge} {pin}, {_ps(table.at(0))});")
    leftover = [key for key in checks if key[2] not in ("hold_rising", "removal_rising")]
    if leftover:
        raise VerilogError(f"{cell}: no Verilog check for {leftover}")
    return lines


def rewrite(text, lines, source):
    """A model with its specify block replaced"""
    found = SPECIFY.search(text)
    if found is None:
        if lines:
            raise VerilogError(f"{cell_name(text)}: the model has no specify block for its arcs")
        return text
    body = (f"    // written by python -m adtally.verilog from {Path(source).name},\n"
            "    // delays at 96.6 ps input slew and 23.4 fF load, checks at the fastest slews\n"
            + "\n".join(lines) + "\n")
    return text[:found.start(2)] + body + text[found.end(2):]


def cell_name(text):
    found = re.search(r"^\s*module\s+(\w+)", text, re.M)
    if found is None:
        raise VerilogError("a model without a module")
    return found[1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adtally.verilog")
    parser.add_argument("--lib", default="lib/adtally_tt_1p20V_25C.lib")
    parser.add_argument("--models", default="verilog")
    parser.add_argument("--out", default="build/verilog")
    arguments = parser.parse_args(argv)
    try:
        top = liberty.parse(Path(arguments.lib).read_text())
        cells = {group.name for group in top.all("cell")}
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for model in sorted(Path(arguments.models).glob("*.v")):
            text = model.read_text()
            cell = cell_name(text)
            if cell not in cells:
                raise VerilogError(f"{model}: {cell} is not in {arguments.lib}")
            (out / model.name).write_text(rewrite(text, specify_lines(top, cell), arguments.lib))
            print(f"verilog: wrote {out / model.name}")
    except (OSError, liberty.LibertyError, VerilogError) as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
