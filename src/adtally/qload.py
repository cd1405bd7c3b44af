"""Load on Q of the reset flip-flop and the toggle bit"""

from adtally.benchio import (ROOT, BenchError, at_rail, command, fetch, grid_index, one_table,
                             run_cells)
from adtally.characterize import liberty
from adtally.characterize.cells import LOADS, SIDE_LOAD, SLOWER, ramp, settle_time
from adtally.characterize.decks import FAST_SLEW, DeckError, Point, Wave, deck

# figure prefix of each cell
CELLS = {"adtally_dfrtn_1": "dfrtn", "adtally_tbit_1": "tbit"}
OUTPUTS = ["Q", "Q_N"]

# loads on Q past the side load, and the one of the CLK to Q_N check
Q_LOADS = LOADS[1:]
ARC_LOAD = LOADS[1]

# the arcs check's tolerance: 5 % of the table or 2 ps (ns)
TOLERANCE_SHARE = 0.05
TOLERANCE_FLOOR = 0.002

# stimulus (ns)
RELEASE_AT = 0.2
FIRST_EDGE = 1.0
DATA_AFTER_FALL = 0.3
SECOND_AFTER_FALL = 1.5
PROBE_BEFORE = 0.01


class QloadError(BenchError):
    pass


def settle(slew):
    """Time (ns) an output edge into the heaviest Q load needs at the slowest corner

    This is the characteriser's settle, taken at 180 fF and the ss scale whatever the corner,
    so a lost write into that load has come to rest before it is judged.
    """
    return settle_time(LOADS[-1], SLOWER["ss"], slew)


def arc_ratio(simulated, table):
    """Distance of a delay (ns) from its table value, in units of the arcs check's tolerance"""
    return abs(simulated - table) / max(TOLERANCE_SHARE * table, TOLERANCE_FLOOR)


def worst_ratio(edges):
    """The worse of {edge: (simulated, table)}"""
    return max(arc_ratio(simulated, table) for simulated, table in edges.values())


def figures_of(path, top, cell):
    """The pulse widths and CLK to Q_N delays (ns) that the bench holds the cell to"""
    try:
        found = liberty.timings(top, cell)
    except liberty.LibertyError as error:
        raise QloadError(f"{path}: {error}") from None

    def one(pin, related, timing_type, kind):
        return one_table(path, cell, found, pin, related, timing_type, kind)

    # take each pulse width at its fastest slew
    widths = {}
    for pin, kind in (("CLK", "rise_constraint"), ("RESET_B", "fall_constraint")):
        table = one(pin, pin, "min_pulse_width", kind)
        if table.index_2 is not None:
            raise QloadError(f"{path}: {cell}/{pin} min_pulse_width {kind} has two indexes")
        widths[pin] = (table.index_1[0], table.at(0))
        if widths[pin][1] <= 0:
            raise QloadError(f"{path}: {cell}/{pin} min_pulse_width {kind} is "
                             f"{widths[pin][1]:g} ns")

    # read Q_N at the fastest slew and the side load
    delays = {}
    for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
        table = one("Q_N", "CLK", "rising_edge", kind)
        what = f"{path}: {cell}/Q_N {kind}"
        if table.index_2 is None:
            raise QloadError(f"{what} has one index")
        delays[edge] = table.at(grid_index(table.index_1, FAST_SLEW, what),
                                grid_index(table.index_2, SIDE_LOAD, what))
    return widths, delays


# Deck

def pulse_point(name, waves, load, pulse_at, width, slew):
    """Q before a pulse, and Q and Q_N once a lost edge into the heaviest load has settled"""
    stop = pulse_at + width + settle(slew)
    point = Point(name, waves, {"Q": load, "Q_N": SIDE_LOAD}, stop)
    point.level("q_before", "q", pulse_at - ramp(slew) / 2 - PROBE_BEFORE)
    point.level("q_end", "q", stop - PROBE_BEFORE)
    point.level("q_n_end", "q_n", stop - PROBE_BEFORE)
    return point


def write_point(name, cell, load, clock):
    """After a reset, one CLK high pulse of the width given, with D = 1 on the flip-flop"""
    slew, width = clock
    waves = {"CLK": Wave(0).pulse(FIRST_EDGE, width, slew), "RESET_B": Wave(0).to(RELEASE_AT, 1)}
    if cell == "adtally_dfrtn_1":
        waves["D"] = Wave(1)
    return pulse_point(name, waves, load, FIRST_EDGE, width, slew)


def reset_point(name, cell, load, reset):
    """Q = 1 stored by a long CLK pulse, then one RESET_B low pulse of the width given"""
    slew, width = reset
    rest = settle(FAST_SLEW)
    fall_at = FIRST_EDGE + rest
    reset_at = fall_at + rest
    waves = {"CLK": Wave(0).to(FIRST_EDGE, 1).to(fall_at, 0),
             "RESET_B": Wave(0).to(RELEASE_AT, 1).pulse(reset_at, width, slew)}
    if cell == "adtally_dfrtn_1":
        waves["D"] = Wave(1)
    return pulse_point(name, waves, load, reset_at, width, slew)


