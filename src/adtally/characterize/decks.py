"""ngspice decks of characterisation points"""

from dataclasses import dataclass, field
import math
import re

from adtally.characterize.pool import Deck

# largest time step (ns)
MAX_STEP = 0.005
# 20 % to 80 % is 0.6 of a straight ramp
RAMP_PER_SLEW = 1 / 0.6
FAST_SLEW = 0.0186


class DeckError(ValueError):
    pass


def ports(netlist, cell):
    """Port names of a cell's subcircuit, in order"""
    lines = netlist.replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise DeckError(f"no subcircuit {cell} in its netlist")


@dataclass
class Wave:
    """An input's level over time: a start level and centred transitions"""
    start: int
    edges: list = field(default_factory=list)      # (time of 50 %, new level, slew) in ns

    def to(self, time, level, slew=FAST_SLEW):
        self.edges.append((time, level, slew, None))
        return self

    def pulse(self, time, width, slew):
        """Leave the present level at `time` and come back `width` later, both at 50 %

        A pulse narrower than its ramp is a runt triangle with the same slopes, so
        its 50 % width is still `width`.
        """
        level = self.edges[-1][1] if self.edges else self.start
        self.edges.append((time, 1 - level, slew, width))
        return self

    def pwl(self, vdd):
        points = [(0.0, self.start * vdd)]
        level = self.start
        for time, new, slew, width in self.edges:
            full = slew * RAMP_PER_SLEW
            if time - full / 2 <= points[-1][0]:
                raise DeckError(f"an edge at {time:g} ns overlaps the one before it")
            if width is None:
                points += [(time - full / 2, level * vdd), (time + full / 2, new * vdd)]
                level = new
            elif width >= full:
                points += [(time - full / 2, level * vdd), (time + full / 2, new * vdd),
                           (time + width - full / 2, new * vdd),
                           (time + width + full / 2, level * vdd)]
            elif width > 0:
                apex = level + (new - level) * (width + full) / (2 * full)
                points += [(time - full / 2, level * vdd), (time + width / 2, apex * vdd),
                           (time + width + full / 2, level * vdd)]
            else:
                raise DeckError(f"a pulse of {width:g} ns")
        points.append((1e6, level * vdd))
        return " ".join(f"{t * 1e-9:.9g} {v:.6g}" for t, v in points)


@dataclass
class Point:
    """One transient: the input waves, the loads and what to measure"""
    name: str
    waves: dict
    loads: dict                 # output pin: pF
    stop: float                 # ns
    measures: list = field(default_factory=list)

    def delay(self, figure, pin, pin_edge, pin_after, out, out_edge, out_after, vdd):
        """50 % of an input edge to 50 % of the output edge after it, and the output's 20-80 % slew"""
        half = vdd / 2
        self.measures.append(
            f"meas tran {figure}_delay trig v({pin}) val={half:.6g} td={pin_after:.6g}n "
            f"{pin_edge}=1 targ v({out}) val={half:.6g} td={out_after:.6g}n {out_edge}=1")
        low, high = (0.2 * vdd, 0.8 * vdd) if out_edge == "rise" else (0.8 * vdd, 0.2 * vdd)
        self.measures.append(
            f"meas tran {figure}_slew trig v({out}) val={low:.6g} td={out_after:.6g}n "
            f"{out_edge}=1 targ v({out}) val={high:.6g} td={out_after:.6g}n {out_edge}=1")

    def charge(self, figure, source, start, end):
        self.measures.append(f"meas tran {figure} integ i({source}) from={start:.6g}n to={end:.6g}n")

    def level(self, figure, node, time):
        self.measures.append(f"meas tran {figure} find v({node}) at={time:.6g}n")

    def extreme(self, figure, kind, node, start, end):
        self.measures.append(f"meas tran {figure} {kind} v({node}) from={start:.6g}n to={end:.6g}n")

    def mean(self, figure, source, start, end):
        self.measures.append(f"meas tran {figure} avg i({source}) from={start:.6g}n to={end:.6g}n")


NAME = re.compile(r"^[a-z][a-z0-9_]*$")


