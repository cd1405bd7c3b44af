"""Characterisation of the reset TSPC flip-flop and toggle bit"""

from dataclasses import dataclass
from functools import partial
import itertools
import math

from adtally.characterize import liberty
from adtally.characterize.bisect import Secant
from adtally.characterize.cells import (BISECTION_STEPS, GLITCH, PUSH_OUT, SIDE_LOAD,
                                        SLEWS, SLOWER, CharacteriseError, energy, ramp,
                                        settle_time, table)
from adtally.characterize.decks import FAST_SLEW, Point, Wave, deck, inner_nodes, op_deck

PINS = ["CLK", "D", "RESET_B"]
OUTPUTS = ["Q", "Q_N"]
DATA_SLEWS = [SLEWS[0], SLEWS[2]]       # constrained pin of the 2 x 2 constraint grid

# With internal_d set, D is Q_N inside the cell, as in the toggle bit. The cell then has no
# D pin, and the D of every state is the opposite of its Q.


@dataclass
class Preamble:
    waves: dict
    ready: float        # ns, when the cell holds its state and the event may start


def preamble(ctx, q, clk, d, reset_held=False, internal_d=False):
    """Release reset, store q, then set CLK and D to their side levels"""
    s = ctx.scale
    reset = Wave(0) if reset_held else Wave(0).to(0.1 * s, 1)
    clock = Wave(0)
    if internal_d:
        # count the rising edges, since each one toggles Q
        if not reset_held and (q or clk):
            clock.to(0.3 * s, 1)
            if not (q and clk):
                clock.to(0.7 * s, 0)
            if clk and not q:
                clock.to(1.0 * s, 1)
        elif clk:
            clock.to(1.0 * s, 1)
        return Preamble({"CLK": clock, "RESET_B": reset}, 1.5 * s)
    data = Wave(q)
    if q and not reset_held:
        clock.to(0.3 * s, 1).to(0.7 * s, 0)
    if clk:
        clock.to(1.0 * s, 1)
    if d != q:
        data.to(1.2 * s, d)
    return Preamble({"CLK": clock, "D": data, "RESET_B": reset}, 1.5 * s)


STATE_READY = 0.05      # ns, scaled by the corner, after which a seeded state may change


def stored(ctx, q, clk, d, reset_b=1, internal_d=False):
    """Inputs held at a stored state from the start, where the operating point is seeded

    Returns the waves and the state's key into the seeds of `State.seeds`.
    """
    if internal_d:
        d = 1 - q
        waves = {"CLK": Wave(clk), "RESET_B": Wave(reset_b)}
    else:
        waves = {"CLK": Wave(clk), "D": Wave(d), "RESET_B": Wave(reset_b)}
    return Preamble(waves, STATE_READY * ctx.scale), (clk, d, reset_b, q)


class State:
    """Node voltages of every stored state, from the transients of the states deck"""

    def __init__(self, ctx, nodes, figures, internal_d=False):
        self.vdd = ctx.vdd
        self.seeds = {}
        for key in leakage_states(internal_d):
            name = "s{}{}{}{}".format(*key)
            seed = {node: fetch(figures, f"{name}_n{k}") for k, node in enumerate(nodes)}
            seed["q"] = fetch(figures, f"{name}_q")
            seed["q_n"] = fetch(figures, f"{name}_q_n")

            # refuse a cell that did not store the state, before any deck starts from it
            if (seed["q"] > self.vdd / 2) != bool(key[3]) or \
                    (seed["q_n"] > self.vdd / 2) == bool(key[3]):
                raise CharacteriseError(f"{ctx.cell}/{ctx.corner.name}/states: {name} ends with "
                                        f"Q at {seed['q']:.3f} V and Q_N at {seed['q_n']:.3f} V, "
                                        f"not storing {key[3]}")
            self.seeds[key] = seed

    def deck(self, name, ctx, key, points):
        """A deck whose every transient starts in one stored state, checked at its start"""
        for point in points:
            point.level("q_start", "q", 0.01 * ctx.scale)
        return deck(name, ctx.cell, ctx.netlist, ctx.corner, points, OUTPUTS,
                    nodeset=self.seeds[key])

    def check(self, figures, key, name):
        q = key[3]
        for figure, level in figures.items():
            if figure.endswith("_q_start") and (level > self.vdd / 2) != bool(q):
                raise CharacteriseError(f"{name}: {figure[:-8]} starts with Q at {level:.3f} V, "
                                        f"not in its stored state {key}")
        return figures


def fetch(figures, name):
    try:
        return figures[name]
    except KeyError:
        raise CharacteriseError(f"no figure {name} in the run") from None


# --- CLK to Q and Q_N -------------------------------------------------------

CAPTURE_STATE = (0, 1, 1, 0)


def capture_points(ctx, out, clock_slews, internal_d=False):
    """Capture 1 then 0, with `out` loaded; the other output carries the side load"""
    vdd, s = ctx.vdd, ctx.scale
    other = "Q_N" if out == "Q" else "Q"
    first, second = ("rise", "fall") if out == "Q" else ("fall", "rise")
    points = []
    for i, slew in enumerate(clock_slews):
        for j, load in enumerate(ctx.loads):
            start, _ = stored(ctx, 0, 0, 1, internal_d=internal_d)
            r = ramp(slew)
            settle = ctx.settle(load, slew)
            edge_1 = start.ready + r / 2
            fall = edge_1 + r / 2 + settle + r / 2
            data = fall + r / 2 + 0.3 * s
            edge_2 = data + 0.5 * s + r / 2
            stop = edge_2 + settle
            start.waves["CLK"].to(edge_1, 1, slew).to(fall, 0, slew).to(edge_2, 1, slew)
            if not internal_d:
                start.waves["D"].to(data, 0)
            point = Point(f"p{i}{j}", start.waves, {out: load, other: SIDE_LOAD}, stop)
            point.delay("first", "clk", "rise", edge_1 - r, out.lower(), first, edge_1 - r, vdd)
            point.delay("second", "clk", "rise", edge_2 - r, out.lower(), second, edge_2 - r, vdd)
            point.charge("e_first", "vvdd", edge_1 - r / 2 - 0.01, fall - r / 2 - 0.01)
            point.charge("e_second", "vvdd", edge_2 - r / 2 - 0.01, stop)
            points.append(point)
    return points


