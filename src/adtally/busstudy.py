"""Column-bus driver study"""

from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
import math
import os
from pathlib import Path
import re

from adtally import busload, kit, ngspice
from adtally.emitters import budget as emitter_budget, count as emitters  # noqa: F401

ROOT = Path(__file__).resolve().parents[2]
TITLE = "adtally bus study"
LEVEL = 0.1


class StudyError(RuntimeError):
    pass


class MeasureError(StudyError):
    pass


class NoRate(MeasureError):
    pass


@dataclass(frozen=True)
class Design:
    name: str
    cell: str
    about: str
    netlist: str


def spice_from_cdl(text):
    """Kit devices are subcircuits in ngspice, so M and Q lines become X lines"""
    lines = []
    for line in text.splitlines():
        if line[:1].upper() in ("M", "Q"):
            line = "X" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


def kit_subcircuits(names):
    text = (kit.stdcell() / "spice" / "sg13g2_stdcell.spice").read_text()
    found = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise StudyError(f"the kit's SPICE library has no {name}")
        found.append(match.group(0))
    return "\n".join(found) + "\n"


def designs(root=ROOT):
    keeper = spice_from_cdl((root / "cells" / "adtally_buskeep_1.cdl").read_text())
    bicmos = spice_from_cdl((root / "cells" / "adtally_bnlatch_1.cdl").read_text())
    cmos = spice_from_cdl((root / "benches" / "study" / "adtally_c2mos_bus.cdl").read_text())
    # Each call carries m=1, because ngspice hands a multiplier on the line's own call
    # down to cells that declare no parameters and stops on the mismatch
    pair = kit_subcircuits(["sg13g2_dlhq_1", "sg13g2_inv_1", "sg13g2_ebufn_2"]) + (
        "* kit latch with a three-state buffer enabled while CLK is high\n"
        ".subckt kit_dlhq_ebufn CLK D Q VDD VSS\n"
        "Xlatch L D CLK VDD VSS sg13g2_dlhq_1 m=1\n"
        "Xinv CLK_N CLK VDD VSS sg13g2_inv_1 m=1\n"
        "Xbuf Q L CLK_N VDD VSS sg13g2_ebufn_2 m=1\n"
        ".ends kit_dlhq_ebufn\n")
    return {
        "bicmos": Design("bicmos", "adtally_bnlatch_1", "adtally_bnlatch_1", bicmos + keeper),
        "cmos": Design("cmos", "adtally_c2mos_bus", "doubled n-C2MOS, same D capacitance",
                       cmos + keeper),
        "kit": Design("kit", "kit_dlhq_ebufn", "sg13g2_dlhq_1 with sg13g2_ebufn_2",
                      pair + keeper),
    }


# Runs

def read_waves(path, names):
    """Columns of an ngspice wrdata file: time, then each vector after its own time column"""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: expected {2 * len(names)} columns, "
                               f"found {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: cannot read {line.strip()!r}") from error
    if len(rows) < 2:
        raise MeasureError(f"{path} holds no waveform")
    waves = {"time": [row[0] for row in rows]}
    for index, name in enumerate(names):
        waves[name] = [row[2 * index + 1] for row in rows]
    return waves


# Measures

def _inside(times, moment):
    """Clamp a moment that misses the waveform's ends by rounding alone"""
    slack = 1e-9 * (times[-1] - times[0])
    if times[0] - slack <= moment <= times[-1] + slack:
        return min(max(moment, times[0]), times[-1])
    return None


def value_at(times, values, moment):
    moment = _inside(times, moment)
    if moment is None:
        raise MeasureError("a sample time lies outside the waveform")
    for index in range(1, len(times)):
        if times[index] >= moment:
            before, after = times[index - 1], times[index]
            share = 0 if after == before else (moment - before) / (after - before)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossing(times, values, level, rising, start, stop=None):
    """First time after start at which the waveform passes level in the given sense"""
    stop = times[-1] if stop is None else stop
    for index in range(1, len(times)):
        if times[index] <= start or times[index - 1] > stop:
            continue
        low, high = values[index - 1], values[index]
        passed = low < level <= high if rising else low > level >= high
        if passed:
            share = (level - low) / (high - low)
            moment = times[index - 1] + share * (times[index] - times[index - 1])
            if start <= moment <= stop:
                return moment
    sense = "rise through" if rising else "fall through"
    raise MeasureError(f"the waveform does not {sense} {level:.4g} V between "
                       f"{start:.4g} s and {stop:.4g} s")


