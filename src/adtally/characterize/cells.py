"""Characterisation points of each cell"""

from dataclasses import dataclass, field

from adtally.characterize import liberty
from adtally.characterize.decks import FAST_SLEW, RAMP_PER_SLEW, Point, Wave, deck, op_deck

SLEWS = [0.0186, 0.0966, 0.3294, 1.263]         # ns, 20 % to 80 %
LOADS = [0.001, 0.0234, 0.0648, 0.18]           # pF
SIDE_LOAD = 0.001                               # pF on an output that is not measured
BISECTION_STEPS = 8
PUSH_OUT = 0.01                                 # a constraint holds while CLK to Q grows by less
GLITCH = 0.1                                    # of the supply, on an output that must hold
# settling time scale of each process against tt
SLOWER = {"tt": 1.0, "ss": 1.8, "ff": 0.8}


class CharacteriseError(RuntimeError):
    pass


@dataclass
class Context:
    cell: str
    netlist: str
    corner: object
    area: float
    clock_slew: float | None = None     # ns, the CLK max_transition of a clocked cell
    slews: list = field(default_factory=lambda: list(SLEWS))
    loads: list = field(default_factory=lambda: list(LOADS))
    constraints: bool = True
    start: dict | None = None           # committed constraint bounds, to start from
    guesses: dict | None = None         # constraint bounds of another corner, to start from
    guess_process: str = "tt"
    bounds: dict | None = None          # constraint bounds found here

    @property
    def vdd(self):
        return self.corner.vdd

    @property
    def scale(self):
        return SLOWER[self.corner.process]

    def settle(self, load, slew=FAST_SLEW):
        """Time (ns) that an output edge into `load` needs after its input edge starts"""
        return settle_time(load, self.scale, slew)

    def clock_slews(self):
        if self.clock_slew is None:
            raise CharacteriseError(f"{self.cell}: no clock-slew limit to trim the CLK index to")
        kept = [slew for slew in self.slews if slew <= self.clock_slew]
        if len(kept) < 2:
            raise CharacteriseError(f"{self.cell}: the clock-slew limit {self.clock_slew:g} ns "
                                    "leaves fewer than two CLK slews")
        return kept


def ramp(slew):
    return slew * RAMP_PER_SLEW


def settle_time(load, scale, slew=FAST_SLEW):
    """Time (ns) that an output edge into `load` needs after its input edge starts, at a
    corner `scale` times slower than tt"""
    return (0.25 + 16 * load) * scale + slew * RAMP_PER_SLEW


def energy(figures, name, vdd, charged_pf):
    """Internal energy (pJ) of one event: the supply's, less the CV2 it charged

    Leakage over an event window of a few ns is under 0.01 fJ and is left in.
    """
    supplied = -figures[name] * vdd                     # C x V = J
    return (supplied - charged_pf * 1e-12 * vdd ** 2) * 1e12


def table(template, rows, index_1, index_2=None):
    return liberty.Table(template, list(index_1), rows, None if index_2 is None else list(index_2))


# --- inverter ---------------------------------------------------------------

def inverter(ctx, run, tally):
    """Y = !A: delays, slews, energy, capacitance and leakage"""
    vdd = ctx.vdd
    points = []
    for i, slew in enumerate(ctx.slews):
        for j, load in enumerate(ctx.loads):
            settle = ctx.settle(load, slew)
            rise_at = 0.5 + ramp(slew) / 2
            fall_at = rise_at + settle + ramp(slew)
            point = Point(f"p{i}{j}", {"A": Wave(0).to(rise_at, 1, slew).to(fall_at, 0, slew)},
                          {"Y": load}, fall_at + settle)
            point.delay("fall", "a", "rise", 0, "y", "fall", 0, vdd)
            point.delay("rise", "a", "fall", fall_at - ramp(slew), "y", "rise",
                        fall_at - ramp(slew), vdd)
            point.charge("e_fall", "vvdd", rise_at - ramp(slew) / 2 - 0.01, fall_at - ramp(slew))
            point.charge("e_rise", "vvdd", fall_at - ramp(slew) / 2 - 0.01, fall_at + settle)
            point.charge("q_rise", "va", rise_at - ramp(slew) / 2 - 0.01, fall_at - ramp(slew))
            point.charge("q_fall", "va", fall_at - ramp(slew) / 2 - 0.01, fall_at + settle)
            points.append(point)
    states = op_deck(f"{ctx.cell}/{ctx.corner.name}/leakage", ctx.cell, ctx.netlist,
                     ctx.corner, [(f"s{level}", {"A": level}, {}) for level in (0, 1)])
    figures = {}
    for result in run([deck(f"{ctx.cell}/{ctx.corner.name}/a_to_y", ctx.cell, ctx.netlist,
                            ctx.corner, points, ["Y"]), states], tally):
        figures.update(result)

    leakage = {level: figures[f"s{level}_power"] * 1e12 for level in (0, 1)}
    grid = {kind: [[0.0] * len(ctx.loads) for _ in ctx.slews] for kind in
            ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power",
             "fall_power")}
    charges = []
    for i, slew in enumerate(ctx.slews):
        for j, load in enumerate(ctx.loads):
            p = f"p{i}{j}"
            grid["cell_rise"][i][j] = figures[f"{p}_rise_delay"] * 1e9
            grid["rise_transition"][i][j] = figures[f"{p}_rise_slew"] * 1e9
            grid["cell_fall"][i][j] = figures[f"{p}_fall_delay"] * 1e9
            grid["fall_transition"][i][j] = figures[f"{p}_fall_slew"] * 1e9
            grid["rise_power"][i][j] = energy(figures, f"{p}_e_rise", vdd, load)
            grid["fall_power"][i][j] = energy(figures, f"{p}_e_fall", vdd, 0)
            if i == 0:
                charges.append((-figures[f"{p}_q_rise"] / vdd, figures[f"{p}_q_fall"] / vdd))
    rise_cap = sum(c[0] for c in charges) / len(charges) * 1e12
    fall_cap = sum(c[1] for c in charges) / len(charges) * 1e12

    def t(kind):
        return table("delay_template", grid[kind], ctx.slews, ctx.loads)

    def e(kind):
        return table("energy_template", grid[kind], ctx.slews, ctx.loads)

    timing = liberty.Timing("A", "combinational",
                            {k: t(k) for k in ("cell_rise", "rise_transition", "cell_fall",
                                               "fall_transition")}, "negative_unate")
    pins = [liberty.Pin("A", "input", capacitance=(rise_cap + fall_cap) / 2,
                        rise_capacitance=rise_cap, fall_capacitance=fall_cap),
            liberty.Pin("Y", "output", function="!A", max_capacitance=ctx.loads[-1],
                        timings=[timing],
                        powers=[liberty.Power({"rise_power": e("rise_power"),
                                               "fall_power": e("fall_power")}, "A")])]
    return liberty.Cell(ctx.cell, ctx.area, pins,
                        leakage=[("!A", leakage[0]), ("A", leakage[1])], footprint="inv")
