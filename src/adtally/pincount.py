"""On-grid Via1 positions per pin"""

from dataclasses import dataclass, field
from pathlib import Path
import resource
import time

import klayout.db as db

from adtally import kit, pinaccess
from adtally.lef import OBSTRUCTION, LefError, read as read_lef
from adtally.pinaccess import PinAccessError
from adtally.template import METAL1_PITCH, METAL2_OFFSET, METAL2_PITCH, SITE_NAME, um

LEF_FOLDER = Path("lef")
ENOUGH = 2

# Long axis of the Metal1 and of the Metal2 pad, as in the kit's via names Via1_XX to Via1_YY
VIAS = ("XX", "XY", "YX", "YY")

# A larger minimum lets pin access show positions it skipped once it had enough
MORE_POINTS = 12


class PinCountError(RuntimeError):
    pass


@dataclass(frozen=True)
class Rules:
    cut: int
    cut_space: int
    metal1_side: int
    metal1_end: int
    metal1_width: int
    metal1_space: int
    metal2_side: int
    metal2_end: int
    metal2_width: int
    metal2_space: int


def rules():
    # The default deck carries no Metal2 endcap enclosure of Via1 (M2.c1). Vn_c1, the
    # Metal2 endcap of Via2, has the same value, and a test holds it to the full deck's M2.c1.
    return Rules(cut=kit.rule_nm("V1_a"), cut_space=kit.rule_nm("V1_b"),
                 metal1_side=kit.rule_nm("V1_c"), metal1_end=kit.rule_nm("V1_c1"),
                 metal1_width=kit.rule_nm("M1_a"), metal1_space=kit.rule_nm("M1_b"),
                 metal2_side=kit.rule_nm("Mn_c"), metal2_end=kit.rule_nm("Vn_c1"),
                 metal2_width=kit.rule_nm("Mn_a"), metal2_space=kit.rule_nm("Mn_b"))


@dataclass
class Cell:
    name: str
    path: Path
    width: int
    height: int
    signals: list
    metal1: dict
    metal2: dict
    cuts: db.Region
    merged: dict = field(default_factory=dict)

    def __post_init__(self):
        for name, shapes in (("M1", self.metal1), ("M2", self.metal2)):
            self.merged[name] = sum(shapes.values(), db.Region()).merged()


@dataclass
class Verdict:
    x: int
    y: int
    vias: list = field(default_factory=list)
    faults: list = field(default_factory=list)

    @property
    def clear(self):
        return bool(self.vias)

    def place(self):
        return f"({um(self.x)}, {um(self.y)})"

    def reason(self):
        return ", ".join(self.faults)


@dataclass
class PinCount:
    cell: str
    pin: str
    verdicts: dict

    @property
    def positions(self):
        return [verdict for verdict in self.verdicts.values() if verdict.clear]

    @property
    def count(self):
        return len(self.positions)


# Reading the LEFs

def cell_lefs(names):
    found = []
    for name in names:
        path = Path(name)
        if path.is_dir():
            lefs = sorted(lef for lef in path.glob("adtally_*.lef")
                          if lef.name != f"{SITE_NAME}.lef")
            if not lefs:
                raise PinCountError(f"{path} holds no cell LEF")
            found += lefs
        elif path.is_file():
            found.append(path)
        else:
            raise PinCountError(f"{path} does not exist")
    return found


def read_cell(path):
    try:
        macro = read_lef(Path(path).read_text())
    except LefError as error:
        raise PinCountError(f"{path}: {error}") from None
    except OSError as error:
        raise PinCountError(f"{path}: {error}") from None

    # Gather each owner's shapes, the rails and the obstruction included
    metal1, metal2, cuts = {}, {}, db.Region()
    for owner, layers in macro.shapes.items():
        boxes = [box for group in layers.values() for box in group]
        if not boxes and owner != OBSTRUCTION:
            raise PinCountError(f"{path}: pin {owner} of {macro.name} has no shape")
        metal1[owner] = db.Region(layers.get("Metal1", [])).merged()
        metal2[owner] = db.Region(layers.get("Metal2", [])).merged()
        cuts += db.Region(layers.get("Via1", []))
    return Cell(macro.name, Path(path), macro.width, macro.height, macro.signals,
                metal1, metal2, cuts)


