"""Inverter recipe"""

from adtally import kit

parameters = {
    "sites": 3,
    "gate_x": 840,
    "gate_length": 130,
    "pad_x": 400,
}


def layout(canvas, schematic):
    template = canvas.template
    nmos = schematic.device("MN0")
    pmos = schematic.device("MP0")
    length = parameters["gate_length"]
    gate = parameters["gate_x"]
    edge = template.well_edge
    contact = kit.rule_nm("Cnt_a")
    to_gate = length // 2 + kit.rule_nm("Cnt_f") + contact // 2
    enclosure = kit.rule_nm("Cnt_c") + contact // 2
    endcap = kit.rule_nm("Gat_c")

    # Actives a well spacing either side of the well edge
    n_top = edge - kit.rule_nm("NW_d")
    n_bottom = n_top - nmos.size_nm("w")
    p_bottom = edge + kit.rule_nm("NW_c")
    p_top = p_bottom + pmos.size_nm("w")
    source_x = gate - to_gate
    drain_x = gate + to_gate
    canvas.box("Activ.drawing", source_x - enclosure, n_bottom, drain_x + enclosure, n_top)
    canvas.box("Activ.drawing", source_x - enclosure, p_bottom, drain_x + enclosure, p_top)

    # Gate with its contact pad between the actives
    canvas.box("GatPoly.drawing", gate - length // 2, n_bottom - endcap, gate + length // 2, p_top + endcap)
    pad_x = parameters["pad_x"]
    pad = contact // 2 + kit.rule_nm("Cnt_d")
    canvas.box("GatPoly.drawing", pad_x - pad, edge - pad, gate + length // 2, edge + pad)
    canvas.contact(pad_x, edge)

    # Source and drain contacts
    n_rows = canvas.contacts_along(n_bottom, n_top, source_x)
    canvas.contacts_along(n_bottom, n_top, drain_x)
    p_rows = canvas.contacts_along(p_bottom, p_top, source_x)
    canvas.contacts_along(p_bottom, p_top, drain_x)

    # Metal1 sources to the rails
    half = contact // 2
    cap = half + kit.rule_nm("M1_c1")
    canvas.box("Metal1.drawing", source_x - half, template.vss_rail[0], source_x + half, n_rows[-1] + cap)
    canvas.box("Metal1.drawing", source_x - half, p_rows[0] - cap, source_x + half, template.vdd_rail[1])

    # Pins, A wide enough for a Via1 on two Metal2 tracks
    canvas.pin("Y", drain_x - half, n_rows[0] - cap, 1305, p_rows[-1] + cap)
    canvas.pin("A", 90, edge - 145, 835, edge + 145)