def delay_to_level(times, values, start, level, rising, stop=None):
    return crossing(times, values, level, rising, start, stop) - start


def mean(times, values, start, stop):
    inner_start, inner_stop = _inside(times, start), _inside(times, stop)
    if inner_start is None or inner_stop is None or inner_start >= inner_stop:
        raise MeasureError(f"mean window {start:.4g} s to {stop:.4g} s lies outside the waveform")
    start, stop = inner_start, inner_stop
    # trapezoids of each sample interval, clipped to the window
    area = 0.0
    for index in range(1, len(times)):
        before, after = times[index - 1], times[index]
        left, right = max(before, start), min(after, stop)
        if right > left:
            slope = (values[index] - values[index - 1]) / (after - before)
            middle = values[index - 1] + slope * ((left + right) / 2 - before)
            area += middle * (right - left)
    return area / (stop - start)


def toggle_passes(times, foot, period, first, cycles, vdd, level=LEVEL):
    """Every half period after the first cycle ends beyond the stated level"""
    for half in range(2, 2 * cycles):
        moment = first + (half + 1) * period / 2
        value = value_at(times, foot, moment - period * 0.01)
        if half % 2 == 0 and value < (1 - level) * vdd:
            return False
        if half % 2 == 1 and value > level * vdd:
            return False
    return True


def highest_passing(results):
    """Highest rate that passed, with every slower rate tried also passing"""
    highest = None
    for rate, passed in sorted(results):
        if not passed:
            break
        highest = rate
    if highest is None:
        raise NoRate("no toggle rate passed, the slowest tried included")
    return highest


def search_rate(passes, slow_period, fast_period, steps):
    """Bisect the period between a passing slow bound and a failing fast bound"""
    if steps < 1:
        raise StudyError(f"the rate search needs at least one step, got {steps}")
    results = [(1 / slow_period, passes(slow_period))]
    if not results[0][1]:
        raise NoRate(f"the slowest period tried, {slow_period * 1e9:.3g} ns, fails")
    high, low = slow_period, fast_period
    for _ in range(steps):
        middle = math.sqrt(high * low)
        passed = passes(middle)
        results.append((1 / middle, passed))
        if passed:
            high = middle
        else:
            low = middle
    return highest_passing(results), results


# Benches

def _line(design, pixels):
    text = busload.netlist(pixels, own=(0,))
    return text.replace(busload.DRIVER, design.cell)


def _stimulus(phase):
    return f"""Vdd vdd 0 {{vdd}}
.param edge=30p phase={phase:g}n
Vclk clk 0 pwl(0 {{vdd}} 1n {{vdd}} {{1n+edge}} 0 4n 0 {{4n+edge}} {{vdd}}
+ {{4n+phase}} {{vdd}} {{4n+phase+edge}} 0 {{26n+phase}} 0 {{26n+phase+edge}} {{vdd}}
+ {{26n+2*phase}} {{vdd}} {{26n+2*phase+edge}} 0)
Vd d 0 pwl(0 0 2n 0 {{2n+edge}} {{vdd}} {{24n+phase}} {{vdd}} {{24n+phase+edge}} 0)
Vdrel drel 0 pwl(0 {{vdd}} 2n {{vdd}} {{2n+edge}} 0 {{24n+phase}} 0 {{24n+phase+edge}} {{vdd}})
"""


def write_point(design, pixels, corner, folder, phase_ns, step_ps=50):
    """Writes 1 over 0 and 0 over 1 from the far pixel: levels, delays and supply current"""
    stop = 28 + 2 * phase_ns
    body = (_stimulus(phase_ns) + _line(design, pixels)
            + f"Xbus foot p0 clk d drel vdd 0 {busload.subcircuit_name(pixels, own=(0,))}\n"
            + f".control\ntran {step_ps:g}p {stop:g}n\n"
            + "wrdata waves.txt v(clk) v(foot) i(vdd)\n.endc\n")
    ngspice.run(folder, body, corner, design.netlist, title=TITLE)
    waves = read_waves(Path(folder) / "waves.txt", ["clk", "foot", "supply"])
    times, foot, clk = waves["time"], waves["foot"], waves["clk"]
    vdd = corner.vdd
    phase = phase_ns * 1e-9
    one_start = crossing(times, clk, vdd / 2, True, 3e-9)
    zero_start = crossing(times, clk, vdd / 2, True, 25e-9 + phase)
    return {
        "one_v": value_at(times, foot, 4e-9 + phase - 0.1e-9),
        "zero_v": value_at(times, foot, 26e-9 + 2 * phase - 0.1e-9),
        "rise_ns": 1e9 * delay_to_level(times, foot, one_start, (1 - LEVEL) * vdd, True,
                                        one_start + phase),
        "fall_ns": 1e9 * delay_to_level(times, foot, zero_start, LEVEL * vdd, False,
                                        zero_start + phase),
        "write_current_ua": -1e6 * (mean(times, waves["supply"], one_start, one_start + phase)
                                    + mean(times, waves["supply"], zero_start,
                                           zero_start + phase)) / 2,
    }


