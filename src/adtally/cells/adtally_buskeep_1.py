"""Bus keeper recipe"""

from adtally import kit
from adtally.cdl import CdlError
from adtally.layout import DrawError

# The sense inverter MP1/MN1 stands as a plain gate column on the right. The weak feedback
# pair MP2/MN2 is drawn turned through 90 degrees in one column on the left, so MN2's long
# gate runs along y, where the half row below the well edge has room for it.
parameters = {
    "sites": 4,
    "feedback_x": 480,
}

DEVICES = ("MP1", "MN1", "MP2", "MN2")


def sizes(schematic):
    """Width and length of every drawn device, in nm"""
    listed = sorted(device.name.upper() for device in schematic.devices)
    if listed != sorted(DEVICES):
        raise CdlError(f"{schematic.name}: the recipe draws {', '.join(sorted(DEVICES))}, "
                       f"the schematic has {', '.join(listed)}")
    found = {}
    for name in DEVICES:
        device = schematic.device(name)
        found[name] = (device.size_nm("w"), device.size_nm("l"))
    if found["MP1"][1] != found["MN1"][1]:
        raise CdlError(f"{schematic.name}: MP1 and MN1 share one gate column, but their "
                       f"lengths are {found['MP1'][1]} and {found['MN1'][1]} nm")
    return found


