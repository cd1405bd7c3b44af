"""Clock-slew limit of the TSPC toggle loops"""

from dataclasses import dataclass
import json
import math
from pathlib import Path
import re
import shlex
import subprocess
import sys

from adtally import ngspice
from adtally.characterize.bisect import BisectError, Search
from adtally.characterize.count import digest, shown_path
from adtally.characterize.pool import Deck, Pool, Tally

ROOT = Path(__file__).resolve().parents[3]
EDGES = ("rise", "fall")

FAST_SLEW = 18.6e-12
SETTLE = 2e-9
CYCLES = 4
LEVEL = 0.1
FASTEST = 0.05e-9
STEPS = 8
Q_N_LOAD_FF = 1

# the slowest slew of the Liberty tables, past which timing tools would extrapolate
TABLE_TOP = 1.263e-9
# The CI search stops at twice the table top, rounded to 10 ps. The Liberty never uses a
# slower CLK edge, and a pass there keeps a margin of two on the capped max_transition.
SLOWEST = round(2 * TABLE_TOP * 1e11) / 1e11

# The study searches on to 20 ns outside CI and keeps its record in the repository.
STUDY_SLOWEST = 20e-9
STUDIES = ROOT / "studies" / "clock_slew"
STUDY_COMMAND = "make clockslew-study"

# Q and Q_N before each of the 2 CYCLES + 1 edges, then the toggles after each edge
CHECKS = 2 * (2 * CYCLES + 1) + 2 * CYCLES

BENCH_NOTE = "CLK max_transition of both Liberty files"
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


def nanoseconds(seconds):
    return round(seconds * 1e9, 6)


def record(results, seconds, slowest=SLOWEST, loop=FLIP_FLOP):
    found_at = {}
    for corner, edge, found in results:
        entry = found_at.setdefault(corner.name, {
            "process": corner.process, "vdd": corner.vdd, "temp": corner.temp})
        entry[edge] = {"limit_ns": nanoseconds(found.passing),
                       "failing_ns": None if found.beyond else nanoseconds(found.failing),
                       "beyond": found.beyond, "runs": found.runs}
    corner, edge, found = shortest(results)
    return {
        "cell": loop.cell,
        "range_ns": [nanoseconds(FASTEST), nanoseconds(slowest)],
        "steps": STEPS,
        "fast_slew_ns": FAST_SLEW * 1e9,
        "cycles": CYCLES,
        "load": f"Q open, {loop.load}",
        "conditions": found_at,
        "shortest": {"limit_ns": nanoseconds(found.passing), "condition": corner.name,
                     "edge": edge, "beyond": found.beyond,
                     "rounded_ns": round(rounded_down(found.passing) * 1e9, 2),
                     "max_transition_ns": round(max_transition(found.passing) * 1e9, 4)},
        "runs": sum(found.runs for _, _, found in results),
        "cpu_s": seconds,
    }


# Study

def revision():
    """The short commit of the checkout and whether its tree is clean"""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, check=True,
                                 capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise SlewError(f"a study needs the commit it is run at, and git gave none: {error}") \
            from None
    if not commit:
        raise SlewError("a study needs the commit it is run at, and git gave none")
    return commit, not changes.strip()


def study(data, command, commit, clean, netlist, sha256):
    return {"note": "Generated file, rerun its command to renew it rather than edit it.",
            "command": command, "commit": commit, "clean": clean,
            "netlist": shown_path(netlist), "netlist_sha256": sha256, **data}