# Checking one position

def crossings(cell):
    xs = range(METAL2_OFFSET, cell.width, METAL2_PITCH)
    ys = range(METAL1_PITCH, cell.height, METAL1_PITCH)
    return [(x, y) for x in xs for y in ys]


def cut_box(x, y, limits):
    half = limits.cut // 2
    return db.Box(x - half, y - half, x + half, y + half)


def pad(cut, axis, side, end):
    return cut.enlarged(end, side) if axis == "X" else cut.enlarged(side, end)


def edge_key(pair):
    return frozenset((str(pair.first), str(pair.second)))


def new_faults(shapes, added, limits):
    """Violations that the added box brings to shapes, as {rule: least distance}"""
    region = db.Region(added)
    space, width, space_rule, width_rule = limits
    window = db.Region(added.enlarged(2 * space, 2 * space))
    near = shapes.interacting(window)
    after = (near + region).merged()
    reach = added.enlarged(space, space)

    found = {}
    for rule, check in ((space_rule, lambda layer: layer.space_check(space)),
                        (width_rule, lambda layer: layer.width_check(width))):
        before = {edge_key(pair) for pair in check(near).each()}
        for pair in check(after).each():
            if edge_key(pair) in before or not pair.bbox().touches(reach):
                continue
            distance = pair.distance()
            found[rule] = min(found.get(rule, distance), distance)
    return found


def touched(shapes, owner, added):
    return [name for name, region in shapes.items()
            if name != owner and not region.interacting(db.Region(added)).is_empty()]


def metal_faults(shapes, merged, owner, added, limits):
    shorts = touched(shapes, owner, added)
    if shorts:
        return [f"touches the {'obstruction' if name == OBSTRUCTION else name}"
                for name in shorts]
    found = new_faults(merged, added, limits)
    return [f"{rule} {um(distance)} um" for rule, distance in sorted(found.items())]


def check(cell, pin, x, y, limits):
    verdict = Verdict(x, y)
    cut = cut_box(x, y, limits)

    # Keep the cut clear of the cell's own cuts
    overlap = cell.cuts.overlapping(db.Region(cut))
    if not overlap.is_empty():
        box = overlap.bbox()
        place = f"({um(box.center().x)}, {um(box.center().y)})"
        if box == cut:
            verdict.faults.append("lies exactly on the cell's own cut, which a router can "
                                  "stack on but which is no new position")
        else:
            verdict.faults.append(f"overlaps the cell's own cut at {place}")
        return verdict
    spacing = new_faults(cell.cuts.merged(), cut, (limits.cut_space, limits.cut,
                                                   "V1.b", "V1.a"))
    if spacing:
        verdict.faults += [f"{rule} {um(distance)} um" for rule, distance in spacing.items()]
        return verdict

    # Try both pads on each metal
    layers = (("M1", cell.metal1, limits.metal1_side, limits.metal1_end,
               (limits.metal1_space, limits.metal1_width, "M1.b", "M1.a")),
              ("M2", cell.metal2, limits.metal2_side, limits.metal2_end,
               (limits.metal2_space, limits.metal2_width, "M2.b", "M2.a")))
    clear = {}
    for name, shapes, side, end, layer_limits in layers:
        clear[name] = []
        for axis in "XY":
            faults = metal_faults(shapes, cell.merged[name], pin, pad(cut, axis, side, end),
                                  layer_limits)
            if faults:
                verdict.faults.append(f"{' and '.join(faults)} ({name} pad along {axis})")
            else:
                clear[name].append(axis)
    verdict.vias = [via for via in VIAS if via[0] in clear["M1"] and via[1] in clear["M2"]]
    return verdict


def lands(metal, x, y):
    return any(polygon.inside(db.Point(x, y)) for polygon in metal.each())