# --- RESET_B to Q and Q_N ---------------------------------------------------

SIDE_STATES = list(itertools.product((0, 1), (0, 1)))      # (CLK, D)


# With CLK high, Z rises against the third stage until XX has cut it off, and Q_N follows
# two stages later through QI, so the preset of Q_N into a light load ends past the settling
# rule's window at tt. Every clear transient runs this much longer.
CLEAR_EXTRA = 0.1               # ns, scaled by the corner


def side_states(internal_d):
    """(CLK, D) beside RESET_B with Q high, where D of the toggle bit is Q_N"""
    return [(clk, 0) for clk in (0, 1)] if internal_d else SIDE_STATES


def grid_corners(ctx):
    """(slew, load) indices of the four corners of the table grid"""
    return [(i, j) for i in (0, len(ctx.slews) - 1) for j in (0, len(ctx.loads) - 1)]


def inner_points(ctx):
    """(slew, load) indices of the grid points that are not corners; none on a 2 x 2 grid"""
    corners = grid_corners(ctx)
    return [(i, j) for i in range(len(ctx.slews)) for j in range(len(ctx.loads))
            if (i, j) not in corners]


def clear_points(ctx, out, clk, d, internal_d=False, only=None):
    """RESET_B falls with Q high and CLK and D at one side state, at every grid point or
    at the (slew, load) indices of `only`"""
    vdd = ctx.vdd
    other = "Q_N" if out == "Q" else "Q"
    edge = "fall" if out == "Q" else "rise"
    points = []
    for i, slew in enumerate(ctx.slews):
        for j, load in enumerate(ctx.loads):
            if only is not None and (i, j) not in only:
                continue
            start, _ = stored(ctx, 1, clk, d, internal_d=internal_d)
            r = ramp(slew)
            event = start.ready + r / 2
            stop = event + r / 2 + ctx.settle(load, slew) + CLEAR_EXTRA * ctx.scale
            start.waves["RESET_B"].to(event, 0, slew)
            point = Point(f"p{i}{j}", start.waves, {out: load, other: SIDE_LOAD}, stop)
            point.delay("clear", "reset_b", "fall", event - r, out.lower(), edge, event - r, vdd)
            point.charge("e_clear", "vvdd", event - r / 2 - 0.01, stop)
            points.append(point)
    return points


# --- input pins with no output change ---------------------------------------

PASSIVE_CASES = [("CLK", q, 0, q, 1) for q in (0, 1)] + \
    [("D", 0, clk, 0, 1) for clk in (0, 1)] + [("RESET_B", 0, 0, 0, 1)]  # pin, Q, CLK, D, RESET_B

# Every rising CLK edge of the toggle bit moves Q, so its CLK is measured with RESET_B low.
TOGGLE_PASSIVE_CASES = [("CLK", 0, 0, 1, 0), ("RESET_B", 0, 0, 1, 1)]


def passive_cases(internal_d):
    return TOGGLE_PASSIVE_CASES if internal_d else PASSIVE_CASES


def passive_name(pin, q, clk, reset_b):
    return f"{pin.lower()}_q{q}c{clk}" + ("" if reset_b else "r0")


def passive_points(ctx, clock_slews, pin, q, clk, d, reset_b=1, internal_d=False):
    """The pin toggles at each slew of its index while Q holds"""
    s = ctx.scale
    points = []
    slews = clock_slews if pin == "CLK" else ctx.slews
    for i, slew in enumerate(slews):
        start, _ = stored(ctx, q, clk, d, reset_b, internal_d)
        r = ramp(slew)
        first = start.ready + r / 2
        second = first + r + 1.0 * s
        stop = second + r / 2 + 1.0 * s
        wave = start.waves[pin]
        if pin == "RESET_B":
            wave.to(first, 0, slew).to(second, 1, slew)
        else:
            wave.to(first, 1, slew).to(second, 0, slew)
        point = Point(f"p{i}", start.waves, {}, stop)
        point.charge("q_first", f"v{pin.lower()}", first - r / 2 - 0.01, second - r / 2 - 0.01)
        point.charge("q_second", f"v{pin.lower()}", second - r / 2 - 0.01, stop)
        point.charge("e_first", "vvdd", first - r / 2 - 0.01, second - r / 2 - 0.01)
        point.charge("e_second", "vvdd", second - r / 2 - 0.01, stop)
        point.level("q_end", "q", stop - 0.01)
        points.append(point)
    return points


# --- leakage ----------------------------------------------------------------

def leakage_states(internal_d=False):
    """(CLK, D, RESET_B, Q) of every stored state"""
    if internal_d:
        return [(clk, 1, 0, 0) for clk in (0, 1)] + \
            [(clk, 1 - q, 1, q) for clk in (0, 1) for q in (0, 1)]
    states = [(clk, d, 0, 0) for clk in (0, 1) for d in (0, 1)]
    states += [(clk, d, 1, q) for clk in (0, 1) for d in (0, 1) for q in (0, 1)]
    return states