def arc_point(name, cell, vdd):
    """Capture 1 then 0 at the fastest CLK slew, with ARC_LOAD on Q, timing Q_N both ways

    The toggle bit captures the same two values, from its own Q_N.
    """
    rest = settle(FAST_SLEW)
    fall_at = FIRST_EDGE + rest
    second = fall_at + SECOND_AFTER_FALL
    waves = {"CLK": Wave(0).to(FIRST_EDGE, 1).to(fall_at, 0).to(second, 1),
             "RESET_B": Wave(0).to(RELEASE_AT, 1)}
    if cell == "adtally_dfrtn_1":
        waves["D"] = Wave(1).to(fall_at + DATA_AFTER_FALL, 0)
    point = Point(name, waves, {"Q": ARC_LOAD, "Q_N": SIDE_LOAD}, second + rest)
    before = ramp(FAST_SLEW)
    point.delay("fall", "clk", "rise", FIRST_EDGE - before, "q_n", "fall", FIRST_EDGE - before, vdd)
    point.delay("rise", "clk", "rise", second - before, "q_n", "rise", second - before, vdd)
    return point


def cell_deck(cell, netlist, corner, widths):
    points = []
    for kind, make, pin in (("write", write_point, "CLK"), ("reset", reset_point, "RESET_B")):
        points.append(make(f"{kind}_side", cell, SIDE_LOAD, widths[pin]))
        points += [make(f"{kind}{n}", cell, load, widths[pin]) for n, load in enumerate(Q_LOADS)]
    points.append(arc_point("arc", cell, corner.vdd))
    try:
        return deck(f"{cell}/{corner.name}/q_load", cell, netlist, corner, points, OUTPUTS)
    except DeckError as error:
        raise QloadError(f"{cell}: {error}") from None


# Judging

def judge(cell, figures, vdd, widths, delays):
    """{figure: value} of one cell, from the figures of its deck"""
    prefix = CELLS[cell]
    wrong = {"clk_width": 0, "reset_width": 0}
    for kind, point, pin, before, after in (("clk_width", "write", "CLK", 0, 1),
                                            ("reset_width", "reset", "RESET_B", 1, 0)):
        for name, load in [(f"{point}_side", SIDE_LOAD),
                           *((f"{point}{n}", load) for n, load in enumerate(Q_LOADS))]:
            start = fetch(figures, f"{name}_q_before")
            q, q_n = fetch(figures, f"{name}_q_end"), fetch(figures, f"{name}_q_n_end")
            where = f"{cell}, {pin} pulse {widths[pin][1] * 1e3:.1f} ps, {load * 1e3:g} fF on Q"

            # refuse a run that did not start from the intended state
            if not at_rail(start, before, vdd):
                raise QloadError(f"{where}: Q at {start:.3f} V before the pulse, not {before}")

            held = at_rail(q, after, vdd) and at_rail(q_n, 1 - after, vdd)
            print(f"qload: {where}: Q {q:.3f} V, Q_N {q_n:.3f} V, "
                  f"{'right' if held else 'wrong'}", flush=True)

            # Stop on a miss at the Liberty's own load, where the stimulus or the Liberty must
            # be wrong, so no count of the heavier loads would mean anything.
            if load == SIDE_LOAD:
                if not held:
                    raise QloadError(f"{where}: Q {q:.3f} V and Q_N {q_n:.3f} V at the end, so the "
                                     "pulse fails even at the Liberty's own load")
                continue
            wrong[kind] += not held

    # compare Q_N with its tables
    edges = {}
    for edge in ("rise", "fall"):
        simulated = fetch(figures, f"arc_{edge}_delay") * 1e9
        edges[edge] = (simulated, delays[edge])
        print(f"qload: {cell}, CLK to Q_N {edge}, {ARC_LOAD * 1e3:g} fF on Q: "
              f"{simulated * 1e3:.1f} ps against {delays[edge] * 1e3:.1f} ps", flush=True)

    result = {f"{prefix}_clk_width_wrong": wrong["clk_width"],
              f"{prefix}_reset_width_wrong": wrong["reset_width"],
              f"{prefix}_q_n_ratio": worst_ratio(edges)}
    for edge, (simulated, table) in edges.items():
        result[f"{prefix}_q_n_{edge}_ps"] = simulated * 1e3
        result[f"{prefix}_q_n_{edge}_table_ps"] = table * 1e3
    return result


# Command

def read_figures(path, top, cell, corner):
    """(pulse widths, Q_N delays) of a cell, as the bench prints them"""
    widths, delays = figures_of(path, top, cell)
    print(f"qload: {cell} at {corner.name} from {path}: CLK pulse "
          f"{widths['CLK'][1] * 1e3:.1f} ps, RESET_B pulse "
          f"{widths['RESET_B'][1] * 1e3:.1f} ps, Q_N rise {delays['rise'] * 1e3:.1f} ps "
          f"and fall {delays['fall'] * 1e3:.1f} ps", flush=True)
    return widths, delays


def run(config, root=ROOT):
    """Every figure of both cells at sign-off's corner"""
    return run_cells("qload", CELLS, config, root, read_figures,
                     lambda cell, netlist, corner, wanted: cell_deck(cell, netlist, corner,
                                                                     wanted[0]),
                     lambda cell, printed, vdd, wanted: judge(cell, printed, vdd, *wanted))


main = command(
    "qload",
    "Judge the Liberty pulse widths and CLK to Q_N of the flip-flop and the "
    "toggle bit with a load on Q, as a sign-off command bench",
    run)


if __name__ == "__main__":
    raise SystemExit(main())
