"""Clock-slew limit of the TSPC toggle loops"""

from dataclasses import dataclass
import json
import math
from pathlib import Path
import sys

from adtally import ngspice
from adtally.characterize.bisect import BisectError, Search
from adtally.characterize.pool import Deck, Pool, Tally

ROOT = Path(__file__).resolve().parents[3]
EDGES = ("rise", "fall")

FAST_SLEW = 18.6e-12
SETTLE = 2e-9
CYCLES = 4
LEVEL = 0.1
FASTEST = 0.05e-9
SLOWEST = 20e-9
STEPS = 8
Q_N_LOAD_FF = 1

# Q and Q_N before each of the 2 CYCLES + 1 edges, then the toggles after each edge
CHECKS = 2 * (2 * CYCLES + 1) + 2 * CYCLES

BENCH_NOTE = "CLK max_transition of both Liberty files"
# the slowest slew of the Liberty tables, past which timing tools would extrapolate
TABLE_TOP = 1.263e-9
SWEEP_NOTE = "slow CLK edge under test, 20 % to 80 %"


class SlewError(RuntimeError):
    pass


@dataclass(frozen=True)
class Loop:
    """A clocked cell wired to toggle: its instance line and what loads Q_N"""
    cell: str
    bench: Path
    ports: str          # instance nodes between the clock and the supplies, {edge} filled in
    load: str           # what Q_N drives, for the deck's comment and the record

    @property
    def netlist(self):
        return ROOT / "build" / "extracted" / f"{self.cell}.spice"

    @property
    def title(self):
        return f"{self.cell} toggle loop with one slow CLK edge"


LOOPS = {
    "adtally_dfrtn_1": Loop("adtally_dfrtn_1", ROOT / "benches" / "dfrtn_clock_slew.sp",
                            "q_n_{edge} rb q_{edge} q_n_{edge}",
                            f"Q_N with {Q_N_LOAD_FF:g} fF and its own D"),
    "adtally_tbit_1": Loop("adtally_tbit_1", ROOT / "benches" / "tbit_clock_slew.sp",
                           "rb q_{edge} q_n_{edge}", f"Q_N with {Q_N_LOAD_FF:g} fF"),
}
FLIP_FLOP = LOOPS["adtally_dfrtn_1"]


def loop_of(cell):
    if cell not in LOOPS:
        raise SlewError(f"{cell} has no toggle loop in the clock-slew sweep")
    return LOOPS[cell]


def conditions():
    found = ngspice.corners()
    return [found["tt"], found["ss"].at(-40), found["ss"].at(125),
            ngspice.FF_COLD.at(-40), ngspice.FF_HOT.at(125)]


def describe(corner):
    return f"{corner.process} {corner.vdd:.2f} V {corner.temp:g} C"


# Deck

def spice_time(seconds):
    if seconds >= 1e-9:
        return f"{seconds * 1e9:.6g}n"
    return f"{seconds * 1e12:.6g}p"


