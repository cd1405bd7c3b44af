"""Energy per count of the toggle loops"""

import argparse
from dataclasses import dataclass
import hashlib
import json
import math
from pathlib import Path
import sys

from adtally import ngspice
from adtally.characterize.decks import DeckError, ports
from adtally.characterize.pool import Deck, Pool, Tally

ROOT = Path(__file__).resolve().parents[3]
COMMAND = "python -m adtally.characterize.count"

SLEW = 0.0186               # ns, 20 % to 80 % of both CLK edges
RAMP = SLEW / 0.6           # ns, the straight ramp from 0 to 100 %
LOAD_FF = 1                 # on Q and on Q_N
RELEASE = 0.2               # ns, RESET_B starts to rise
FIRST = 1.0                 # ns, the first rising CLK ramp starts
PERIOD = 3.0                # ns, CLK high for half of it
COUNTS = 2                  # after reset, so the first sets Q and the second clears it
LEAD = 0.01                 # ns, a window opens this long before its rising ramp
LEVEL = 0.1                 # of the supply, how far a settled output may be from its rail
MAX_STEP = 0.005            # ns


class CountError(RuntimeError):
    pass


@dataclass(frozen=True)
class Loop:
    """A clocked cell wired to count: the node on each of its ports"""
    cell: str
    wiring: dict
    loop: str               # how D is fed, for the record

    def instance(self, netlist):
        order = ports(netlist, self.cell)
        unknown = [port for port in order if port not in self.wiring]
        if unknown:
            raise CountError(f"{self.cell}: no node for port {', '.join(unknown)}")
        return f"Xdut {' '.join(self.wiring[port] for port in order)} {self.cell}"


SUPPLIES = {"VDD": "vdd", "VSS": "0"}
LOOPS = {
    "adtally_tbit_1": Loop("adtally_tbit_1",
                           {"CLK": "clk", "RESET_B": "rb", "Q": "q", "Q_N": "q_n", **SUPPLIES},
                           "D is Q_N inside the cell"),
    "sg13g2_dfrbp_1": Loop("sg13g2_dfrbp_1",
                           {"CLK": "clk", "D": "q_n", "RESET_B": "rb", "Q": "q", "Q_N": "q_n",
                            **SUPPLIES},
                           "D tied to Q_N outside the cell"),
}


# Timing of the deck

def rising(count):
    """Start of the rising CLK ramp of a count, numbered from 1 (ns)"""
    return FIRST + (count - 1) * PERIOD


def window(count):
    return rising(count) - LEAD, rising(count + 1) - LEAD


def stop_time():
    return rising(COUNTS + 1)


def clock_wave(vdd):
    points = [(0.0, 0.0)]
    for count in range(1, COUNTS + 1):
        start = rising(count)
        falling = start + PERIOD / 2
        points += [(start, 0.0), (start + RAMP, vdd), (falling, vdd), (falling + RAMP, 0.0)]
    points.append((stop_time() + 1.0, 0.0))
    return " ".join(f"{t:.6g}n {v:.6g}" for t, v in points)


def deck(loop, netlist, corner):
    """Deck body below its title: reset, then COUNTS counts with every measure"""
    vdd = corner.vdd
    lines = [
        "Vvdd vdd 0 {vdd}",
        f"Vrb rb 0 pwl(0 0 {RELEASE:g}n 0 {RELEASE + RAMP:.6g}n {vdd:g})",
        f"Vclk clk 0 pwl({clock_wave(vdd)})",
        loop.instance(netlist),
        f"Cq q 0 {LOAD_FF:g}f",
        f"Cq_n q_n 0 {LOAD_FF:g}f",
        ".option method=gear",
        ".control",
        f"tran 1p {stop_time():.6g}n 0 {MAX_STEP:g}n",
    ]
    for count in range(1, COUNTS + 1):
        start, end = window(count)
        middle = start + PERIOD / 2
        lines.append(f"meas tran charge{count} integ i(vvdd) from={start:.6g}n to={end:.6g}n")
        for name, at in (("start", start), ("high", middle), ("end", end)):
            for node in ("q", "q_n"):
                lines.append(f"meas tran {node}_{name}{count} find v({node}) at={at:.6g}n")
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def needed():
    return tuple(f"{name}{count}" for count in range(1, COUNTS + 1)
                 for name in ("charge", "q_start", "q_n_start", "q_high", "q_n_high",
                              "q_end", "q_n_end"))


# Reading a run

def fetch(figures, name, source):
    value = figures.get(name)
    if value is None:
        raise CountError(f"{source}: no figure {name}")
    if not math.isfinite(value):
        raise CountError(f"{source}: {name} = {value!r} is not a finite number")
    return value