def count_pin(cell, pin, limits):
    # Take a crossing on the pin's Metal1 as a router takes its access points. A narrow pin,
    # such as the 0.16 um bar of D in adtally_dfrtn_1, leaves the cut's edges to the via's pad.
    verdicts = {}
    for x, y in crossings(cell):
        if lands(cell.metal1[pin], x, y):
            verdicts[(x, y)] = check(cell, pin, x, y, limits)
    return PinCount(cell.name, pin, verdicts)


def count_cell(cell, limits):
    return [count_pin(cell, pin, limits) for pin in cell.signals]


# OpenROAD's pin access beside the count

@dataclass
class Router:
    vias: set
    on_track: int
    notes: list


def nm(value):
    return round(value * 1000)


def on_metal2_track(x):
    return x % METAL2_PITCH == METAL2_OFFSET % METAL2_PITCH


def site_for(lef):
    beside = Path(lef).parent / f"{SITE_NAME}.lef"
    return beside if beside.is_file() else pinaccess.SITE_LEF


def via_points(points):
    return {(nm(point.x), nm(point.y)) for point in points
            if point.layer == "Metal1" and point.on_grid and "U" in point.access}


def offered(result, router, points):
    """Notes on the points OpenROAD lists on Metal2 tracks that the own count does not take"""
    own = {(verdict.x, verdict.y) for verdict in result.positions}
    metal2 = [point for point in points if point.layer != "Metal1"]
    if metal2:
        xs = sorted({nm(point.x) for point in metal2})
        ys = sorted({nm(point.y) for point in metal2})
        router.notes.append(
            f"OpenROAD lands on the pin's Metal2 at {len(metal2)} points (x = "
            f"{um(xs[0])} to {um(xs[-1])}, y = {', '.join(um(y) for y in ys)} um), "
            f"which need no Via1")
    for point in points:
        x, y = nm(point.x), nm(point.y)
        place = f"({um(x)}, {um(y)})"
        verdict = result.verdicts.get((x, y))
        if point.layer != "Metal1" or (x, y) in own:
            continue
        if not point.on_grid:
            router.notes.append(f"{place} OpenROAD offers it off the Metal1 track")
        elif "U" not in point.access:
            taken = ("the own count takes a Via1 there" if verdict and verdict.clear
                     else f"the own count refuses a Via1: {verdict.reason()}" if verdict
                     else "it is not on the pin's Metal1")
            router.notes.append(f"{place} OpenROAD offers only planar Metal1 access "
                                f"({point.access}), {taken}")
        elif verdict is None:
            router.notes.append(f"{place} OpenROAD offers it, but it is not on the pin's "
                                f"Metal1")
        else:
            router.notes.append(f"{place} OpenROAD offers it, the own count refuses it: "
                                f"{verdict.reason()}")


def compare(cell, counts, out):
    """OpenROAD's points beside the own count, with a reason for every position they differ at"""
    site = site_for(cell.path)
    table = pinaccess.run(cell.path, "N", out, site)
    routers, missing = {}, {}
    for result in counts:
        points = [point for point in table.get(result.pin, []) if on_metal2_track(nm(point.x))]
        router = Router(via_points(points), len(points), [])
        routers[result.pin] = router
        offered(result, router, points)
        own = {(verdict.x, verdict.y) for verdict in result.positions}
        if own - router.vias:
            missing[result.pin] = sorted(own - router.vias)

    # Look again with a larger minimum where the own count takes more
    if not missing:
        return routers
    least = max(MORE_POINTS, *(result.count + 1 for result in counts))
    again = pinaccess.run(cell.path, "N", out, site, min_access_points=least)
    for pin, places in missing.items():
        seen = len(table.get(pin, []))
        later = via_points(again.get(pin, []))
        planar = {(nm(point.x), nm(point.y)): point.access for point in table.get(pin, [])
                  if point.layer == "Metal1" and "U" not in point.access}
        for x, y in places:
            place = f"({um(x)}, {um(y)}) the own count takes it,"
            if (x, y) in later:
                note = (f"OpenROAD stopped after its {seen} points and lists it with "
                        f"min_access_points {least}")
            elif (x, y) in planar:
                note = f"OpenROAD offers only planar Metal1 access there ({planar[(x, y)]})"
            else:
                note = f"OpenROAD does not list it, even with min_access_points {least}"
            routers[pin].notes.append(f"{place} {note}")
    return routers