def leakage_points(ctx, nodes, internal_d=False):
    """Transients that store each state; their last node voltages seed the operating points"""
    s = ctx.scale
    points = []
    for clk, d, reset_b, q in leakage_states(internal_d):
        start = preamble(ctx, q, clk, d, reset_held=not reset_b, internal_d=internal_d)
        stop = start.ready + 0.5 * s
        point = Point(f"s{clk}{d}{reset_b}{q}", start.waves, {}, stop)
        for k, node in enumerate(nodes):
            point.level(f"n{k}", f"xdut.{node}", stop - 0.01)
        point.level("q", "q", stop - 0.01)
        point.level("q_n", "q_n", stop - 0.01)
        points.append(point)
    return points


def leakage_deck(ctx, nodes, figures, internal_d=False):
    states = []
    for clk, d, reset_b, q in leakage_states(internal_d):
        name = f"s{clk}{d}{reset_b}{q}"
        guesses = {node: fetch(figures, f"{name}_n{k}") for k, node in enumerate(nodes)}
        guesses["q"] = fetch(figures, f"{name}_q")
        guesses["q_n"] = fetch(figures, f"{name}_q_n")
        levels = {"CLK": clk, "RESET_B": reset_b} if internal_d else \
            {"CLK": clk, "D": d, "RESET_B": reset_b}
        states.append((name, levels, guesses))
    return op_deck(f"{ctx.cell}/{ctx.corner.name}/leakage", ctx.cell, ctx.netlist, ctx.corner,
                   states)


def slowest(trials):
    """The (delay, slew, energy) of the side state with the longest delay"""
    if not trials:
        raise CharacteriseError("no side state to pick the slowest from")
    return max(trials, key=lambda trial: trial[0])


def slowest_sides(delays):
    """The side states that are slowest at one or more probed points, in their first order

    `delays` maps each side state to its delays at the same probed points.
    """
    if not delays:
        raise CharacteriseError("no side state to pick the slowest from")
    counts = {len(found) for found in delays.values()}
    if len(counts) != 1 or counts == {0}:
        raise CharacteriseError(f"side states probed at unequal numbers of points: "
                                f"{ {side: len(found) for side, found in delays.items()} }")
    kept = set()
    for point in range(counts.pop()):
        kept.add(max(delays, key=lambda side: delays[side][point]))
    return [side for side in delays if side in kept]


def when(clk, d, reset_b, q, internal_d=False):
    terms = [("CLK", clk), ("D", d), ("RESET_B", reset_b), ("Q", q), ("Q_N", 1 - q)]
    if internal_d:
        del terms[1]
    return "&".join(name if level else f"!{name}" for name, level in terms)


# --- constraints --------------------------------------------------------------

@dataclass(frozen=True)
class Constraint:
    pin: str            # constrained pin
    related: str
    timing_type: str
    kind: str           # rise_constraint or fall_constraint
    expect: str         # the output edge that shows a good capture, or "hold" for none
    good: float         # ns, scaled by the corner
    bad: float


CONSTRAINTS = [
    Constraint("D", "CLK", "setup_rising", "rise_constraint", "rise", 0.6, -0.3),
    Constraint("D", "CLK", "setup_rising", "fall_constraint", "fall", 0.6, -0.3),
    Constraint("D", "CLK", "hold_rising", "rise_constraint", "fall", 0.6, -0.3),
    Constraint("D", "CLK", "hold_rising", "fall_constraint", "rise", 0.6, -0.3),
    Constraint("RESET_B", "CLK", "recovery_rising", "rise_constraint", "rise", 0.6, -0.3),
    Constraint("RESET_B", "CLK", "removal_rising", "rise_constraint", "hold", 0.6, -0.3),
    Constraint("CLK", "CLK", "min_pulse_width", "rise_constraint", "rise", 1.0, 0.01),
    Constraint("CLK", "CLK", "min_pulse_width", "fall_constraint", "rise", 1.0, 0.01),
    Constraint("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", "fall", 1.0, 0.01),
]


def constraint_grid(constraint, clock_slews):
    """(related slew, constrained slew) points of one constraint"""
    related = [clock_slews[0], clock_slews[-1]] if constraint.related == "CLK" else DATA_SLEWS
    if constraint.timing_type == "min_pulse_width":
        return [(slew, slew) for slew in related]
    return list(itertools.product(related, DATA_SLEWS))


def constraint_list(internal_d):
    return [c for c in CONSTRAINTS if not (internal_d and c.pin == "D")]


# While RESET_B is low, the stack nodes between MN1, MN2 and MN5 charge towards XX only
# slowly. A short reset leaves less charge there than a settled one, so XX falls sooner
# once RESET_B rises, and a CLK edge is taken with a later release. The toggle bit's D is
# its own Q_N, which the shortest reset leaves still rising at the release; that works the
# other way, so its removal demands most after a reset of about 1.3 times the shortest.
# A recovery or removal trial therefore works only when it works from the settled reset and
# after one RESET_B low pulse of each width of SHORT_RESETS, with Q = 1 stored before it.
# Widths between those of the ladder, and past it, are not simulated; at 2 and 4 times the
# shortest, searched apart at 39b466d, every bound lay between those at 1.5 times and the
# settled one.
RELEASES = ("recovery_rising", "removal_rising")
SHORT_RESETS = (1.0, 1.15, 1.3, 1.5)        # times the RESET_B min_pulse_width


