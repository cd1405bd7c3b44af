"""adtally command line"""

import argparse
from pathlib import Path
import sys
import tempfile
import time

from adtally import build, busload, emitters, paths, pincount
from adtally.cdl import CdlError
from adtally.kit import KitError
from adtally.layout import FLEXCELL, KLAYOUT, PathError
from adtally.template import DEFAULT_PITCH_UM, DEFAULT_ROWS, Template, TemplateError


def _template(arguments):
    return Template(arguments.pitch, arguments.rows)


def run_build(arguments):
    template = _template(arguments)
    print(f"adtally build: {template.tracks} tracks, row {template.height / 1000:g} um, "
          f"into {arguments.out}")
    build.build(arguments.cells, template, Path(arguments.out))
    print("adtally build: done")


def run_paths(arguments):
    if not arguments.update:
        for cell, entry in sorted(paths.read().items()):
            print(f"{cell:24s} {entry['path']:9s} {entry['reason']}")
        return
    from adtally.layout import flexcell
    template = _template(arguments)
    record = {}
    with tempfile.TemporaryDirectory() as folder:
        for cell in build.recipes():
            start = time.monotonic()
            try:
                flexcell.generate(cell, template, Path(folder) / f"{cell}.gds")
                record[cell] = {"path": FLEXCELL, "reason": ""}
            except PathError as error:
                record[cell] = {"path": KLAYOUT, "reason": f"{FLEXCELL} {error}"}
            print(f"  {cell:24s} {record[cell]['path']:9s} {time.monotonic() - start:5.1f} s "
                  f"{record[cell]['reason']}")
    paths.write(record)
    print(f"adtally paths: wrote {paths.RECORD}")


def run_template(arguments):
    template = _template(arguments)
    for name, value in template.table():
        print(f"{name:24s} {value}")
    if arguments.site:
        Path(arguments.site).write_text(template.site_lef())
    if arguments.tracks:
        Path(arguments.tracks).write_text(template.make_tracks(arguments.top_layer))


def run_bus(arguments):
    template = _template(arguments)
    files = arguments.update or arguments.check
    if not files:
        if arguments.pixels is None:
            raise busload.BusError("bus needs --pixels N, or --update or --check with decks")
        print(busload.generate(arguments, template), end="")
        return
    if arguments.pixels is not None:
        raise busload.BusError("--pixels does not apply with --update or --check; "
                               "each block carries its own options")

    stale = []
    for name in files:
        blocks = busload.refresh(name, template, check=bool(arguments.check))
        found = [f"{name}:{block.line}" for block in blocks if block.stale]
        stale += found
        if arguments.check:
            print(f"adtally bus: {name}: {len(found)} of {len(blocks)} blocks stale")
        else:
            print(f"adtally bus: {name}: rewrote {len(found)} of {len(blocks)} blocks")
    if arguments.check and stale:
        raise busload.BusError(f"stale generated blocks at {', '.join(stale)}; "
                               "renew them with adtally bus --update")


def run_emitters(arguments):
    limit = emitters.budget()
    for name in arguments.netlists:
        circuit, count = emitters.read(name)
        print(f"adtally emitters: {emitters.summary(circuit, count, limit, name)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="adtally")
    parser.add_argument("--pitch", type=str, default=str(DEFAULT_PITCH_UM),
                        help="pixel column pitch in um")
    parser.add_argument("--rows", type=str, default=str(DEFAULT_ROWS),
                        help="cell rows per pixel")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("build", help="draw every recorded cell and its views")
    command.add_argument("cells", nargs="*")
    command.add_argument("--out", default="build")
    command.set_defaults(run=run_build)

    command = commands.add_parser("paths", help="show or renew the layout path record")
    command.add_argument("--update", action="store_true")
    command.set_defaults(run=run_paths)

    command = commands.add_parser("template", help="print the row template")
    command.add_argument("--site", help="write the site LEF here")
    command.add_argument("--tracks", help="write the block's make_tracks commands here")
    command.add_argument("--top-layer", default="Metal2",
                         help="highest layer that gets tracks (Metal2 to Metal4)")
    command.set_defaults(run=run_template)

    command = commands.add_parser("bus", help="print the column bus load or renew it in decks")
    busload.add_options(command)
    renew = command.add_mutually_exclusive_group()
    renew.add_argument("--update", nargs="+", metavar="FILE",
                       help="rewrite the generated blocks in these decks")
    renew.add_argument("--check", nargs="+", metavar="FILE",
                       help="fail if a generated block in these decks is stale")
    command.set_defaults(run=run_bus)

    command = commands.add_parser("emitters", help="count npn13G2 emitters against the kit's "
                                                   "budget per chip")
    command.add_argument("netlists", nargs="+", metavar="NETLIST")
    command.set_defaults(run=run_emitters)

    command = commands.add_parser("pins", help="count the on-grid Via1 positions of every pin")
    pincount.add_options(command)
    command.set_defaults(run=pincount.main)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (TemplateError, build.BuildError, paths.RecordError, CdlError, KitError,
            busload.BusError, emitters.EmitterError, pincount.PinCountError) as error:
        print(f"adtally: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
