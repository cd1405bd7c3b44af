"""Cells through PDKMaster and c4m-flexcell"""

import pathlib

from adtally import kit
from adtally.layout import PathError
from adtally.template import RAIL_WIDTH, Template, template_problems, um

NMOS = "sg13g2_lv_nmos"
PMOS = "sg13g2_lv_pmos"
NMOS_WIDTH = 0.74
PMOS_WIDTH = 1.00
GATE_LENGTH = 0.13

# Drive 0 keeps the flexcell inverter at the canvas minimum widths; drive 1
# and up stretch the devices to whatever the row leaves free.
RECIPES = {
    "adtally_inv_1": lambda factory: factory.inv(drive=0),
    "adtally_tap_1": lambda factory: factory.fill(well_tie=True),
    "adtally_fill_1": lambda factory: factory.fill(),
}

# Cells that the stack cannot give at all, with the reason
NO_RECIPE = {
    "adtally_bnlatch_1": "a block around two npn13G2, and c4m-flexcell draws rows of MOS "
                         "devices only",
}

PINS = {
    "adtally_inv_1": {"i": "A", "nq": "Y", "vdd": "VDD", "vss": "VSS"},
    "adtally_tap_1": {"vdd": "VDD", "vss": "VSS"},
    "adtally_fill_1": {"vdd": "VDD", "vss": "VSS"},
}


def _line(error):
    text = " ".join(str(error).split())
    name = type(error).__name__
    return f"{name}: {text}" if text else name


def _stack():
    # Import pdkmaster first so a broken install fails here and not halfway
    try:
        from pdkmaster.design import library
        from pdkmaster.io.klayout import export2db
        from c4m.flexcell import factory
        from c4m.pdk import ihpsg13g2
        import klayout.db as db
    except Exception as error:
        raise PathError(f"install: cannot import the PDKMaster stack ({_line(error)})") from error
    return library, export2db, factory, ihpsg13g2, db


def _build(cell, template, stack):
    library, export2db, factory, ihpsg13g2, db = stack
    tech = ihpsg13g2.tech

    # Set the canvas from the template
    canvas = factory.StdCellCanvas(
        tech=tech,
        nmos=tech.primitives[NMOS], nmos_min_w=NMOS_WIDTH,
        pmos=tech.primitives[PMOS], pmos_min_w=PMOS_WIDTH,
        l=GATE_LENGTH,
        cell_height=template.height / 1000,
        cell_horplacement_grid=template.site_width / 1000,
        m1_vssrail_width=RAIL_WIDTH / 1000,
        m1_vddrail_width=RAIL_WIDTH / 1000,
        well_edge_height=template.well_edge / 1000,
    )

    # Build the cell
    lib = library.RoutingGaugeLibrary(
        name="adtally", tech=tech, routinggauge=canvas.routinggauge)
    cell_factory = factory.StdCellFactory(
        lib=lib, cktfab=ihpsg13g2.cktfab, layoutfab=ihpsg13g2.layoutfab, canvas=canvas)
    stack_cell = RECIPES[cell](cell_factory)
    boundary = stack_cell.layout.boundary

    # Export to klayout
    layout = export2db(
        stack_cell, gds_layers=ihpsg13g2.gds_layers,
        textgds_layers=ihpsg13g2.textgds_layers, add_pin_label=True)
    return layout, boundary


def _finish(layout, boundary, cell, db):
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops)
        raise PathError(f"generate: the stack exported {len(tops)} top cells ({names}) for {cell}")
    top = tops[0]
    top.name = cell

    # Rename pins to the library's names
    pins = PINS[cell]
    text_layer = layout.layer(*kit.layer("Metal1.text"))
    for shape in top.shapes(text_layer).each():
        if shape.is_text() and shape.text_string in pins:
            shape.text_string = pins[shape.text_string]

    # Draw the stack's boundary, which the exporter drops
    box = db.DBox(boundary.left, boundary.bottom, boundary.right, boundary.top)
    top.shapes(layout.layer(*kit.layer("prBoundary.boundary"))).insert(box)


def generate(cell: str, template: Template, gds_path: pathlib.Path) -> None:
    if cell not in RECIPES:
        why = f" ({NO_RECIPE[cell]})" if cell in NO_RECIPE else ""
        raise PathError(f"generate: no flexcell recipe for {cell}{why}")

    stack = _stack()
    db = stack[-1]

    # Build and export through the stack
    try:
        layout, boundary = _build(cell, template, stack)
    except Exception as error:
        raise PathError(
            f"generate: flexcell could not build {cell} on a {um(template.height)} um row "
            f"with {um(RAIL_WIDTH)} um rails ({_line(error)})") from error
    _finish(layout, boundary, cell, db)

    # Write, then check what landed on disk
    gds_path = pathlib.Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    problems = template_problems(gds_path, cell, template)
    if problems:
        gds_path.unlink()
        raise PathError(f"template: {cell} " + "; ".join(problems))