@dataclass(frozen=True)
class ShortReset:
    width: float        # ns, RESET_B low at 50 %: this run's RESET_B min_pulse_width
    q_cleared: float    # ns after RESET_B falls, by when Q has come to rest low
    q_n_cleared: float  # ns after RESET_B falls, by when Q_N has come to rest high


def short_resets(ctx, found_bounds, clear_q, clear_q_n):
    """{RESET_B slew: [ShortReset of each width of SHORT_RESETS]} at each RESET_B slew of the
    constraint grid

    The widths are multiples of the RESET_B min_pulse_width found in this run. Each output
    has come to rest by its clear arc at the side load, pushed out as the pulse-width check
    allows, plus two of its slews, as that check requires.
    """
    found = {}
    if SIDE_LOAD not in ctx.loads or not set(DATA_SLEWS) <= set(ctx.slews):
        raise CharacteriseError(f"{ctx.cell}: the clear tables have no side load or RESET_B "
                                "slew of the constraint grid")
    j = ctx.loads.index(SIDE_LOAD)
    for slew in DATA_SLEWS:
        key = ("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", slew, slew)
        if key not in found_bounds:
            raise CharacteriseError(f"{ctx.cell}/{ctx.corner.name}: no RESET_B min_pulse_width "
                                    f"at {slew:g} ns for the short reset")
        width = found_bounds[key][0].passing
        i = ctx.slews.index(slew)
        rest = [(1 + PUSH_OUT) * tables[f"cell_{edge}"].at(i, j) +
                2 * tables[f"{edge}_transition"].at(i, j)
                for tables, edge in ((clear_q, "fall"), (clear_q_n, "rise"))]
        if width <= 0 or min(rest) <= 0:
            raise CharacteriseError(f"{ctx.cell}/{ctx.corner.name}: a short reset of "
                                    f"{width:g} ns that clears Q in {rest[0]:g} ns and Q_N in "
                                    f"{rest[1]:g} ns")
        found[slew] = [ShortReset(width * times, *rest) for times in SHORT_RESETS]
    return found


# a short reset's history, from a settled reset (ns after the state is ready, scaled by the
# corner): RESET_B rises, one CLK pulse stores Q = 1, and once Q has settled RESET_B falls
RELEASE_AFTER = 0.15
STORE_AFTER = 0.45
STORE_WIDTH = 0.6


def short_reset_waves(waves, ready, scale, width, offset, related_slew, pin_slew):
    """Add a short reset's history, its RESET_B low pulse of `width` and one rising CLK edge
    `offset` before the release (release less CLK, in ns) to the waves of a settled reset with
    CLK low and D = 1, or the toggle bit's; returns the times of the reset's fall, of the CLK
    edge and of the release"""
    store_at = ready + STORE_AFTER * scale
    stored_by = store_at + STORE_WIDTH * scale + ramp(FAST_SLEW) / 2 + \
        settle_time(SIDE_LOAD, scale)

    # times from the fall of RESET_B, moved to start once Q = 1 has settled
    clock = width - offset
    early = min(-ramp(pin_slew) / 2, clock - ramp(related_slew) / 2)
    fall_at = stored_by - early
    clock_at, reset_at = fall_at + clock, fall_at + width
    waves["RESET_B"].to(ready + RELEASE_AFTER * scale, 1).pulse(fall_at, width, pin_slew)
    waves["CLK"].to(store_at, 1).to(store_at + STORE_WIDTH * scale, 0)
    waves["CLK"].to(clock_at, 1, related_slew)
    return fall_at, clock_at, reset_at


