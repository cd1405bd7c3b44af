# Pin access of one placed cell

import json
import sys

import odb
import openroad
from openroad import Design, Tech

DIRECTIONS = (("EAST", "E"), ("SOUTH", "S"), ("WEST", "W"), ("NORTH", "N"),
              ("UP", "U"), ("DOWN", "D"))


def fail(message):
    sys.exit(f"pin_access.py: {message}")


def tcl(design, command):
    # Wrap the command in catch because evalTclString returns an error message as if it
    # were a result.
    result = design.evalTclString(
        f"if {{[catch {{{command}}} pin_access_result]}} "
        f"{{set pin_access_result \"failed: $pin_access_result\"}} "
        f"else {{set pin_access_result ok}}")
    if result != "ok":
        fail(f"{command}: {result}")


def main(settings_file):
    with open(settings_file) as handle:
        settings = json.load(handle)

    # Read the views
    openroad.set_thread_count(1)
    tech = Tech()
    for lef in [settings["tech_lef"], *settings["lefs"]]:
        try:
            tech.readLef(lef)
        except RuntimeError as error:
            fail(f"{lef} was not read ({error})")
    design = Design(tech)
    tcl(design, "set_thread_count 1")
    tcl(design, f"read_def {settings['def']}")
    block = design.getBlock()
    if block is None:
        fail(f"{settings['def']} gave no block")
    instances = list(block.getInsts())
    if len(instances) != 1:
        fail(f"expected one placed cell, found {len(instances)}")
    instance = instances[0]
    if instance.getMaster().getName() != settings["cell"]:
        fail(f"placed cell is {instance.getMaster().getName()}, not {settings['cell']}")

    # Lay the tracks and run pin access
    for line in settings["tracks"]:
        tcl(design, line)
    tcl(design, f"set_routing_layers -signal {settings['layers']}")
    command = "pin_access -verbose 1"
    if settings.get("min_access_points"):
        command += f" -min_access_points {int(settings['min_access_points'])}"
    tcl(design, command)

    # Report the grids the router saw
    for grid in block.getTrackGrids():
        layer = grid.getTechLayer().getName()
        for axis, count, pattern in (("x", grid.getNumGridPatternsX(), grid.getGridPatternX),
                                     ("y", grid.getNumGridPatternsY(), grid.getGridPatternY)):
            for index in range(count):
                origin, lines, step = pattern(index)
                print(f"pinaccess: tracks {layer} {axis} {origin} {step} {lines}")

    # Collect the preferred points
    preferred = set()
    for iterm in instance.getITerms():
        for point in iterm.getPrefAccessPoints():
            preferred.add(point.getId())

    # Prepare the move to the cell frame
    # Pin access stores each point relative to the lower-left corner of the placed
    # cell, still in the placed orientation (not relative to the transform offset), so
    # add that corner back and undo the instance transform.
    inverse = instance.getTransform()
    inverse.invert()
    location = instance.getLocation()
    master = instance.getMaster()
    print(f"pinaccess: cell {settings['cell']} {instance.getOrient()} {location[0]} "
          f"{location[1]} {master.getWidth()} {master.getHeight()} "
          f"{block.getDbUnitsPerMicron()}")

    # List the signal pins
    signal = [iterm.getMTerm().getName() for iterm in instance.getITerms()
              if iterm.getSigType() not in ("POWER", "GROUND")]
    for name in signal:
        print(f"pinaccess: pin {name}")

    # Report every stored access point
    count = 0
    for point in block.getAccessPoints():
        pin = point.getMPin()
        if pin is None:
            fail(f"access point {point.getId()} belongs to no cell pin")
        raw_x, raw_y = point.getPoint()
        spot = odb.Point(raw_x + location[0], raw_y + location[1])
        inverse.apply(spot)

        # Check the frame against the pin's own extent
        box = pin.getBBox()
        reach = point.getLayer().getWidth()
        if not (box.xMin() - reach <= spot.getX() <= box.xMax() + reach
                and box.yMin() - reach <= spot.getY() <= box.yMax() + reach):
            fail(f"access point {point.getId()} of {pin.getMTerm().getName()} at "
                 f"{spot.getX()} {spot.getY()} lies off its pin, so the cell frame is wrong")
        access = "".join(letter for direction, letter in DIRECTIONS
                         if point.hasAccess(direction)) or "-"
        mark = "yes" if point.getId() in preferred else "no"
        print(f"pinaccess: point {pin.getMTerm().getName()} {spot.getX()} {spot.getY()} "
              f"{point.getLayer().getName()} {access} {mark}")
        count += 1
    print(f"pinaccess: end {count}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        fail("usage: openroad -exit -no_init -threads 1 -python pin_access.py RUN.json")
    main(sys.argv[1])