def toggle_run(design, pixels, corner, folder, period, cycles=3):
    """D toggles with CLK held high; the foot must pass the stated levels every half period"""
    first = 4e-9
    stop = float(f"{(first + cycles * period) * 1e9:g}") * 1e-9
    body = (f"Vdd vdd 0 {{vdd}}\nVclk clk 0 {{vdd}}\n"
            f"Vd d 0 pulse(0 {{vdd}} {first * 1e9:g}n 30p 30p {period * 0.5e9 - 0.03:g}n "
            f"{period * 1e9:g}n)\n"
            f"Vdrel drel 0 pulse({{vdd}} 0 {first * 1e9:g}n 30p 30p {period * 0.5e9 - 0.03:g}n "
            f"{period * 1e9:g}n)\n"
            + _line(design, pixels)
            + f"Xbus foot p0 clk d drel vdd 0 {busload.subcircuit_name(pixels, own=(0,))}\n"
            + f".control\ntran 50p {stop * 1e9:g}n\nwrdata waves.txt v(foot) i(vdd)\n.endc\n")
    period = float(f"{period * 1e9:g}") * 1e-9
    ngspice.run(folder, body, corner, design.netlist, title=TITLE)
    waves = read_waves(Path(folder) / "waves.txt", ["foot", "supply"])
    times = waves["time"]
    passed = toggle_passes(times, waves["foot"], period, first, cycles, corner.vdd)
    current = -1e6 * mean(times, waves["supply"], first + period, stop)
    return passed, current, period


def released_capacitance(design, corner, folder):
    """Q of a released driver swept 0 to VDD in 10 ns, after writing 0 and after writing 1"""
    body = (f"Vdd vdd 0 {{vdd}}\nVclk clk 0 pwl(0 {{vdd}} 2n {{vdd}} 2.03n 0)\n"
            f"Xzero clk 0 q0 vdd 0 {design.cell}\nXone clk vdd q1 vdd 0 {design.cell}\n"
            f"Vq0 q0 0 pwl(0 0 3n 0 13n {{vdd}})\nVq1 q1 0 pwl(0 {{vdd}} 2.5n {{vdd}} 3n 0 "
            f"13n {{vdd}})\n"
            ".control\ntran 10p 13n\n"
            "meas tran charge_zero integ i(vq0) from=4n to=12n\n"
            "meas tran charge_one integ i(vq1) from=4n to=12n\n.endc\n")
    figures = ngspice.run(folder, body, corner, design.netlist,
                          needed=("charge_zero", "charge_one"), title=TITLE)
    swing = corner.vdd * 0.8
    return 1e15 * (abs(figures["charge_zero"]) + abs(figures["charge_one"])) / 2 / swing


PHASE_NS = {16: 10, 64: 30, 256: 100}


def table_point(arguments):
    design_name, pixels, corner, folder, steps = arguments
    design = designs()[design_name]
    folder = Path(folder)
    point = write_point(design, pixels, corner, folder / "write", PHASE_NS[pixels])
    point["released_ff"] = released_capacitance(design, corner, folder / "released")
    swing_ok = (point["one_v"] >= (1 - LEVEL) * corner.vdd
                and point["zero_v"] <= LEVEL * corner.vdd)
    runs = {}

    def passes(period):
        passed, current, _ = toggle_run(design, pixels, corner, folder / f"toggle{len(runs)}",
                                        period)
        runs[1 / period] = current
        return passed

    # the slow bound gives each half period the whole write time of the line
    both = (point["rise_ns"] + point["fall_ns"]) * 1e-9
    try:
        rate, _ = search_rate(passes, 2 * both, both / 2, steps)
        point["rate_mhz"] = rate / 1e6
        point["toggle_current_ua"] = runs[rate]
    except NoRate as error:
        point["rate_mhz"] = None
        point["rate_note"] = str(error)
    point["runs"] = 2 + len(runs)
    point["swing_ok"] = swing_ok
    return design_name, pixels, corner.name, point