def study_current(cell, netlist=None, folder=STUDIES):
    """The study record of a cell, refused unless it was run on this very netlist"""
    loop = loop_of(cell)
    netlist = Path(netlist or loop.netlist)
    path = Path(folder) / f"{cell}.json"
    where = shown_path(path)

    # read the record
    if not path.is_file():
        raise SlewError(f"{where} missing; run {STUDY_COMMAND}")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SlewError(f"{where}: {error}") from None
    if not isinstance(data, dict) or data.get("cell") != cell:
        found = data.get("cell") if isinstance(data, dict) else None
        raise SlewError(f"{where} is for {found!r}, not {cell}")
    stated = data.get("netlist_sha256")
    if not isinstance(stated, str) or not re.fullmatch(r"[0-9a-f]{64}", stated):
        raise SlewError(f"{where}: netlist_sha256 = {stated!r} is not a SHA-256 digest")
    commit = data.get("commit")
    if not isinstance(commit, str) or not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise SlewError(f"{where}: commit = {commit!r} is not a git commit")
    if not isinstance(data.get("clean"), bool):
        raise SlewError(f"{where}: clean = {data.get('clean')!r} is not true or false")

    # hold it to the netlist
    if not netlist.is_file():
        raise SlewError(f"{shown_path(netlist)} missing, run make extract first")
    found = digest(netlist)
    if found != stated:
        raise SlewError(f"{where} was run on a netlist of SHA-256 {stated[:16]}..., but "
                        f"{shown_path(netlist)} has {found[:16]}...; rerun {STUDY_COMMAND}")
    return data


# Command

def main(argv=None):
    import argparse
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m adtally.characterize.clockslew")
    parser.add_argument("--cell", action="append", choices=sorted(LOOPS),
                        help="clocked cell to sweep (default: every one)")
    parser.add_argument("--out", default=str(ROOT / "build" / "clock_slew"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--netlist", help="netlist of the one cell swept "
                        "(default: build/extracted/CELL.spice)")
    parser.add_argument("--slowest", type=float,
                        help=f"slow end of the search in ns (default: {SLOWEST * 1e9:g}, "
                        f"or {STUDY_SLOWEST * 1e9:g} for a study)")
    parser.add_argument("--study", metavar="FOLDER",
                        help="write the record as a study into FOLDER, with the commit, the "
                        "command and the netlist's digest; the runs stay in --out")
    parser.add_argument("--bench", help="write the sign-off bench of the one cell swept here "
                        "at the rounded limit")
    arguments = parser.parse_args(argv)
    cells = arguments.cell or list(LOOPS)
    if (arguments.bench or arguments.netlist) and len(cells) != 1:
        parser.error("--bench and --netlist need exactly one --cell")
    out = Path(arguments.out)
    if arguments.slowest is not None:
        slowest = arguments.slowest * 1e-9
    else:
        slowest = STUDY_SLOWEST if arguments.study else SLOWEST
    out.mkdir(parents=True, exist_ok=True)

    # take the commit before any record is written, which would leave the tree unclean
    provenance = None
    if arguments.study:
        try:
            commit, clean = revision()
        except SlewError as failure:
            print(f"clockslew: {failure}", file=sys.stderr)
            return 1
        command = shlex.join(["python", "-m", "adtally.characterize.clockslew", *argv])
        provenance = (command, commit, clean)
        print(f"clockslew: study at commit {commit}, "
              f"{'clean tree' if clean else 'tree with uncommitted changes'}", flush=True)

    for cell in cells:
        if one(LOOPS[cell], out, arguments, slowest, provenance):
            return 1
    return 0


def one(loop, out, arguments, slowest, provenance=None):
    """Sweep one cell and write its record; non-zero when a search failed"""
    netlist = Path(arguments.netlist or loop.netlist)
    if provenance:
        folder = Path(arguments.study)
        folder.mkdir(parents=True, exist_ok=True)
        result = folder / f"{loop.cell}.json"
    else:
        result = out / f"{loop.cell}.json"

        # start without an old result
        result.unlink(missing_ok=True)

    # hash the netlist before it is swept
    sha256 = None
    if provenance:
        if not netlist.is_file():
            print(f"clockslew: {netlist} missing, run make extract first", file=sys.stderr)
            return 1
        sha256 = digest(netlist)

    # bisect every edge at every condition
    print(f"clockslew: {loop.cell}, {2 * len(conditions())} searches of {STEPS} steps from "
          f"{FASTEST * 1e9:g} ns to {slowest * 1e9:g} ns on {arguments.workers} workers in {out}",
          flush=True)
    try:
        results, seconds = sweep(out, arguments.workers, netlist, slowest, loop)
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
    if provenance:
        data = study(data, *provenance, netlist, sha256)
    result.write_text(json.dumps(data, indent=1) + "\n")
    print(f"clockslew: wrote {result}")
    if arguments.bench:
        Path(arguments.bench).write_text(bench_text(best["max_transition_ns"] * 1e-9, loop))
        print(f"clockslew: wrote {arguments.bench}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
