"""Cell and view build"""

import importlib
from pathlib import Path
import time

from adtally import cdl, lef, paths
from adtally.layout import FLEXCELL, KLAYOUT, DrawError, PathError
from adtally.layout.canvas import Canvas
from adtally.template import Template


class BuildError(RuntimeError):
    pass


def recipe(cell):
    try:
        return importlib.import_module(f"adtally.cells.{cell}")
    except ModuleNotFoundError:
        raise BuildError(f"{cell} has no layout recipe (adtally.cells.{cell})") from None


def recipes():
    folder = Path(__file__).parent / "cells"
    return sorted(path.stem for path in folder.glob("adtally_*.py"))


def schematic(cell, root=Path(".")):
    path = Path(root) / "cells" / f"{cell}.cdl"
    if not path.is_file():
        raise BuildError(f"{cell} has no schematic {path}")
    return cdl.read(path, cell)


def draw_klayout(cell, template, gds_path, root=Path(".")):
    module = recipe(cell)
    parameters = module.parameters
    rows = parameters.get("rows")
    canvas = Canvas(cell, template, parameters["sites"] * template.site_width,
                    1 if rows is None else rows)
    if rows is None:
        canvas.frame(psd=parameters.get("psd_band", True))
    module.layout(canvas, schematic(cell, root))
    canvas.write(gds_path)


def is_block(cell):
    """A recipe that gives its height in rows draws a block, with its own frame"""
    try:
        return "rows" in recipe(cell).parameters
    except BuildError:
        return False


def draw(cell, entry, template, gds_path, root=Path(".")):
    if entry["path"] == FLEXCELL:
        from adtally.layout import flexcell
        try:
            flexcell.generate(cell, template, gds_path)
        except PathError as error:
            raise BuildError(
                f"{cell} is recorded on the {FLEXCELL} path, which cannot run here ({error}); "
                f"nothing was drawn in its place. Mend the stack, or run "
                f"'adtally paths --update' and commit the new record") from None
    elif entry["path"] == KLAYOUT:
        draw_klayout(cell, template, gds_path, root)
    else:
        raise BuildError(f"{cell}: unknown layout path {entry['path']!r}")


def build(cells=None, template=None, out=Path("build"), root=Path("."), say=print):
    template = template or Template()
    out = Path(out)
    record = paths.read(Path(root) / paths.RECORD)
    cells = list(cells) if cells else sorted(record)
    entries = {cell: paths.entry(record, cell) for cell in cells}

    # Site and path report
    (out / "lef").mkdir(parents=True, exist_ok=True)
    (out / "doc").mkdir(parents=True, exist_ok=True)
    (out / "lef" / "adtally_site.lef").write_text(template.site_lef())
    (out / "doc" / "cell_paths.md").write_text(paths.report(record))

    # Draw every cell and name each one that fails
    failures = []
    for cell in cells:
        start = time.monotonic()
        gds_path = out / "gds" / f"{cell}.gds"
        lef_path = out / "lef" / f"{cell}.lef"
        try:
            draw(cell, entries[cell], template, gds_path, root)
            text = lef.write(gds_path, schematic(cell, root), template,
                             block=is_block(cell), welltap=cell.startswith("adtally_tap"),
                             spacer=cell.startswith("adtally_fill"))
            problems = lef.cut_problems(gds_path, cell, text)
            if problems:
                raise lef.LefError("; ".join(problems))
        except (BuildError, DrawError, PathError, cdl.CdlError, lef.LefError) as error:
            gds_path.unlink(missing_ok=True)
            lef_path.unlink(missing_ok=True)
            failures.append(f"{cell}: {error}")
            say(f"  {cell:24s} FAILED: {error}")
            continue
        lef_path.write_text(text)
        say(f"  {cell:24s} {entries[cell]['path']:9s} {time.monotonic() - start:5.2f} s")
    if failures:
        raise BuildError("build stopped; cells not built:\n  " + "\n  ".join(failures))