def table(points, folder, workers, steps=5):
    # start the longest lines first to keep every worker busy to the end
    points = sorted(points, key=lambda point: -point[1])
    arguments = [(design, pixels, corner, Path(folder) / f"{design}_{pixels}_{corner.name}", steps)
                 for design, pixels, corner in points]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for result in pool.map(table_point, arguments):
            design, pixels, corner, point = result
            print(f"busstudy: {design} {pixels} pixels {corner}: {point}", flush=True)
            yield result


# Bipolar pair alone

def bipolar_only(netlist):
    """The driver with its two MOS completion paths taken out"""
    kept = [line for line in netlist.splitlines()
            if not re.match(r"^X(MPU|MND2)\s", line)]
    if len(kept) != len(netlist.splitlines()) - 2:
        raise StudyError("the driver schematic has no MPU and MND2 to take out")
    return "\n".join(kept) + "\n"


def bipolar_check(folder):
    """Levels that the bipolar pair reaches alone, into 50 fF and the bus keeper"""
    design = designs()["bicmos"]
    found = ngspice.corners()
    levels = {}
    for corner in (found["tt"], found["ss"].at(-40)):
        reached = []
        for value, start, keeper in ((1, 0, "{vdd}"), (0, "{vdd}", 0)):
            # the keeper starts holding the opposite value, with CLK low
            body = (f"Vdd vdd 0 {{vdd}}\nVd d 0 {'{vdd}' if value else 0}\n"
                    "Vclk clk 0 pwl(0 0 4n 0 4.03n {vdd} 24n {vdd} 24.03n 0)\n"
                    "Xdut clk d q vdd 0 adtally_bnlatch_1\n"
                    "Xkeep q vdd 0 adtally_buskeep_1\nCq q 0 50f\n"
                    f".ic v(q)={start} v(xkeep.zi)={keeper}\n"
                    ".control\ntran 10p 30n\nmeas tran level find v(q) at=23.9n\n.endc\n")
            figures = ngspice.run(Path(folder) / f"{corner.name}_{value}", body, corner,
                                  bipolar_only(design.netlist), needed=("level",), title=TITLE)
            reached.append(figures["level"])
        levels[corner.name] = tuple(reached)
        print(f"busstudy: bipolar pair alone at {corner.name}, {corner.vdd:g} V: "
              f"Q at {reached[0]:.3f} V writing 1 over 0, {reached[1]:.3f} V writing 0 over 1")

    # released load with and without the pair
    without = "\n".join(line for line in design.netlist.splitlines()
                         if not re.match(r"^XQ[12]\s", line)) + "\n"
    for name, netlist in (("with", design.netlist), ("without", without)):
        load = released_capacitance(Design(name, design.cell, name, netlist), found["tt"],
                                    Path(folder) / f"released_{name}")
        print(f"busstudy: released Q at tt {name} Q1 and Q2: {load:.2f} fF")
    return levels


def npn_footprint():
    """Bounding box of the kit's npn13G2 PCell at its defaults, in um"""
    import klayout.db as db
    from adtally.layout import npn
    npn.library()
    layout = db.Layout()
    top = layout.create_cell("top")
    cell = layout.create_cell(npn.DEVICE, npn.LIBRARY, {})
    if cell is None:
        raise StudyError("the kit's PCell library SG13_dev has no npn13G2")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    box = top.dbbox()
    return box.width(), box.height()


# Reports

DESIGN_ORDER = ("bicmos", "cmos", "kit")
TEMPS = (-40, 25, 125)