def deck(name, cell, netlist, corner, points, outputs, nodeset=None):
    """One ngspice deck that runs every point in turn on one netlist"""
    order = ports(netlist, cell)
    if not points:
        raise DeckError(f"{name}: no points")
    inputs = list(points[0].waves)
    supplies = {"VDD": "vdd", "VSS": "vss"}
    for port in order:
        if port not in supplies and port not in inputs and port not in outputs:
            raise DeckError(f"{name}: port {port} of {cell} is neither driven nor loaded")

    lines = ["Vvdd vdd 0 {vdd}",
             "Vvss vss 0 0"]
    for pin in inputs:
        lines.append(f"V{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    lines.append(f"Xdut {' '.join(supplies.get(p, p.lower()) for p in order)} {cell}")
    for pin in outputs:
        lines.append(f"Cload_{pin.lower()} {pin.lower()} 0 1f")
    # seed the operating point of every transient with a stored state
    outer = {port.lower() for port in order}
    for node, volts in (nodeset or {}).items():
        path = node if node in outer else f"xdut.{node}"
        lines.append(f".nodeset v({path})={volts:.6g}")
    lines += [".option method=gear", ".control"]

    for point in points:
        if not NAME.match(point.name):
            raise DeckError(f"{name}: point name {point.name!r}")
        if set(point.waves) != set(inputs):
            raise DeckError(f"{name}: point {point.name} drives {sorted(point.waves)}, "
                            f"not {sorted(inputs)}")
        for pin, wave in point.waves.items():
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {wave.pwl(corner.vdd)} ]")
        for pin in outputs:
            load = point.loads.get(pin, 0.001)
            lines.append(f"alter cload_{pin.lower()} = {load * 1e-12:.6g}")
        # ngspice can fail its last step when the stop time is no whole count of print steps
        lines.append(f"tran 1p {math.ceil(point.stop * 1000) / 1000:.6g}n 0 {MAX_STEP:g}n")
        for measure in point.measures:
            words = measure.split()
            lines.append(" ".join(words[:2] + [f"{point.name}_{words[2]}"] + words[3:]))
        lines.append("destroy all")
    lines += [".endc"]

    needed = tuple(f"{point.name}_{measure.split()[2]}" for point in points
                   for measure in point.measures)
    return Deck(name, "\n".join(lines) + "\n", netlist, corner, needed)


def inner_nodes(netlist, cell):
    """Nets inside a flat extracted cell that are not its ports"""
    outer = {port.lower() for port in ports(netlist, cell)}
    nodes, inside = [], False
    for line in netlist.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("*"):
            continue
        count = {"x": 4, "m": 4, "c": 2, "r": 2, "d": 2, "q": 3}.get(head[0])
        if count is None:
            raise DeckError(f"{cell}: cannot read the netlist line {line.strip()!r}")
        for node in words[1:1 + count]:
            node = node.lower()
            if node not in outer and node not in nodes and node != "0":
                nodes.append(node)
    return nodes


def op_deck(name, cell, netlist, corner, states):
    """One operating point of every state, each a copy of the cell with its own sources

    Each state is (name, {input pin: level}, {inner node or port: volts}); the volts
    seed .nodeset, so a stored state is found again.
    """
    order = ports(netlist, cell)
    vdd = corner.vdd
    lines = []
    prints = []
    for state, levels, guesses in states:
        if not NAME.match(state):
            raise DeckError(f"{name}: state name {state!r}")
        nets = {"VDD": f"{state}_vdd", "VSS": "0"}
        lines.append(f"V{state}_vdd {state}_vdd 0 {{vdd}}")
        power = [f"-{vdd:g} * i(v{state}_vdd)"]
        for pin, level in levels.items():
            net = f"{state}_{pin.lower()}"
            nets[pin] = net
            lines.append(f"V{state}_{pin.lower()} {net} 0 {level * vdd:g}")
            if level:
                power.append(f"-{vdd:g} * i(v{state}_{pin.lower()})")
        for port in order:
            nets.setdefault(port, f"{state}_{port.lower()}")
        lines.append(f"X{state} {' '.join(nets[p] for p in order)} {cell}")
        for node, volts in guesses.items():
            path = f"{state}_{node}" if node.upper() in order else f"x{state}.{node}"
            lines.append(f".nodeset v({path})={volts:.6g}")
        prints.append(f"let {state}_power = {' '.join(power)}")
        prints.append(f"print {state}_power")
        for port in order:
            if port not in levels and port not in ("VDD", "VSS"):
                prints.append(f"let {state}_{port.lower()} = v({state}_{port.lower()})")
                prints.append(f"print {state}_{port.lower()}")
    lines += [".control", "op"] + prints + [".endc"]
    needed = tuple(line.split()[1] for line in prints if line.startswith("print"))
    return Deck(name, "\n".join(lines) + "\n", netlist, corner, needed)
