"""Recovery and removal of the flip-flop and the toggle bit after resets of several widths

The characteriser searches recovery and removal after a settled reset and after resets of
the widths of its own ladder. This bench holds the committed Liberty to the shortest reset,
to longer ones between and past those of the ladder, and to a reset held from the start:
Q = 1 is stored, RESET_B falls for a multiple of the Liberty's RESET_B min_pulse_width, or is
low from the start, and rises at the Liberty's recovery or removal from one rising CLK edge.
At the removal the edge must be ignored, and at the recovery it must be taken.
"""

from adtally.benchio import (ROOT, BenchError, at_rail, command, fetch, grid_index, one_table,
                             run_cells)
from adtally.characterize import flop, liberty
from adtally.characterize.cells import SIDE_LOAD, SLOWER, ramp, settle_time
from adtally.characterize.decks import DeckError, Point, Wave, deck

# figure prefix of each cell
CELLS = {"adtally_dfrtn_1": "dfrtn", "adtally_tbit_1": "tbit"}
OUTPUTS = ["Q", "Q_N"]

# RESET_B low pulses, as multiples of the Liberty's RESET_B min_pulse_width; None is RESET_B
# low from the start of the run. Past the shortest, the widths lie between and past those
# that the characteriser searches after.
RESETS = (1.0, 1.1, 1.2, 1.4, 1.7, 3.0, None)

PROBE_BEFORE = 0.01         # ns

# Liberty figures

def figures_of(path, top, cell):
    """{(CLK slew, RESET_B slew): {"width", "recovery_rising", "removal_rising"}} in ns"""
    try:
        found = liberty.timings(top, cell)
    except liberty.LibertyError as error:
        raise BenchError(f"{path}: {error}") from None
    widths = one_table(path, cell, found, "RESET_B", "RESET_B", "min_pulse_width",
                       "fall_constraint")
    if widths.index_2 is not None:
        raise BenchError(f"{path}: {cell}/RESET_B min_pulse_width fall_constraint has two "
                         "indexes")
    tables = {kind: one_table(path, cell, found, "RESET_B", "CLK", kind, "rise_constraint")
              for kind in ("recovery_rising", "removal_rising")}
    grid = {}
    for kind, table in tables.items():
        if table.index_2 is None:
            raise BenchError(f"{path}: {cell}/RESET_B {kind} has one index")
        for i, clock in enumerate(table.index_1):
            for j, reset in enumerate(table.index_2):
                width = widths.at(grid_index(widths.index_1, reset,
                                             f"{path}: {cell}/RESET_B min_pulse_width"))
                if width <= 0:
                    raise BenchError(f"{path}: {cell}/RESET_B min_pulse_width is {width:g} ns")
                grid.setdefault((clock, reset), {"width": width})[kind] = table.at(i, j)
    return grid


# Deck

def point_name(kind, k, r):
    return f"{kind[:3]}{k}_r{r}"


def release_point(name, cell, kind, clock_slew, reset_slew, width, times, bound, scale):
    """One trial: Q = 1 stored, then a RESET_B low pulse of `times` the width (or RESET_B low
    from the start when `times` is None), released at the Liberty's `bound` from CLK

    The stored state and the pulse come from the characteriser's own short-reset history,
    started at time zero as from its settled reset.
    """
    low = width * (times or 1)
    offset = bound if kind == "removal_rising" else -bound      # release less CLK
    waves = {"CLK": Wave(0), "RESET_B": Wave(0)}
    fall_at, clock_at, release_at = flop.short_reset_waves(
        waves, flop.STATE_READY * scale, scale, low, offset, clock_slew, reset_slew)
    if times is None:
        # the same release and CLK edge, with RESET_B low from the start and nothing stored
        waves = {"CLK": Wave(0).to(clock_at, 1, clock_slew),
                 "RESET_B": Wave(0).to(release_at, 1, reset_slew)}
    if cell == "adtally_dfrtn_1":
        waves["D"] = Wave(1)

    stop = max(clock_at, release_at) + ramp(max(clock_slew, reset_slew)) + \
        settle_time(SIDE_LOAD, scale) + 0.5 * scale
    point = Point(name, waves, {"Q": SIDE_LOAD, "Q_N": SIDE_LOAD}, stop)
    point.level("q_before", "q", fall_at - ramp(reset_slew) / 2 - PROBE_BEFORE)
    point.extreme("q_low", "min", "q", fall_at, stop - PROBE_BEFORE)
    point.level("q_end", "q", stop - PROBE_BEFORE)
    point.level("q_n_end", "q_n", stop - PROBE_BEFORE)
    return point