# Report

def positions_text(result):
    texts = []
    for verdict in result.positions:
        vias = "any" if len(verdict.vias) == len(VIAS) else " ".join(verdict.vias)
        texts.append(f"{verdict.place()} {vias}")
    return ", ".join(texts) or "none"


def widths(results):
    return (max([len("Cell"), *(len(result.cell) for result in results)]),
            max([len("Pin"), *(len(result.pin) for result in results)]))


def print_counts(results, routers=None):
    cell, pin = widths(results)
    heading = f"{'Cell':{cell}s} {'Pin':{pin}s} {'Own':>4s}"
    if routers is not None:
        heading += f" {'OpenROAD':>8s} {'M2 track':>8s}"
    print(f"{heading}  Positions (x, y um) and the vias that clear")
    for result in results:
        line = f"{result.cell:{cell}s} {result.pin:{pin}s} {result.count:4d}"
        if routers is not None:
            router = routers[(result.cell, result.pin)]
            line += f" {len(router.vias):8d} {router.on_track:8d}"
        print(f"{line}  {positions_text(result)}")


def below(results):
    short = [result for result in results if result.count < ENOUGH]
    return sorted(short, key=lambda result: (result.count, result.cell, result.pin))


def print_below(results):
    short = below(results)
    print(f"\nPins with fewer than {ENOUGH} positions: {len(short)}")
    cell, pin = widths(short)
    for result in short:
        print(f"  {result.cell:{cell}s} {result.pin:{pin}s} {result.count}  "
              f"{positions_text(result)}")


def print_differences(results, routers):
    print("\nWhere the own count and OpenROAD differ:")
    shown = 0
    for result in results:
        for note in routers[(result.cell, result.pin)].notes:
            print(f"  {result.cell} {result.pin} {note}")
            shown += 1
    if not shown:
        print("  nowhere")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(names, openroad=False, out=Path("build/pin_access")):
    start, children = time.process_time(), child_cpu()
    limits = rules()
    lefs = cell_lefs(names)
    cells = [read_cell(lef) for lef in lefs]
    if openroad:
        pinaccess.openroad()

    # Count every signal pin
    print(f"adtally pins: {len(cells)} LEFs, Via1 {um(limits.cut)} um, Metal1 pad "
          f"{um(limits.cut + 2 * limits.metal1_side)} x {um(limits.cut + 2 * limits.metal1_end)} "
          f"um, Metal2 pad {um(limits.cut + 2 * limits.metal2_side)} x "
          f"{um(limits.cut + 2 * limits.metal2_end)} um", flush=True)
    results = []
    routers = {} if openroad else None
    for cell in cells:
        counts = count_cell(cell, limits)
        if not counts:
            print(f"adtally pins: {cell.name} has no signal pin")
        if openroad and counts:
            print(f"adtally pins: OpenROAD pin access of {cell.name}", flush=True)
            for pin, router in compare(cell, counts, Path(out)).items():
                routers[(cell.name, pin)] = router
        results += counts

    print()
    print_counts(results, routers)
    if openroad:
        print_differences(results, routers)
    print_below(results)

    # Report the CPU time, OpenROAD's apart
    own = time.process_time() - start
    line = f"\nadtally pins: {len(results)} pins in {len(cells)} cells, {own:.1f} s CPU"
    if openroad:
        line += f", OpenROAD {child_cpu() - children:.1f} s CPU"
    print(line)
    return results


def add_options(parser):
    parser.add_argument("lefs", nargs="*", metavar="LEF",
                        help="cell LEF files or folders of them (default: lef)")
    parser.add_argument("--openroad", action="store_true",
                        help="list OpenROAD's pin access points beside the own count")
    parser.add_argument("--out", default="build/pin_access",
                        help="folder for the OpenROAD runs")


def main(arguments):
    # Stop on any input or run that cannot be read; a pin below two is only listed
    try:
        run(arguments.lefs or [LEF_FOLDER], arguments.openroad, Path(arguments.out))
    except (PinAccessError, OSError) as error:
        raise PinCountError(str(error)) from None