def constraint_point(ctx, constraint, name, value, related_slew, pin_slew, reference=None,
                     internal_d=False, short=None):
    """One trial: the event, and what the output must do

    With `short`, a ShortReset, a recovery or removal trial starts from a settled reset, stores
    Q = 1 with one CLK pulse, and then RESET_B falls for the short reset's width before its
    release.
    """
    vdd, s = ctx.vdd, ctx.scale
    c = constraint
    rested = {"q": -math.inf, "q_n": -math.inf}     # ns, when an output has come to rest

    # place the earlier of the two edges just after the state is ready
    def pair(ready, offset):
        first = ready + max(ramp(related_slew), ramp(pin_slew)) / 2 + 0.01
        return (first - offset, first) if offset < 0 else (first, first + offset)

    if c.timing_type in ("setup_rising", "hold_rising"):
        q_before = 1 if c.expect == "fall" else 0
        d_before = {"setup_rising": 1 - int(c.kind == "rise_constraint"),
                    "hold_rising": int(c.kind == "fall_constraint")}[c.timing_type]
        start, key = stored(ctx, q_before, 0, d_before)
        offset = -value if c.timing_type == "setup_rising" else value
        clock_at, data_at = pair(start.ready, offset)
        start.waves["CLK"].to(clock_at, 1, related_slew)
        start.waves["D"].to(data_at, 1 - d_before, pin_slew)
        event, trigger, last = clock_at, ("clk", "rise"), max(clock_at, data_at)
    elif c.timing_type in RELEASES and short is not None:
        start, key = stored(ctx, 0, 0, 1, reset_b=0, internal_d=internal_d)
        offset = -value if c.timing_type == "recovery_rising" else value
        times = short_reset_waves(start.waves, start.ready, ctx.scale, short.width, offset,
                                  related_slew, pin_slew)
        fall_at, clock_at, reset_at = times
        event, trigger, last = clock_at, ("clk", "rise"), max(clock_at, reset_at)
        rested = {"q": fall_at + short.q_cleared, "q_n": fall_at + short.q_n_cleared}
    elif c.timing_type in RELEASES:
        start, key = stored(ctx, 0, 0, 1, reset_b=0, internal_d=internal_d)
        offset = -value if c.timing_type == "recovery_rising" else value
        clock_at, reset_at = pair(start.ready, offset)
        start.waves["CLK"].to(clock_at, 1, related_slew)
        start.waves["RESET_B"].to(reset_at, 1, pin_slew)
        event, trigger, last = clock_at, ("clk", "rise"), max(clock_at, reset_at)
    elif c.pin == "CLK" and c.kind == "rise_constraint":
        start, key = stored(ctx, 0, 0, 1, internal_d=internal_d)
        clock_at = start.ready + ramp(related_slew) / 2
        start.waves["CLK"].pulse(clock_at, value, related_slew)
        event, trigger, last = clock_at, ("clk", "rise"), clock_at + value
    elif c.pin == "CLK":
        start, key = stored(ctx, 0, 1, 1, internal_d=internal_d)
        fall_at = start.ready + ramp(related_slew) / 2
        start.waves["CLK"].pulse(fall_at, value, related_slew)
        event, trigger, last = fall_at + value, ("clk", "rise"), fall_at + value
    else:
        start, key = stored(ctx, 1, 1, 1, internal_d=internal_d)
        reset_at = start.ready + ramp(related_slew) / 2
        start.waves["RESET_B"].pulse(reset_at, value, related_slew)
        event, trigger, last = reset_at, ("reset_b", "fall"), reset_at + value

    stop = max(last + ramp(max(related_slew, pin_slew)) + ctx.settle(SIDE_LOAD),
               *rested.values()) + 0.3 * s
    point = Point(name, start.waves, {"Q": SIDE_LOAD, "Q_N": SIDE_LOAD}, stop)
    point.level("q_end", "q", stop - 0.01)
    point.level("q_n_end", "q_n", stop - 0.01)
    if c.expect == "hold":
        # after a short reset, each output is held from when its clear has come to rest
        before = event - ramp(related_slew)
        point.extreme("q_max", "max", "q", max(before, rested["q"]), stop - 0.01)
        point.extreme("q_n_min", "min", "q_n", max(before, rested["q_n"]), stop - 0.01)
    elif reference is None:
        before = event - ramp(related_slew)
        point.delay("ref", trigger[0], trigger[1], before, "q", c.expect, before, vdd)
    else:
        delay, slew = reference
        check = event + (1 + PUSH_OUT) * delay
        late = check + 2 * slew
        point.level("q_check", "q", check)
        point.extreme("q_min", "min", "q", min(late, stop - 0.02), stop - 0.01)
        point.extreme("q_max", "max", "q", min(late, stop - 0.02), stop - 0.01)
    return point, event, key


def margin(ctx, constraint, figures, name, reference):
    """How far the trial is from failing, as a share of the supply: below zero when it works

    The margin is the worst of the level checks: the right value at the end, Q across half
    the supply at the push-out time, and no glitch after it (or, for a removal, none at all).
    """
    vdd = ctx.vdd
    low, high = GLITCH * vdd, (1 - GLITCH) * vdd
    q_end, q_n_end = fetch(figures, f"{name}_q_end"), fetch(figures, f"{name}_q_n_end")
    if constraint.expect == "hold":
        worst = max(fetch(figures, f"{name}_q_max") - low, high - fetch(figures, f"{name}_q_n_min"),
                    q_end - low, high - q_n_end)
        return worst / vdd
    rising = constraint.expect == "rise"
    worst = max(high - q_end, q_n_end - low) if rising else max(q_end - low, high - q_n_end)
    if reference is not None:
        check = fetch(figures, f"{name}_q_check")
        if rising:
            worst = max(worst, vdd / 2 - check, high - fetch(figures, f"{name}_q_min"))
        else:
            worst = max(worst, check - vdd / 2, fetch(figures, f"{name}_q_max") - low)
    return worst / vdd


def judge(ctx, constraint, figures, name, reference):
    """True when the trial works: the right value, in time, and no glitch"""
    return margin(ctx, constraint, figures, name, reference) < 0


def guess(ctx, key, reference):
    """Where to start a search: the committed table's bound, or else the bound of another
    corner scaled to this one by the two corners' CLK to Q delays"""
    if ctx.start and key in ctx.start:
        return ctx.start[key]
    if not ctx.guesses or key not in ctx.guesses:
        return None
    bound, other = ctx.guesses[key]
    if reference is not None and other is not None:
        return bound * reference[0] / other[0]
    return bound * ctx.scale / SLOWER[ctx.guess_process]


CONSTRAINT_TYPES = {c.timing_type for c in CONSTRAINTS}


def committed_bounds(library, cell):
    """{key: bound} of every constraint table of a cell in a parsed Liberty library"""
    found = {}
    for pin, timing, tables in liberty.timings(library, cell):
        timing_type = timing.attributes.get("timing_type")
        if timing_type not in CONSTRAINT_TYPES:
            continue
        related = timing.attributes.get("related_pin")
        for kind, tab in tables.items():
            if tab.index_2 is None:
                for i, slew in enumerate(tab.index_1):
                    found[(pin, related, timing_type, kind, slew, slew)] = tab.at(i)
                continue
            for i, slew in enumerate(tab.index_1):
                for j, pin_slew in enumerate(tab.index_2):
                    found[(pin, related, timing_type, kind, slew, pin_slew)] = tab.at(i, j)
    return found