def cell_deck(cell, netlist, corner, grid):
    if corner.process not in SLOWER:
        raise BenchError(f"{cell}: no settling scale for process {corner.process!r}")
    scale = SLOWER[corner.process]
    points = []
    for kind in ("removal_rising", "recovery_rising"):
        for k, ((clock_slew, reset_slew), figures) in enumerate(sorted(grid.items())):
            for r, times in enumerate(RESETS):
                points.append(release_point(point_name(kind, k, r), cell, kind, clock_slew,
                                            reset_slew, figures["width"], times, figures[kind],
                                            scale))
    try:
        return deck(f"{cell}/{corner.name}/reset_release", cell, netlist, corner, points, OUTPUTS)
    except DeckError as error:
        raise BenchError(f"{cell}: {error}") from None


# Judging

def judge(cell, figures, vdd, grid):
    """{figure: value} of one cell: the trials whose CLK edge went the wrong way"""
    prefix = CELLS[cell]
    wrong = {}
    for kind, taken in (("removal_rising", False), ("recovery_rising", True)):
        short = kind.split("_")[0]
        wrong[short] = 0
        for k, ((clock_slew, reset_slew), values) in enumerate(sorted(grid.items())):
            for r, times in enumerate(RESETS):
                name = point_name(kind, k, r)
                start = fetch(figures, f"{name}_q_before")
                q, q_n = fetch(figures, f"{name}_q_end"), fetch(figures, f"{name}_q_n_end")
                reset = "RESET_B low from the start" if times is None else \
                    f"a {values['width'] * times * 1e3:.1f} ps reset"
                where = (f"{cell}, {short} {values[kind] * 1e3:.1f} ps, CLK {clock_slew:g} ns, "
                         f"RESET_B {reset_slew:g} ns, {reset}")

                # refuse a run that did not start from the intended state, or whose reset
                # did not clear Q, since either would make a taken edge look right or wrong
                stored = 0 if times is None else 1
                if not at_rail(start, stored, vdd):
                    raise BenchError(f"{where}: Q at {start:.3f} V before the reset, "
                                     f"not {stored}")
                low = fetch(figures, f"{name}_q_low")
                if not at_rail(low, 0, vdd):
                    raise BenchError(f"{where}: Q no lower than {low:.3f} V after RESET_B "
                                     "falls, so the reset did not clear it")
                after = int(taken)
                right = at_rail(q, after, vdd) and at_rail(q_n, 1 - after, vdd)
                print(f"release: {where}: Q {q:.3f} V, Q_N {q_n:.3f} V, edge "
                      f"{'taken' if q > vdd / 2 else 'ignored'}, "
                      f"{'right' if right else 'wrong'}", flush=True)
                wrong[short] += not right
    return {f"{prefix}_{short}_wrong": count for short, count in wrong.items()}


# Command

def read_figures(path, top, cell, corner):
    """The table points of a cell, as the bench prints them"""
    grid = figures_of(path, top, cell)
    for (clock_slew, reset_slew), values in sorted(grid.items()):
        print(f"release: {cell} at {corner.name} from {path}, CLK {clock_slew:g} ns, "
              f"RESET_B {reset_slew:g} ns: RESET_B pulse {values['width'] * 1e3:.1f} ps, "
              f"recovery {values['recovery_rising'] * 1e3:.1f} ps, removal "
              f"{values['removal_rising'] * 1e3:.1f} ps", flush=True)
    return grid


def run(config, root=ROOT):
    """Every figure of both cells at sign-off's corner"""
    return run_cells("release", CELLS, config, root, read_figures, cell_deck, judge)


main = command(
    "release",
    "Judge the Liberty recovery and removal of the flip-flop and the toggle "
    "bit after resets of several widths, as a sign-off command bench",
    run)


if __name__ == "__main__":
    raise SystemExit(main())
