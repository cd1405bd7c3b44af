"""BiCMOS N latch block recipe"""

from adtally import kit
from adtally.cdl import CdlError
from adtally.layout import DrawError, npn
from adtally.template import METAL1_PITCH

parameters = {
    "sites": 65,
    "rows": 3,
    "slot": 420,
    "first_slot": 2160,
    "n_top": 2400,
    "p_bottom": 6520,
    "first_track": 2940,
    "npn_y": 5340,
    "npn_x": (20640, 26870),
    "q2_rise": 20,
    "link_y": 7140,
}

# Gate slots, odd, with the device drawn there: NMOS hang from the channel, PMOS stand on it.
# MPU is two fingers of half its width, on either side of the one Q column.
NMOS = {1: "MNX", 3: "MNC", 7: "MNA2", 9: "MNA1", 13: "MN5", 15: "MN6", 17: "MNH",
        21: "MN3", 23: "MN2", 25: "MN7", 27: "MND2", 29: "MND1", 31: "MN9"}
PMOS = {1: "MPX", 3: "MPC", 7: "MPA1", 9: "MPA2", 13: "MP4C", 15: "MP4", 17: "MPH",
        23: "MP0", 25: "MPU", 27: "MPU", 29: "MP1", 33: "MP8"}
FINGERS = {"MPU": 2}

# Gates beside the Q column stand Cnt_f from its contacts, so Q's diffusion is as short as
# the rules allow. Their pads stay on the column pitch and their poly jogs over. MN7 stops
# short of that, because its end cap passes MND2's wider strip, which needs Gat_d.
PULLED = {(25, "n"): 135, (25, "p"): 165, (27, "n"): -165, (27, "p"): -165}

# Diffusion between the gates, by even slot; an inner node has no contact
N_NETS = {0: "X", 2: "VSS", 4: "CLKB", 6: "VSS", 8: "NA", 10: "A", 12: "G", 14: "N5",
          16: "VSS", 18: "H", 20: "VSS", 22: "N2", 24: "B1", 26: "Q", 28: "ND", 30: "VSS",
          32: "B2"}
P_NETS = {0: "X", 2: "VDD", 4: "CLKB", 6: "A", 8: "VDD", 10: "A", 12: "VDD", 14: "G",
          16: "VDD", 18: "H", 22: "B1", 24: "U", 26: "Q", 28: "U", 30: "VDD", 32: "Q",
          34: "B2"}
INNER = {"NA", "N5", "N2", "ND"}

# Channel track of each routed net, counted up from the NMOS; D and G share one
TRACKS = {"H": 0, "X": 1, "B2": 2, "B1": 3, "D": 4, "G": 4, "U": 5, "CLK": 6, "A": 7,
          "CLKB": 8}

# Q runs above the channel on Metal2, from MP8's drain over the Q column to the npn13G2
# pair, clear of the channel's tracks
LINKED = (26, 32)

# Input pins at the block's left edge, on the tracks of their nets. Q's pin is the Metal1
# of MP8's drain, under Q's own wire. Keep that wire short and away from other nets,
# because every released latch on a column line adds it to the line.
PINS = {"D": "D", "CLK": "CLK"}
PIN_X = (575, 1825)
PIN_VIA_X = 1680
Q_PIN_SLOT = 32

# Supply rails and ties
VSS_RAIL = (580, 840)
VDD_RAIL = (8520, 8780)
PTAP = (560, 860)
NTAP = (8500, 8800)
RAIL_MARGIN = 310

# Metal1 lines and pads in the channel
LINE = 105
PAD_M1 = 220
VIA_CAP = 145


def _checked(schematic):
    """Every device of the schematic drawn once, on the nets it has there"""
    drawn = {}
    for nets, devices, kind in ((N_NETS, NMOS, "nmos"), (P_NETS, PMOS, "pmos")):
        for slot, name in devices.items():
            device = schematic.device(name)
            if kind not in device.model:
                raise CdlError(f"{schematic.name}: {name} is {device.model}, drawn as {kind}")
            drain, gate, source, _ = (net.upper() for net in device.nets)
            sides = {nets[slot - 1], nets[slot + 1]}
            if sides != {drain, source}:
                raise CdlError(f"{schematic.name}: {name} joins {drain} and {source}, "
                               f"drawn between {' and '.join(sorted(sides))}")
            drawn.setdefault(name, []).append((slot, gate))
    for name, places in drawn.items():
        if len(places) != FINGERS.get(name, 1):
            raise CdlError(f"{schematic.name}: {name} is drawn {len(places)} times")
    linked = {P_NETS.get(index) for index in LINKED}
    if linked != {"Q"}:
        raise CdlError(f"{schematic.name}: the Metal2 line above the channel joins Q only, "
                       f"not {', '.join(sorted(str(net) for net in linked))}")
    models = {"npn13g2"}
    listed = {device.name for device in schematic.devices if device.model.lower() not in models}
    if listed != set(drawn):
        raise CdlError(f"{schematic.name}: the recipe draws {sorted(drawn)}, "
                       f"the schematic has {sorted(listed)}")
    return {name: dict(places) for name, places in drawn.items()}