def table_markdown(results, command):
    lines = [f"<!-- generated by `{command}`; do not edit -->", ""]
    names = designs()
    for design in DESIGN_ORDER:
        rows = sorted(((pixels, corner, point) for name, pixels, corner, point in results
                       if name == design), key=lambda row: (row[0], row[1]))
        if not rows:
            continue
        lines += [f"### {names[design].about}", "",
                  "| Pixels | Corner | Swing at the foot (V) | Rise to 90 % (ns) "
                  "| Fall to 10 % (ns) | Write current (uA) | Highest toggle rate (MHz) "
                  "| Current at that rate (uA) | Released Q (fF) |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for pixels, corner, point in rows:
            swing = point["one_v"] - point["zero_v"]
            rate = f"{point['rate_mhz']:.3g}" if point.get("rate_mhz") else "none found"
            current = (f"{point['toggle_current_ua']:.3g}" if point.get("rate_mhz") else "")
            lines.append(f"| {pixels} | {corner} | {swing:.3f} | {point['rise_ns']:.3g} "
                         f"| {point['fall_ns']:.3g} | {point['write_current_ua']:.3g} | {rate} "
                         f"| {current} | {point['released_ff']:.3g} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    import argparse
    import json
    import sys
    parser = argparse.ArgumentParser(prog="python -m adtally.busstudy")
    parser.add_argument("what", choices=["table", "release", "step", "bipolar", "npn"])
    parser.add_argument("--out", default="build/busstudy")
    parser.add_argument("--workers", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--steps", type=int, default=5)
    parser.add_argument("--pixels", default="16,64,256")
    parser.add_argument("--designs", default=",".join(DESIGN_ORDER))
    parser.add_argument("--markdown", help="write the driver table here")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    try:
        if arguments.what == "release":
            return release_check(out / "release_ff")
        if arguments.what == "step":
            step_check(out / "step")
            return 0
        if arguments.what == "bipolar":
            bipolar_check(out / "bipolar")
            return 0
        if arguments.what == "npn":
            width, height = npn_footprint()
            print(f"busstudy: npn13G2 PCell {width:.2f} x {height:.2f} um = "
                  f"{width * height:.1f} um2, two per driver {2 * width * height:.1f} um2")
            return 0
        found = ngspice.corners()
        points = [(design, int(pixels), found[name].at(temp))
                  for design in arguments.designs.split(",")
                  for pixels in arguments.pixels.split(",")
                  for name in ("tt", "ss") for temp in TEMPS]
        print(f"busstudy: {len(points)} points on {arguments.workers} workers into {out}",
              flush=True)
        results = list(table(points, out, arguments.workers, arguments.steps))
        out.mkdir(parents=True, exist_ok=True)
        (out / "table.json").write_text(json.dumps(results, indent=1))
        if arguments.markdown:
            command = "python -m adtally.busstudy " + " ".join(argv or sys.argv[1:])
            Path(arguments.markdown).write_text(table_markdown(results, command))
            print(f"busstudy: wrote {arguments.markdown}")
    except (StudyError, ngspice.SpiceError, busload.BusError, kit.KitError) as error:
        print(f"busstudy: {error}", file=sys.stderr)
        return 1
    return 0


def release_check(folder):
    """The release bench of sign-off at the fast hot point, which sign-off has no corner for"""
    body = ngspice.body((ROOT / "benches" / "bus_release.sp").read_text())
    design = designs()["bicmos"]
    needed = ("release_up_na", "release_down_na", "keep_sink_ua", "keep_source_ua",
              "release_ratio")
    hot = ngspice.FF_HOT
    figures = ngspice.run(folder, body, hot, design.netlist, needed=needed,
                          title="bus release at ff")
    for name in needed:
        print(f"busstudy: ff {hot.vdd:g} V {hot.temp:g} C {name} = {figures[name]:.4g}")
    if figures["release_ratio"] >= 1:
        print("busstudy: release ratio at ff is 1 or more, the keeper cannot hold the line")
        return 1
    return 0


def step_check(folder):
    """The 16-pixel write at tt, 25 C at the study's step and at a ten times finer one"""
    corner = ngspice.corners()["tt"]
    design = designs()["bicmos"]
    coarse = write_point(design, 16, corner, Path(folder) / "coarse", PHASE_NS[16], 50)
    fine = write_point(design, 16, corner, Path(folder) / "fine", PHASE_NS[16], 5)
    for name in ("rise_ns", "fall_ns", "write_current_ua"):
        print(f"busstudy: 16 pixels tt 25 C {name}: {coarse[name]:.4g} at 50 ps, "
              f"{fine[name]:.4g} at 5 ps")
    return coarse, fine


if __name__ == "__main__":
    raise SystemExit(main())
