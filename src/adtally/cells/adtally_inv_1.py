"""Inverter recipe"""

parameters = {
    "sites": 3,
    "gate_x": 840,
    "gate_length": 130,
}


def layout(canvas, schematic):
    template = canvas.template
    nmos = schematic.device("MN0")
    pmos = schematic.device("MP0")
    length = parameters["gate_length"]
    gate = parameters["gate_x"]
    edge = template.well_edge

    # Actives a well spacing either side of the well edge
    n_top = edge - 310
    n_bottom = n_top - nmos.size_nm("w")
    p_bottom = edge + 310
    p_top = p_bottom + pmos.size_nm("w")
    source_x = gate - (length // 2 + 110 + 80)
    drain_x = gate + (length // 2 + 110 + 80)
    left = source_x - 150
    right = drain_x + 150
    canvas.box("Activ.drawing", left, n_bottom, right, n_top)
    canvas.box("Activ.drawing", left, p_bottom, right, p_top)

    # Gate with its contact pad between the actives
    canvas.box("GatPoly.drawing", gate - length // 2, n_bottom - 180, gate + length // 2, p_top + 180)
    pad_x = 400
    canvas.box("GatPoly.drawing", pad_x - 150, edge - 150, gate + length // 2, edge + 150)
    canvas.contact(pad_x, edge)

    # Source and drain contacts
    n_rows = canvas.contacts_along(n_bottom, n_top, source_x)
    canvas.contacts_along(n_bottom, n_top, drain_x)
    p_rows = canvas.contacts_along(p_bottom, p_top, source_x)
    canvas.contacts_along(p_bottom, p_top, drain_x)

    # Metal1 sources to the rails
    canvas.box("Metal1.drawing", source_x - 80, template.vss_rail[0], source_x + 80, n_rows[-1] + 130)
    canvas.box("Metal1.drawing", source_x - 80, p_rows[0] - 130, source_x + 80, template.vdd_rail[1])

    # Pins
    canvas.pin("Y", drain_x - 80, n_rows[0] - 130, 1305, p_rows[-1] + 130)
    canvas.pin("A", 90, edge - 145, 835, edge + 145)