def layout(canvas, schematic):
    gates = _checked(schematic)
    slot, first = parameters["slot"], parameters["first_slot"]
    n_top, p_bottom = parameters["n_top"], parameters["p_bottom"]
    contact = kit.rule_nm("Cnt_a")
    half = contact // 2
    reach = half + kit.rule_nm("Cnt_c")
    endcap = kit.rule_nm("Gat_c")
    pad = half + kit.rule_nm("Cnt_d")
    m1_cap = half + kit.rule_nm("M1_c1")
    width, height = canvas.width, canvas.height

    def x_of(index):
        return first + index * slot

    def track(net):
        return parameters["first_track"] + TRACKS[net] * METAL1_PITCH

    def m1(x1, y1, x2, y2):
        canvas.box("Metal1.drawing", x1, y1, x2, y2)

    def m2(x1, y1, x2, y2):
        canvas.box("Metal2.drawing", x1, y1, x2, y2)

    def poly(x1, y1, x2, y2):
        canvas.box("GatPoly.drawing", x1, y1, x2, y2)

    # Outline
    canvas.box("prBoundary.boundary", 0, 0, width, height)

    # Row NWell bands carried along both sides, so a row cell's P+ Activ at the block's edge
    # keeps its NW_c enclosure. They follow rows that start upright at the block's bottom
    # edge, which the block meets upright there and flipped about x in the other rows.
    template = canvas.template
    bands = []
    for row in range(height // template.height):
        low, high = template.nwell
        if row % 2:
            low, high = template.height - high, template.height - low
        low, high = max(0, low + row * template.height), min(height, high + row * template.height)
        if bands and low <= bands[-1][1]:
            bands[-1][1] = max(bands[-1][1], high)
        else:
            bands.append([low, high])
    side = kit.rule_nm("NW_a")
    for low, high in bands:
        canvas.box("NWell.drawing", 0, low, side, high)
        canvas.box("NWell.drawing", width - side, low, width, high)

    # Devices, each Activ as wide as the device, from its left to its right contact
    widths = {}
    for devices, kind in ((NMOS, "n"), (PMOS, "p")):
        for gate_slot, name in devices.items():
            device = schematic.device(name)
            size = device.size_nm("w") // FINGERS.get(name, 1)
            widths[(kind, gate_slot)] = size
            x1, x2 = x_of(gate_slot - 1) - reach, x_of(gate_slot + 1) + reach
            if kind == "n":
                canvas.box("Activ.drawing", x1, n_top - size, x2, n_top)
            else:
                canvas.box("Activ.drawing", x1, p_bottom, x2, p_bottom + size)

    # Gate columns: poly up to a pad on the track of the gate's net
    pads = {}
    for gate_slot in sorted(set(NMOS) | set(PMOS)):
        x = x_of(gate_slot)
        n_name, p_name = NMOS.get(gate_slot), PMOS.get(gate_slot)
        n_net = gates[n_name][gate_slot] if n_name else None
        p_net = gates[p_name][gate_slot] if p_name else None
        for kind, name, net in (("n", n_name, n_net), ("p", p_name, p_net)):
            if name is None:
                continue
            length = schematic.device(name).size_nm("l")
            y = track(net)
            pulled = x + PULLED.get((gate_slot, kind), 0)
            if kind == "n" and pulled != x:
                bottom = n_top - widths[("n", gate_slot)] - endcap
                jog = (n_top + kit.rule_nm("Gat_d"), n_top + endcap + length // 2)
                poly(pulled - length // 2, bottom, pulled + length // 2, jog[1])
                poly(min(x, pulled) - length // 2, jog[0], max(x, pulled) + length // 2, jog[1])
                poly(x - length // 2, jog[0], x + length // 2, y - pad)
            elif kind == "n":
                bottom = n_top - widths[("n", gate_slot)] - endcap
                poly(x - length // 2, bottom, x + length // 2, y - pad)
            else:
                top = p_bottom + widths[("p", gate_slot)] + endcap
                poly(pulled - length // 2, y + pad if pulled == x else y - pad,
                     pulled + length // 2, top)
            if (x, y) not in pads:
                pads[(x, y)] = net
                poly(x - pad, y - pad, x + pad, y + pad)
                canvas.contact(x, y)
                m1(x - LINE, y - PAD_M1, x + LINE, y + PAD_M1)
                canvas.via1(x, y)
            elif pads[(x, y)] != net:
                raise DrawError(f"{canvas.name}: gate pad at slot {gate_slot} is both "
                                f"{pads[(x, y)]} and {net}")

    # Contact columns
    vias = {}
    for index in sorted(set(N_NETS) | set(P_NETS)):
        x = x_of(index)
        n_net, p_net = N_NETS.get(index), P_NETS.get(index)
        n_rows = p_rows = None
        if n_net and n_net not in INNER:
            size = max(widths.get(("n", index - 1), 0), widths.get(("n", index + 1), 0))
            n_rows = canvas.contacts_along(n_top - size, n_top, x)
        if p_net and p_net not in INNER:
            size = max(widths.get(("p", index - 1), 0), widths.get(("p", index + 1), 0))
            p_rows = canvas.contacts_along(p_bottom, p_bottom + size, x)

        # Rails
        if n_net == "VSS":
            m1(x - LINE, VSS_RAIL[0], x + LINE, n_rows[-1] + m1_cap)
        if p_net == "VDD":
            m1(x - LINE, p_rows[0] - m1_cap, x + LINE, VDD_RAIL[1])

        # One line joins both sides of a net, else each side runs to its own track
        if n_rows and p_rows and n_net == p_net:
            m1(x - LINE, n_rows[0] - m1_cap, x + LINE, p_rows[-1] + m1_cap)
            if index not in LINKED:
                vias.setdefault(n_net, []).append(x)
            continue
        if n_rows and n_net != "VSS":
            m1(x - LINE, n_rows[0] - m1_cap, x + LINE, track(n_net) + VIA_CAP)
            vias.setdefault(n_net, []).append(x)
        if p_rows and index in LINKED:
            link = parameters["link_y"]
            column = (x - LINE, min(p_rows[0] - m1_cap, link - 2 * PAD_M1), x + LINE,
                      link + VIA_CAP)
            m1(*column)
            if index == Q_PIN_SLOT:
                canvas.label("Q", *column)
        elif p_rows and p_net != "VDD":
            m1(x - LINE, track(p_net) - VIA_CAP, x + LINE, p_rows[-1] + m1_cap)
            vias.setdefault(p_net, []).append(x)
    for (x, y), net in pads.items():
        vias.setdefault(net, []).append(x)
    for net, places in vias.items():
        for x in places:
            if (x, track(net)) not in pads:
                canvas.via1(x, track(net))

    # Wells, implants and ties
    n_left, n_right = x_of(0) - reach, x_of(max(N_NETS)) + reach
    p_left, p_right = x_of(0) - reach, x_of(max(P_NETS)) + reach
    p_top = p_bottom + max(size for (kind, _), size in widths.items() if kind == "p")
    nwell = kit.rule_nm("NW_c")
    well = (p_left - nwell, p_bottom - nwell, p_right + nwell, NTAP[1] + kit.rule_nm("NW_e"))
    canvas.box("NWell.drawing", *well)

    # Join the left side's bands to this well, because an unjoined band counts as another
    # net and would need NW_b1 of PWell to it
    for low, high in bands:
        if low < well[3] and high > well[1]:
            canvas.box("NWell.drawing", side, max(low, well[1]), well[0], min(high, well[3]))
        elif high <= well[1]:
            canvas.box("NWell.drawing", side, high - side, well[0] + side, high)
            canvas.box("NWell.drawing", well[0], high, well[0] + side, well[1])
    implant, gate_implant = kit.rule_nm("pSD_c"), kit.rule_nm("pSD_i")
    canvas.box("pSD.drawing", p_left - implant, p_bottom - gate_implant, p_right + implant,
               p_top + gate_implant)
    canvas.box("Activ.drawing", p_left, NTAP[0], p_right, NTAP[1])
    canvas.box("Activ.drawing", n_left, PTAP[0], n_right, PTAP[1])
    canvas.box("pSD.drawing", n_left - 30, PTAP[0] - 30, n_right + 30, PTAP[1] + 30)
    for row, (left, right) in ((sum(NTAP) // 2, (p_left, p_right)),
                               (sum(PTAP) // 2, (n_left, n_right))):
        canvas.contacts_along(left, right, row, vertical=False)

    # Rails across the block, labelled as the supply pins
    for net, (low, high) in (("VSS", VSS_RAIL), ("VDD", VDD_RAIL)):
        canvas.pin(net, RAIL_MARGIN, low, width - RAIL_MARGIN, high)

    # Channel tracks on Metal2, from the first to the last via of each net
    ends = {net: [min(places), max(places)] for net, places in vias.items()}
    for label, net in PINS.items():
        y = track(net)
        ends[net][0] = PIN_VIA_X
        canvas.via1(PIN_VIA_X, y)
        canvas.pin(label, PIN_X[0], y - VIA_CAP, PIN_X[1], y + VIA_CAP)

    # npn13G2 pair: Q1 beside the channel, Q2 beyond it turned a quarter turn, so its
    # collector faces Q1's emitter, the two sharing one side of their ring
    q1_x, q2_x = parameters["npn_x"]
    npn_y = parameters["npn_y"]
    q2_y = npn_y + parameters["q2_rise"]
    npn.place(canvas, q1_x, npn_y)
    npn.place(canvas, q2_x, q2_y, turn=90)
    base_y = npn_y - 1140
    q2_collector_x, q2_base_x = q2_x - 1130, q2_x + 1140

    # Q: one Metal2 line from MP8's drain over the Q column, dropping onto Q1's emitter,
    # and from that emitter straight across to Q2's collector
    link = parameters["link_y"]
    for index in LINKED:
        canvas.via1(x_of(index), link)
    m2(x_of(min(LINKED)) - VIA_CAP, link - LINE, q1_x - 690, link + LINE)
    m2(q1_x - 900, npn_y + 600, q1_x - 690, link - LINE)
    m2(q1_x + 825, npn_y - LINE, q2_collector_x + VIA_CAP, npn_y + LINE)
    canvas.via1(q2_collector_x, npn_y)

    # B1 on its track to Q1's base strip
    ends["B1"][1] = q1_x - 600 + VIA_CAP
    canvas.via1(q1_x - 600, track("B1"))
    if track("B1") != base_y:
        raise DrawError(f"{canvas.name}: B1 track at {track('B1')} misses the base at {base_y}")

    # B2 under Q1 and Q2's emitter, then up to Q2's base strip on its far side
    ends["B2"][1] = q2_base_x + 100
    m2(q2_base_x - 100, track("B2") + 105, q2_base_x + 100, q2_y - 760 + VIA_CAP)
    canvas.via1(q2_base_x, q2_y - 760)

    for net, (low, high) in ends.items():
        cap = 0 if net in ("B1", "B2") else VIA_CAP
        m2(low - VIA_CAP, track(net) - LINE, high + cap, track(net) + LINE)

    # Q1's collector up to VDD
    m1(q1_x - 300, npn_y + 1130, q1_x + 300, VDD_RAIL[0] + 100)

    # Ring to VSS: contacts along its bottom, up the shared side, and up the far side to
    # Q2's emitter
    ring_bottom = npn_y - 2880
    shared = (q1_x + 3150 + q2_x - 3580) // 2
    far = q2_x + 2880
    canvas.contacts_along(q1_x - 3000, q2_x + 2980, ring_bottom, vertical=False)
    m1(q1_x - 3000, ring_bottom - LINE, q2_x + 2980, ring_bottom + LINE)
    canvas.contacts_along(ring_bottom + 300, npn_y + 100, shared)
    m1(shared - LINE, ring_bottom + LINE, shared + LINE, npn_y + VIA_CAP)
    canvas.contacts_along(ring_bottom + 300, q2_y + 100, far)
    m1(far - LINE, ring_bottom + LINE, far + LINE, q2_y + VIA_CAP)
    m2(q2_x + 685, q2_y - LINE, far + VIA_CAP, q2_y + LINE)
    canvas.via1(far, q2_y)
    for x in (q1_x - 2000, shared + 1000, q2_x + 2000):
        m1(x - LINE, VSS_RAIL[1] - 100, x + LINE, ring_bottom - LINE + 10)