def counts(figures, corner, source):
    """Energy and levels of each measured count; refuses a count that did not toggle"""
    vdd = corner.vdd
    found = []
    stored = 0
    for count in range(1, COUNTS + 1):
        levels = {f"{node}_{name}": fetch(figures, f"{node}_{name}{count}", source)
                  for name in ("start", "high", "end") for node in ("q", "q_n")}

        # require the old Q at the start, and the new Q before the falling edge and at the end
        expected = {"start": stored, "high": 1 - stored, "end": 1 - stored}
        for name, q in expected.items():
            for node, level in (("q", q), ("q_n", 1 - q)):
                volts = levels[f"{node}_{name}"]
                if abs(volts - level * vdd) > LEVEL * vdd:
                    raise CountError(
                        f"{source}: count {count} did not toggle Q from {stored} to "
                        f"{1 - stored} on its rising edge; {node.upper()} is at {volts:.3f} V "
                        f"at its {name}, not {level * vdd:.2f} V")
        energy = -fetch(figures, f"charge{count}", source) * vdd * 1e15
        if energy <= 0:
            raise CountError(f"{source}: count {count} drew {energy:.3g} fJ from VDD")
        found.append({"count": count, "q_from": stored, "q_to": 1 - stored,
                      "energy_fj": round(energy, 4),
                      **{f"{name}_v": round(volts, 4) for name, volts in levels.items()}})
        stored = 1 - stored
    return found


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def measure(loop, netlist, corners, pool, tally):
    """Counts of one loop at each corner, as the record's corners table"""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CountError(f"{netlist} is missing; run signoff extract first")
    text = netlist.read_text()
    include = f".include {netlist.resolve()}\n"
    decks = [Deck(f"count/{loop.cell}/{corner.name}", deck(loop, text, corner), include,
                  corner, needed()) for corner in corners]
    found = {}
    for corner, run, figures in zip(corners, decks, pool.run(decks, tally)):
        entries = counts(figures, corner, run.name)
        mean = sum(entry["energy_fj"] for entry in entries) / len(entries)
        found[corner.name] = {"process": corner.process, "vdd": corner.vdd, "temp": corner.temp,
                              "counts": entries, "mean_fj": round(mean, 4)}
        shown = ", ".join(f"count {entry['count']} (Q {entry['q_from']} to {entry['q_to']}) "
                          f"{entry['energy_fj']:.2f} fJ" for entry in entries)
        print(f"count: {loop.cell} {corner.name}: {shown}, mean {mean:.2f} fJ", flush=True)
    return found


def record(loop, netlist, found, command, cpu):
    return {
        "cell": loop.cell,
        "loop": loop.loop,
        "netlist": shown_path(netlist),
        "netlist_sha256": digest(netlist),
        "energy": "supply",
        "clk_slew_ns": SLEW,
        "period_ns": PERIOD,
        "loads_ff": {"Q": LOAD_FF, "Q_N": LOAD_FF},
        "window": f"from {LEAD * 1000:g} ps before a rising CLK ramp starts to {LEAD * 1000:g} "
                  "ps before the next one starts",
        "corners": found,
        "command": command,
        "cpu_s": round(cpu, 2),
    }


def shown_path(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--cell", action="append", choices=sorted(LOOPS),
                        help="loop to simulate (default: every one)")
    parser.add_argument("--out", default=str(ROOT / "build" / "count_energy"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"),
                        help="folder of the extracted netlists, CELL.spice")
    arguments = parser.parse_args(argv)
    cells = arguments.cell or list(LOOPS)
    out = Path(arguments.out)
    command = " ".join([COMMAND, *argv])

    # start without old records
    out.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (out / f"{cell}.json").unlink(missing_ok=True)

    # simulate every loop at every sign-off corner
    pool = Pool(out / "runs", arguments.workers)
    written = []
    try:
        corners = list(ngspice.corners().values())
        names = ", ".join(corner.name for corner in corners)
        print(f"count: {', '.join(cells)} at {names}, {COUNTS} counts after reset, "
              f"{SLEW * 1000:g} ps CLK edges, {LOAD_FF:g} fF on Q and Q_N, on "
              f"{arguments.workers} workers", flush=True)
        for cell in cells:
            loop = LOOPS[cell]
            netlist = Path(arguments.extracted) / f"{cell}.spice"
            tally = Tally()
            found = measure(loop, netlist, corners, pool, tally)
            path = out / f"{cell}.json"
            path.write_text(json.dumps(record(loop, netlist, found, command, tally.cpu),
                                       indent=1) + "\n")
            written.append((cell, tally))
            print(f"count: wrote {path}, {tally.decks} decks, {tally.cpu:.1f} s CPU", flush=True)
    except (CountError, DeckError, ngspice.SpiceError) as error:
        print(f"count: {error}", file=sys.stderr)
        return 1
    finally:
        pool.close()
    print(f"count: ngspice used {sum(tally.cpu for _, tally in written):.1f} CPU seconds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