def bounds(ctx, run, tally, clock_slews, state, internal_d=False, only=None, searcher=Secant,
           short=None, skip=()):
    """Every constraint bound, or those whose keys are in `only`, as {key: (Edge, reference)}

    Timing types in `skip` are left out. With `short`, {RESET_B slew: [ShortReset]}, only
    recovery and removal are searched, and a trial works only when it works from the settled
    reset and after every short reset at its RESET_B slew; its margin is the worst of theirs.
    Their ends may put the CLK edge before RESET_B falls; the outputs are judged only once the
    clear has come to rest.

    A key is (pin, related pin, timing type, kind, related slew, pin slew). The searches of
    a round share one deck per constraint and reset. Each `searcher(good, bad, tolerance,
    name)` ends within the resolution that a bisection of BISECTION_STEPS steps over the same
    range reaches. A search starts from the committed bound in `ctx.start`, or else from the
    bound of another corner in `ctx.guesses`, scaled by the two corners' CLK to Q delays. The
    reference returned is that of the settled trial.
    """
    s = ctx.scale
    searches = {}
    references = {}
    keys = {}
    chosen = [c for c in constraint_list(internal_d) if c.timing_type not in skip]
    if short is not None:
        chosen = [c for c in chosen if c.timing_type in RELEASES]
    for number, c in enumerate(chosen):
        for k, (related, pin) in enumerate(constraint_grid(c, clock_slews)):
            key = (c.pin, c.related, c.timing_type, c.kind, related, pin)
            if only is not None and key not in only:
                continue
            # a slow edge moves the cell's trip point up to half its ramp from 50 %
            widen = 0 if c.timing_type == "min_pulse_width" else ramp(related) / 2
            good, bad = c.good * s + widen, c.bad * s - widen
            keys[(number, k)] = key
            searches[(number, k)] = searcher(
                good, bad, abs(bad - good) / 2 ** BISECTION_STEPS,
                name=f"{ctx.cell}/{ctx.corner.name}/{c.timing_type}/{c.kind}/{related:g}/{pin:g}")
    if only is not None and len(keys) != len(set(only)):
        raise CharacteriseError(f"{ctx.cell}: no constraint for "
                                f"{sorted(set(only) - set(keys.values()))}")

    def histories(pin):
        return [None] if short is None else [None, *range(len(short[pin]))]

    while any(search.value() is not None for search in searches.values()):
        # one deck per constraint and reset, so that they run side by side
        groups = {}
        for (number, k), search in searches.items():
            value = search.value()
            if value is None:
                continue
            c = chosen[number]
            related, pin = constraint_grid(c, clock_slews)[k]
            for w in histories(pin):
                point, _, start = constraint_point(ctx, c, point_name(k, w), value, related,
                                                   pin, references.get((number, k, w)),
                                                   internal_d, None if w is None else short[pin][w])
                group = groups.setdefault((number, w), ([], [], start))
                group[0].append(point)
                group[1].append((number, k, w))
        decks, plans = [], []
        for (number, w), (points, taken, start) in groups.items():
            c = chosen[number]
            name = f"{ctx.cell}/{ctx.corner.name}/{c.timing_type}_{c.kind}" + \
                ("" if w is None else f"_short_reset_{w}")
            decks.append(state.deck(name, ctx, start, points))
            plans.append((c, taken, start, name))

        # a trial's margin is the worst of its resets'
        margins = {}
        for figures, (c, taken, start, name) in zip(run(decks, tally), plans):
            state.check(figures, start, name)
            for number, k, w in taken:
                name = point_name(k, w)
                found = margin(ctx, c, figures, name, references.get((number, k, w)))

                # the good end gives the CLK to Q that later trials are held to
                if searches[(number, k)].runs == 0 and c.expect != "hold" and found < 0:
                    references[(number, k, w)] = (fetch(figures, f"{name}_ref_delay") * 1e9,
                                                  fetch(figures, f"{name}_ref_slew") * 1e9)
                margins.setdefault((number, k), []).append(found)
        for (number, k), found in margins.items():
            search = searches[(number, k)]
            worst = max(found)
            if search.runs == 0:
                search.aim(guess(ctx, keys[(number, k)], references.get((number, k, None))))
            search.judge(worst < 0, worst)
    return {keys[key]: (search.edge(), references.get(key + (None,)))
            for key, search in searches.items()}


def point_name(k, w):
    """A search's point in its constraint's deck: grid place `k`, short reset `w` or None"""
    return f"g{k}" if w is None else f"g{k}_w{w}"


def constraints(ctx, run, tally, clock_slews, state, clear, internal_d=False):
    """Constraint tables of every timing type; the bounds are kept in `ctx.bounds` for the
    next corner

    `clear` is (Q clear tables, Q_N preset tables) of this run, which time the short resets
    that recovery and removal are searched after as well.
    """
    found_bounds = bounds(ctx, run, tally, clock_slews, state, internal_d, skip=RELEASES)
    found_bounds.update(bounds(ctx, run, tally, clock_slews, state, internal_d,
                               short=short_resets(ctx, found_bounds, *clear)))
    for key, (edge, _) in found_bounds.items():
        if edge.beyond:
            raise CharacteriseError(f"{ctx.cell}/{ctx.corner.name}: {key[2]} {key[3]} still "
                                    f"works at {edge.passing:g} ns (CLK {key[4]:g} ns, pin "
                                    f"{key[5]:g} ns), past its range")
    ctx.bounds = {key: (edge.passing, reference)
                  for key, (edge, reference) in found_bounds.items()}
    chosen = constraint_list(internal_d)

    # tables
    found = {}
    for c in chosen:
        grid = constraint_grid(c, clock_slews)
        edges = [found_bounds[(c.pin, c.related, c.timing_type, c.kind, related, pin)][0]
                 for related, pin in grid]
        values = [edge.passing for edge in edges]
        if c.timing_type == "min_pulse_width":
            tab = liberty.Table("mpw_template", [g[0] for g in grid], values)
        else:
            related = sorted({g[0] for g in grid})
            tab = liberty.Table("constraint_template", related,
                                [values[r * 2:(r + 1) * 2] for r in range(len(related))],
                                list(DATA_SLEWS))
        found.setdefault((c.pin, c.related, c.timing_type), {})[c.kind] = tab
    return found