def deck(edges, slew, note=SWEEP_NOTE, loop=FLIP_FLOP):
    """Deck body below its title: one toggle loop for each slow edge"""
    lines = [
        "Vdd vdd 0 {vdd}",
        "",
        f"* {note}",
        f".param clk_slew={spice_time(slew)}",
        "",
        "* ramps are straight from 0 to 100 %, so they last slew / 0.6",
        f".param fast_slew={spice_time(FAST_SLEW)} settle={spice_time(SETTLE)} cycles={CYCLES}",
        ".param slow_ramp={clk_slew / 0.6} fast_ramp={fast_slew / 0.6}",
        ".param release=200p first={release + fast_ramp + settle}",
        ".param period={slow_ramp + fast_ramp + 2 * settle}",
        ".csparam period={period} first={first} settle={settle} cycles={cycles}",
        ".csparam up_rise={slow_ramp} up_fall={fast_ramp}",
        ".csparam stop={first + cycles * period}",
        "",
        "* release reset with CLK low",
        "Vrb rb 0 pwl(0 0 {release} 0 {release + fast_ramp} {vdd})",
    ]
    for edge in edges:
        rise, fall = ("slow_ramp", "fast_ramp") if edge == "rise" else ("fast_ramp", "slow_ramp")
        lines += [
            "",
            f"* slow {edge}, Q open, {loop.load}",
            f"Vclk_{edge} clk_{edge} 0 pulse(0 {{vdd}} {{first}} {{{rise}}} {{{fall}}} "
            "{settle} {period})",
            f"X{edge} clk_{edge} {loop.ports.format(edge=edge)} vdd 0 {loop.cell}",
            f"C{edge} q_n_{edge} 0 {Q_N_LOAD_FF:g}f",
        ]
    lines += [
        "",
        ".control",
        "tran 1p $&stop 0 5p",
        "",
        "* set thresholds from the supply",
        "let supply = v(vdd)[0]",
        "let half = 0.5 * supply",
        f"let margin = {LEVEL:g} * supply",
        "let last = length(time) - 1",
        "let later = time[1, last]",
        "define off(level, high) abs(level - high * supply) gt margin",
        "define toggles(steps, t1, t2) mean(steps * (later gt t1) * (later le t2)) * length(steps)",
        "",
        f"foreach edge {' '.join(edges)}",
        "  * mark every step in which Q crosses half the supply",
        "  let above = v(q_$edge) gt half",
        "  let crossed = abs(above[1, last] - above[0, last - 1])",
        "  let up = up_$edge",
        "  let wrong_levels = 0",
        "  let wrong_edges = 0",
        "  let checks = 0",
        "  let stored = 0",
        "  let cycle = 0",
        "",
        "  * sample 10 ps before each edge starts, count the crossings after it",
        "  while cycle le cycles",
        "    let rising = first + cycle * period",
        "    let falling = rising + up + settle",
        "    let sample = rising - 10p",
        "    meas tran q_level find v(q_$edge) at=$&sample",
        "    meas tran q_n_level find v(q_n_$edge) at=$&sample",
        "    let wrong_levels = wrong_levels + off(q_level, stored) + off(q_n_level, 1 - stored)",
        "    let checks = checks + 2",
        "    if cycle lt cycles",
        "      let wrong_edges = wrong_edges + (abs(toggles(crossed, rising, falling) - 1) gt 0.5)",
        "      let stored = 1 - stored",
        "      let sample = falling - 10p",
        "      meas tran q_level find v(q_$edge) at=$&sample",
        "      meas tran q_n_level find v(q_n_$edge) at=$&sample",
        "      let wrong_levels = wrong_levels + off(q_level, stored) + off(q_n_level, 1 - stored)",
        "      let wrong_edges = wrong_edges + (toggles(crossed, falling, rising + period) gt 0.5)",
        "      let checks = checks + 4",
        "    end",
        "    let cycle = cycle + 1",
        "  end",
        "",
        "  * print the counts for this edge",
        "  let {$edge}_wrong_levels = wrong_levels",
        "  let {$edge}_wrong_edges = wrong_edges",
        "  let {$edge}_wrong = wrong_levels + wrong_edges",
        "  let {$edge}_checks = checks",
        "  let {$edge}_toggles = mean(crossed) * length(crossed)",
        "  print {$edge}_wrong_levels {$edge}_wrong_edges {$edge}_wrong {$edge}_checks"
        " {$edge}_toggles",
        "end",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def bench_text(slew, loop=FLIP_FLOP):
    title = f"* {loop.cell} toggle loops, one with a slow CLK rise and one with a slow CLK fall\n"
    return title + deck(EDGES, slew, BENCH_NOTE, loop) + ".end\n"


def figure_names(edge):
    return tuple(f"{edge}_{name}" for name in
                 ("wrong_levels", "wrong_edges", "wrong", "checks", "toggles"))


def count(figures, name, source):
    value = figures.get(name)
    if value is None:
        raise SlewError(f"{source}: no figure {name}")
    if not math.isfinite(value) or value < 0 or abs(value - round(value)) > 1e-6:
        raise SlewError(f"{source}: {name} = {value!r} is not a count")
    return round(value)


def verdict(figures, edge, source):
    """True when every check of one edge held; refuses figures that are not whole counts"""
    checks = count(figures, f"{edge}_checks", source)
    if checks != CHECKS:
        raise SlewError(f"{source}: {checks} checks made, not {CHECKS}")
    levels = count(figures, f"{edge}_wrong_levels", source)
    edges = count(figures, f"{edge}_wrong_edges", source)
    wrong = count(figures, f"{edge}_wrong", source)
    if wrong != levels + edges:
        raise SlewError(f"{source}: {edge}_wrong = {wrong} is not {levels} + {edges}")
    return wrong == 0


def judge(folder, corner, edge, slew, netlist=None, loop=FLIP_FLOP):
    """One ngspice run of the toggle loop with the given edge slowed to `slew` seconds"""
    netlist = Path(netlist or loop.netlist)
    if not netlist.is_file():
        raise SlewError(f"{netlist} missing, run make extract first")
    figures = ngspice.run(folder, deck((edge,), slew, loop=loop), corner,
                          f".include {netlist.resolve()}\n", needed=figure_names(edge),
                          title=loop.title)
    return verdict(figures, edge, Path(folder) / ngspice.DECK)


# Sweep

def sweep(out, workers, netlist=None, slowest=SLOWEST, loop=FLIP_FLOP):
    """Bisect every edge at every condition, each round of all searches on one worker pool

    Returns (condition, edge, Edge) for each search and the CPU seconds of ngspice.
    """
    netlist = Path(netlist or loop.netlist)
    if not netlist.is_file():
        raise SlewError(f"{netlist} missing, run make extract first")
    include = f".include {netlist.resolve()}\n"
    searches = {(corner, edge): Search(FASTEST, slowest, STEPS, log=True,
                                       name=f"{loop.cell} {corner.name} {edge}")
                for corner in conditions() for edge in EDGES}
    pool = Pool(Path(out), workers)
    tally = Tally()
    try:
        while pending := [(key, search.value()) for key, search in searches.items()
                          if search.value() is not None]:
            decks = [Deck(f"clockslew/{loop.cell}/{corner.name}/{edge}/{slew * 1e9:.4f}ns",
                          deck((edge,), slew, loop=loop), include, corner, figure_names(edge))
                     for (corner, edge), slew in pending]
            for ((corner, edge), slew), run, figures in zip(pending, decks,
                                                             pool.run(decks, tally)):
                passed = verdict(figures, edge, run.name)
                print(f"clockslew: {loop.cell} {corner.name} {edge:4} {slew * 1e9:8.4f} ns "
                      f"{'pass' if passed else 'fail'}", flush=True)
                searches[(corner, edge)].judge(passed)
    finally:
        pool.close()
    return [(corner, edge, search.edge()) for (corner, edge), search in searches.items()], \
        tally.cpu


# Results

def shortest(results):
    """The (condition, edge, Edge) whose passing end is the lowest"""
    if not results:
        raise SlewError("no limit to choose from")
    return min(results, key=lambda result: result[2].passing)


def rounded_down(seconds):
    return math.floor(seconds * 1e11 + 1e-6) / 1e11


def max_transition(limit):
    """CLK max_transition (s): the limit rounded down to 10 ps, never past the tables"""
    return min(rounded_down(limit), TABLE_TOP)


def shown(found):
    text = f"{found.passing * 1e9:.3f}"
    return f"at least {text}" if found.beyond else text


def table(results):
    lines = ["| Condition | CLK rise limit (ns) | CLK fall limit (ns) | Runs |",
             "|---|---|---|---|"]
    rows = {}
    for corner, edge, found in results:
        rows.setdefault(corner.name, {"corner": corner})[edge] = found
    for row in rows.values():
        runs = sum(row[edge].runs for edge in EDGES)
        lines.append(f"| {describe(row['corner'])} | {shown(row['rise'])} "
                     f"| {shown(row['fall'])} | {runs} |")
    return "\n".join(lines)


def record(results, seconds, slowest=SLOWEST, loop=FLIP_FLOP):
    found_at = {}
    for corner, edge, found in results:
        entry = found_at.setdefault(corner.name, {
            "process": corner.process, "vdd": corner.vdd, "temp": corner.temp})
        entry[edge] = {"limit_ns": found.passing * 1e9,
                       "failing_ns": None if found.beyond else found.failing * 1e9,
                       "beyond": found.beyond, "runs": found.runs}
    corner, edge, found = shortest(results)
    return {
        "cell": loop.cell,
        "range_ns": [FASTEST * 1e9, slowest * 1e9],
        "steps": STEPS,
        "fast_slew_ns": FAST_SLEW * 1e9,
        "cycles": CYCLES,
        "load": f"Q open, {loop.load}",
        "conditions": found_at,
        "shortest": {"limit_ns": found.passing * 1e9, "condition": corner.name, "edge": edge,
                     "beyond": found.beyond,
                     "rounded_ns": round(rounded_down(found.passing) * 1e9, 2),
                     "max_transition_ns": round(max_transition(found.passing) * 1e9, 4)},
        "runs": sum(found.runs for _, _, found in results),
        "cpu_s": seconds,
    }


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python -m adtally.characterize.clockslew")
    parser.add_argument("--cell", action="append", choices=sorted(LOOPS),
                        help="clocked cell to sweep (default: every one)")
    parser.add_argument("--out", default=str(ROOT / "build" / "clock_slew"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--netlist", help="netlist of the one cell swept "
                        "(default: build/extracted/CELL.spice)")
    parser.add_argument("--slowest", type=float, default=SLOWEST * 1e9,
                        help="slow end of the search in ns")
    parser.add_argument("--bench", help="write the sign-off bench of the one cell swept here "
                        "at the rounded limit")
    arguments = parser.parse_args(argv)
    cells = arguments.cell or list(LOOPS)
    if (arguments.bench or arguments.netlist) and len(cells) != 1:
        parser.error("--bench and --netlist need exactly one --cell")
    out = Path(arguments.out)
    slowest = arguments.slowest * 1e-9
    out.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        if one(LOOPS[cell], out, arguments, slowest):
            return 1
    return 0


def one(loop, out, arguments, slowest):
    """Sweep one cell and write its record; non-zero when a search failed"""
    result = out / f"{loop.cell}.json"

    # start without an old result
    result.unlink(missing_ok=True)

    # bisect every edge at every condition
    print(f"clockslew: {loop.cell}, {2 * len(conditions())} searches of {STEPS} steps from "
          f"{FASTEST * 1e9:g} ns to {slowest * 1e9:g} ns on {arguments.workers} workers in {out}",
          flush=True)
    try:
        results, seconds = sweep(out, arguments.workers, arguments.netlist, slowest, loop)
    except (BisectError, SlewError, ngspice.SpiceError) as failure:
        print(f"clockslew: no limit for {loop.cell}, because a search failed: {failure}",
              file=sys.stderr)
        return 1
    for corner, edge, found in results:
        if found.beyond:
            ending = "the slow end passed"
        else:
            ending = f"fails at {found.failing * 1e9:.3f} ns"
        print(f"clockslew: {loop.cell} {corner.name} {edge} limit {shown(found)} ns, {ending}, "
              f"{found.runs} runs", flush=True)
    print(f"clockslew: ngspice used {seconds:.1f} CPU seconds on {loop.cell}")

    # report and record
    data = record(results, seconds, slowest, loop)
    best = data["shortest"]
    print(table(results))
    print(f"clockslew: {loop.cell} shortest limit {'at least ' if best['beyond'] else ''}"
          f"{best['limit_ns']:.3f} ns, CLK {best['edge']} at {best['condition']}; "
          f"max_transition {best['max_transition_ns']:g} ns; {data['runs']} runs")
    result.write_text(json.dumps(data, indent=1) + "\n")
    print(f"clockslew: wrote {result}")
    if arguments.bench:
        Path(arguments.bench).write_text(bench_text(best["max_transition_ns"] * 1e-9, loop))
        print(f"clockslew: wrote {arguments.bench}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