def turned(canvas, name, x, bottom, width, length):
    """Device whose channel runs along y from bottom: contact pad, gate, contact pad.

    Returns the lower contact's y, the gate's (bottom, top) and the upper contact's y.
    """
    half = kit.rule_nm("Cnt_a") // 2
    reach = half + kit.rule_nm("Cnt_c")
    clear = kit.rule_nm("Gat_d")
    least = kit.rule_nm("Act_a")
    if not least <= width <= 2 * reach:
        raise DrawError(f"{canvas.name}: {name} w={width} nm is outside the {least} to "
                        f"{2 * reach} nm that its column draws")

    # Draw the pads a Gat_d clear of the gate and a strip as wide as the device between them
    low_top = bottom + 2 * reach
    gate = (low_top + clear, low_top + clear + length)
    high_bottom = gate[1] + clear
    canvas.box("Activ.drawing", x - reach, bottom, x + reach, low_top)
    canvas.box("Activ.drawing", x - width // 2, low_top, x - width // 2 + width, high_bottom)
    canvas.box("Activ.drawing", x - reach, high_bottom, x + reach, high_bottom + 2 * reach)
    canvas.contact(x, bottom + reach)
    canvas.contact(x, high_bottom + reach)

    # Draw the gate along x with its end caps
    overhang = width // 2 + kit.rule_nm("Gat_c")
    canvas.box("GatPoly.drawing", x - overhang, gate[0], x + overhang, gate[1])
    return bottom + reach, gate, high_bottom + reach


def layout(canvas, schematic):
    template = canvas.template
    size = sizes(schematic)
    half = kit.rule_nm("Cnt_a") // 2
    reach = half + kit.rule_nm("Cnt_c")
    cap = half + kit.rule_nm("M1_c1")
    endcap = kit.rule_nm("Gat_c")
    poly_space = kit.rule_nm("Gat_b")
    poly_clear = kit.rule_nm("Gat_d")
    pad_half = half + kit.rule_nm("Cnt_d")
    edge = template.well_edge
    n_high = edge - kit.rule_nm("NW_d")
    p_low = edge + kit.rule_nm("NW_c")

    # Keep half of Act_b to the row edges, so flipped rows keep Act_b across them
    floor = -(-kit.rule_nm("Act_b") // 2)
    ceiling = template.height - floor

    # Hang MN2 from the well edge and stand MP2 on it, in one column
    x = parameters["feedback_x"]
    n_width, n_length = size["MN2"]
    n_bottom = n_high - 4 * reach - 2 * poly_clear - n_length
    if n_bottom < floor:
        raise DrawError(f"{canvas.name}: MN2 with l={n_length} nm needs its Activ down to "
                        f"y={n_bottom} nm, below the {floor} nm kept from the VSS edge")
    vss_y, n_gate, z_low = turned(canvas, "MN2", x, n_bottom, n_width, n_length)
    p_width, p_length = size["MP2"]
    z_high, p_gate, vdd_y = turned(canvas, "MP2", x, p_low, p_width, p_length)
    if vdd_y + reach > ceiling:
        raise DrawError(f"{canvas.name}: MP2 with l={p_length} nm needs its Activ up to "
                        f"y={vdd_y + reach} nm, above the {ceiling} nm kept from the VDD edge")

    # Join both feedback gates with a poly line outside the column
    side = x - reach - poly_clear
    canvas.box("GatPoly.drawing", side - kit.rule_nm("Gat_a"), n_gate[0], side, p_gate[1])

    # Draw the sense inverter an Activ space right of the column
    length = size["MN1"][1]
    to_gate = half + kit.rule_nm("Cnt_f") + length // 2
    source_x = x + 2 * reach + kit.rule_nm("Act_b")
    gate_x = source_x + to_gate
    drain_x = gate_x + to_gate
    n_low = n_high - size["MN1"][0]
    p_high = p_low + size["MP1"][0]
    if p_high > ceiling:
        raise DrawError(f"{canvas.name}: MP1 w={size['MP1'][0]} nm reaches y={p_high} nm, "
                        f"above the {ceiling} nm kept from the VDD edge")
    canvas.box("Activ.drawing", source_x - reach, n_low, drain_x + reach, n_high)
    canvas.box("Activ.drawing", source_x - reach, p_low, drain_x + reach, p_high)
    gate = (gate_x - length // 2, gate_x - length // 2 + length)
    canvas.box("GatPoly.drawing", gate[0], n_low - endcap, gate[1], p_high + endcap)

    # Check the Activ margins, which keep pSD_d from a tap's substrate tie next door
    margin = kit.rule_nm("pSD_d")
    if x - reach < margin or drain_x + reach > canvas.width - margin:
        raise DrawError(f"{canvas.name}: Activ runs from x={x - reach} to {drain_x + reach} nm, "
                        f"closer than {margin} nm to an edge of the {canvas.width} nm cell")

    # Place the source and drain contacts
    n_rows = canvas.contacts_along(n_low, n_high, source_x)
    canvas.contacts_along(n_low, n_high, drain_x)
    p_rows = canvas.contacts_along(p_low, p_high, source_x)
    canvas.contacts_along(p_low, p_high, drain_x)

    # Strap the sources to the rails
    vss, vdd = template.vss_rail[0], template.vdd_rail[1]
    canvas.box("Metal1.drawing", x - half, vss, x + half, vss_y + cap)
    canvas.box("Metal1.drawing", source_x - half, vss, source_x + half, n_rows[-1] + cap)
    canvas.box("Metal1.drawing", x - half, vdd_y - cap, x + half, vdd)
    canvas.box("Metal1.drawing", source_x - half, p_rows[0] - cap, source_x + half, vdd)

    # Run ZI on poly under MN1, a Gat_b below its end cap, from MN2's gate to a pad right
    # of MP1/MN1's gate
    run_top = n_low - endcap - poly_space
    run_bottom = run_top - kit.rule_nm("Gat_a")
    if n_gate[0] >= run_top:
        raise DrawError(f"{canvas.name}: MN2 with l={n_length} nm ends its gate at "
                        f"y={n_gate[0]} nm, above the ZI run under MN1, which tops out at "
                        f"y={run_top} nm")
    pad_x = gate[1] + poly_space + pad_half
    pad_y = (run_bottom + run_top) // 2
    start = x + reach + poly_clear
    canvas.box("GatPoly.drawing", start, run_bottom, pad_x, run_top)
    canvas.gate_pad(pad_x, pad_y)

    # Widen the run beside the column up to MN1's Activ, short of its gate. A run just
    # Gat_a high meets MN2's gate in a neck that breaks Gat.a.
    canvas.box("GatPoly.drawing", start, run_bottom, gate[0] - poly_space, n_low - poly_clear)

    # Join the ZI drains down to the pad
    canvas.box("Metal1.drawing", drain_x - half, pad_y - cap, pad_x + half, pad_y + cap)
    canvas.box("Metal1.drawing", drain_x - half, pad_y - cap, drain_x + half, p_rows[-1] + cap)

    # Join the feedback drains of Z across the well edge
    canvas.box("Metal1.drawing", x - half, z_low - cap, x + half, z_high + cap)

    # Lay the Z pin bar on the pin track at the well edge, from the first Metal2 track to a
    # Metal1 space short of the ZI strap, with a pad onto MP1/MN1's gate at its end
    track = min(template.pin_tracks, key=lambda y: abs(y - edge))
    via_half = kit.rule_nm("V1_a") // 2
    bar_half = via_half + kit.rule_nm("V1_c1")
    landing = via_half + kit.rule_nm("V1_c")
    left = template.metal2_tracks(canvas.width)[0] - landing
    right = drain_x - half - kit.rule_nm("M1_b")
    reached = [column for column in template.metal2_tracks(canvas.width)
               if left <= column - landing and column + landing <= right]
    if len(reached) < 2:
        raise DrawError(f"{canvas.name}: the Z bar from x={left} to {right} nm holds "
                        f"{len(reached)} Metal2 via positions, fewer than 2")
    z_pad = right - half
    if z_pad + pad_half < gate[1]:
        raise DrawError(f"{canvas.name}: the Z pad at x={z_pad} nm does not reach the gate "
                        f"at x={gate[0]} nm")
    canvas.gate_pad(z_pad, track)
    canvas.pin("Z", left, track - bar_half, right, track + bar_half)