# --- the cell ---------------------------------------------------------------

def characterise(ctx, run, tally, internal_d=False):
    vdd = ctx.vdd
    clock_slews = ctx.clock_slews()
    name = f"{ctx.cell}/{ctx.corner.name}"
    sides = side_states(internal_d)
    cases = passive_cases(internal_d)

    # store every state once; each later transient starts from one of them
    nodes = inner_nodes(ctx.netlist, ctx.cell)
    (states,) = run([deck(f"{name}/states", ctx.cell, ctx.netlist, ctx.corner,
                          leakage_points(ctx, nodes, internal_d), OUTPUTS)], tally)
    state = State(ctx, nodes, states, internal_d)

    # arcs, input pins and leakage, with every clear side state at the grid's corners
    corners = grid_corners(ctx)
    plans = [(CAPTURE_STATE, f"{name}/clk_to_{out.lower()}",
              capture_points(ctx, out, clock_slews, internal_d)) for out in OUTPUTS]
    plans += [((clk, d, 1, 1), f"{name}/reset_b_to_{out.lower()}_c{clk}d{d}_corners",
               clear_points(ctx, out, clk, d, internal_d, corners))
              for out in OUTPUTS for clk, d in sides]
    plans += [((clk, d, reset_b, q), f"{name}/{passive_name(pin, q, clk, reset_b)}",
               passive_points(ctx, clock_slews, pin, q, clk, d, reset_b, internal_d))
              for pin, q, clk, d, reset_b in cases]
    decks = [state.deck(title, ctx, key, points) for key, title, points in plans]
    *results, leak = run(decks + [leakage_deck(ctx, nodes, states, internal_d)], tally)
    found = {title: state.check(figures, key, title)
             for (key, title, _), figures in zip(plans, results)}
    capture_q, capture_q_n = (found[f"{name}/clk_to_{out.lower()}"] for out in OUTPUTS)
    probed = {(out, clk, d): found[f"{name}/reset_b_to_{out.lower()}_c{clk}d{d}_corners"]
              for out in OUTPUTS for clk, d in sides}
    passive = [found[f"{name}/{passive_name(pin, q, clk, reset_b)}"]
               for pin, q, clk, d, reset_b in cases]

    # the rest of the grid for the side states that are slowest at a corner
    kept = {out: slowest_sides({side: [fetch(probed[(out, *side)], f"p{i}{j}_clear_delay")
                                       for i, j in corners] for side in sides})
            for out in OUTPUTS}
    inside = inner_points(ctx)
    plans = [((clk, d, 1, 1), f"{name}/reset_b_to_{out.lower()}_c{clk}d{d}",
              clear_points(ctx, out, clk, d, internal_d, inside))
             for out in OUTPUTS for clk, d in kept[out] if inside]
    results = run([state.deck(title, ctx, key, points) for key, title, points in plans], tally)
    clear = {(out, clk, d): state.check(figures, key, title)
             for ((key, title, _), figures), (out, (clk, d)) in
             zip(zip(plans, results), [(out, side) for out in OUTPUTS for side in kept[out]])}

    # leakage in every state
    leakage = []
    for clk, d, reset_b, q in leakage_states(internal_d):
        point = f"s{clk}{d}{reset_b}{q}"
        held = fetch(leak, f"{point}_q")
        if (held > vdd / 2) != bool(q):
            raise CharacteriseError(f"{name}/leakage: state {point} holds Q at {held:.3f} V")
        leakage.append((when(clk, d, reset_b, q, internal_d),
                        fetch(leak, f"{point}_power") * 1e12))

    # CLK to Q and Q_N
    def capture_tables(figures, out):
        first, second = ("rise", "fall") if out == "Q" else ("fall", "rise")
        grids = {k: [[0.0] * len(ctx.loads) for _ in clock_slews] for k in
                 ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                  "rise_power", "fall_power")}
        for i, _ in enumerate(clock_slews):
            for j, load in enumerate(ctx.loads):
                p = f"p{i}{j}"
                for edge, tag in ((first, "first"), (second, "second")):
                    grids[f"cell_{edge}"][i][j] = fetch(figures, f"{p}_{tag}_delay") * 1e9
                    grids[f"{edge}_transition"][i][j] = fetch(figures, f"{p}_{tag}_slew") * 1e9
                    charged = load if edge == "rise" else SIDE_LOAD
                    grids[f"{edge}_power"][i][j] = energy(figures, f"{p}_e_{tag}", vdd, charged)
        delays = {k: table("delay_template", grids[k], clock_slews, ctx.loads)
                  for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
        power = {k: table("energy_template", grids[k], clock_slews, ctx.loads)
                 for k in ("rise_power", "fall_power")}
        return delays, power

    q_delays, q_power = capture_tables(capture_q, "Q")
    q_n_delays, q_n_power = capture_tables(capture_q_n, "Q_N")

    # RESET_B to Q and Q_N at the slowest side state
    def clear_tables(out):
        edge = "fall" if out == "Q" else "rise"
        delay = [[0.0] * len(ctx.loads) for _ in ctx.slews]
        slew_grid = [[0.0] * len(ctx.loads) for _ in ctx.slews]
        power = [[0.0] * len(ctx.loads) for _ in ctx.slews]
        for i, _ in enumerate(ctx.slews):
            for j, load in enumerate(ctx.loads):
                trials = []
                taken = probed if (i, j) in corners else clear
                for clk, d in (sides if (i, j) in corners else kept[out]):
                    figures, p = taken[(out, clk, d)], f"p{i}{j}"
                    charged = load if edge == "rise" else SIDE_LOAD
                    trials.append((fetch(figures, f"{p}_clear_delay") * 1e9,
                                   fetch(figures, f"{p}_clear_slew") * 1e9,
                                   energy(figures, f"{p}_e_clear", vdd, charged)))
                delay[i][j], slew_grid[i][j], power[i][j] = slowest(trials)
        return ({f"cell_{edge}": table("delay_template", delay, ctx.slews, ctx.loads),
                 f"{edge}_transition": table("delay_template", slew_grid, ctx.slews, ctx.loads)},
                {f"{edge}_power": table("energy_template", power, ctx.slews, ctx.loads)})

    clear_q_delays, clear_q_power = clear_tables("Q")
    clear_q_n_delays, clear_q_n_power = clear_tables("Q_N")

    # input pins: capacitance and energy with no output change
    pins = ["CLK", "RESET_B"] if internal_d else PINS
    charges = {pin: [] for pin in pins}
    passive_power = {}
    for (pin, q, clk, d, reset_b), passive_figures in zip(cases, passive):
        slews = clock_slews if pin == "CLK" else ctx.slews
        for i, _ in enumerate(slews):
            p = f"p{i}"
            end = fetch(passive_figures, f"{p}_q_end")
            if (end > vdd / 2) != bool(q):
                raise CharacteriseError(f"{name}/{passive_name(pin, q, clk, reset_b)}: {p} "
                                        f"changed Q to {end:.3f} V")
            first = fetch(passive_figures, f"{p}_q_first") / vdd
            second = fetch(passive_figures, f"{p}_q_second") / vdd
            rise, fall = (-first, second) if pin != "RESET_B" else (-second, first)
            charges[pin].append((rise * 1e12, fall * 1e12))
            e_first = energy(passive_figures, f"{p}_e_first", vdd, 0)
            e_second = energy(passive_figures, f"{p}_e_second", vdd, 0)
            e_rise, e_fall = (e_first, e_second) if pin != "RESET_B" else (e_second, e_first)
            passive_power.setdefault(pin, {}).setdefault(i, []).append((e_rise, e_fall))

    def passive_tables(pin):
        slews = clock_slews if pin == "CLK" else ctx.slews
        rows = [passive_power[pin][i] for i in range(len(slews))]
        rise = [sum(r for r, _ in row) / len(row) for row in rows]
        fall = [sum(f for _, f in row) / len(row) for row in rows]
        return {"rise_power": liberty.Table("passive_energy_template", list(slews), rise),
                "fall_power": liberty.Table("passive_energy_template", list(slews), fall)}

    def capacitance(pin):
        rise = sum(r for r, _ in charges[pin]) / len(charges[pin])
        fall = sum(f for _, f in charges[pin]) / len(charges[pin])
        return dict(capacitance=(rise + fall) / 2, rise_capacitance=rise, fall_capacitance=fall)

    # constraints
    found = constraints(ctx, run, tally, clock_slews, state,
                        (clear_q_delays, clear_q_n_delays), internal_d) if ctx.constraints else {}

    def timings_of(pin):
        result = []
        for (constrained, related, timing_type), tables in found.items():
            if constrained == pin:
                result.append(liberty.Timing(related, timing_type, tables))
        return result

    data = [] if internal_d else [
        liberty.Pin("D", "input", nextstate_type="data", timings=timings_of("D"),
                    powers=[liberty.Power(passive_tables("D"))], **capacitance("D"))]
    pins = [
        liberty.Pin("CLK", "input", clock=True, max_transition=ctx.clock_slew,
                    timings=timings_of("CLK"),
                    powers=[liberty.Power(passive_tables("CLK"))], **capacitance("CLK")),
        *data,
        liberty.Pin("RESET_B", "input", timings=timings_of("RESET_B"),
                    powers=[liberty.Power(passive_tables("RESET_B"))], **capacitance("RESET_B")),
        liberty.Pin("Q", "output", function="IQ", max_capacitance=ctx.loads[-1], timings=[
            liberty.Timing("CLK", "rising_edge", q_delays, "non_unate"),
            liberty.Timing("RESET_B", "clear", clear_q_delays, "positive_unate")],
            powers=[liberty.Power(q_power, "CLK"), liberty.Power(clear_q_power, "RESET_B")]),
        liberty.Pin("Q_N", "output", function="IQN", max_capacitance=ctx.loads[-1], timings=[
            liberty.Timing("CLK", "rising_edge", q_n_delays, "non_unate"),
            liberty.Timing("RESET_B", "preset", clear_q_n_delays, "negative_unate")],
            powers=[liberty.Power(q_n_power, "CLK"), liberty.Power(clear_q_n_power, "RESET_B")]),
    ]
    return liberty.Cell(ctx.cell, ctx.area, pins, leakage=leakage,
                        ff={"names": ("IQ", "IQN"), "clear": "!RESET_B", "clocked_on": "CLK",
                            "next_state": "IQN" if internal_d else "D"},
                        footprint="tbit" if internal_d else "dfrtn")


dfrtn = partial(characterise, internal_d=False)
tbit = partial(characterise, internal_d=True)
