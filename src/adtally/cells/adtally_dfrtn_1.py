"""Reset TSPC flip-flop recipe"""

from adtally.layout.columns import Columns

parameters = {
    "sites": 19,
    "gate_length": 130,
    "n_width": 420,
    "p_width": 550,
    "shift": 75,
}

# Gate columns left to right: reset and first stage, second stage, third stage, outputs.
# Each entry is (x, PMOS, NMOS), with None where the column has one device only.
COLUMNS = [
    (510, "MP4", "MN5"),    # RESET_B
    (1020, "MP3", "MN2"),   # Y
    (1530, "MP1", "MN1"),   # D
    (2040, "MP2", "MN3"),   # CLK
    (2550, None, "MN4"),    # YY
    (3060, "MP7", "MN7"),   # XX
    (3570, "MP5", "MN6"),   # CLK
    (4080, "MP6", None),    # XX
    (4590, None, "MN9"),    # YY
    (5100, "MP11", "MN8"),  # CLK
    (5610, "MP10", "MN10"), # Q
    (6120, "MP8", "MN11"),  # Y
    (6660, "MP9", None),    # RESET_B
    (7680, "MP12", "MN12"), # Z
    (8190, "MP13", "MN13"), # Q
]

# Contacted sources and drains by x. A node that only joins two gates in series has none.
N_CONTACTS = {255: "VSS", 1785: "XX", 2805: "VSS", 3315: "YY", 3825: "Y", 4335: "VSS",
              5355: "Z", 6375: "VSS", 7425: "Q", 7935: "VSS", 8445: "Q_N"}
P_CONTACTS = {255: "VDD", 765: "XX", 1275: "VDD", 2295: "XX", 2805: "YY", 3315: "VDD",
              3825: "Y", 4335: "VDD", 5865: "Z", 6390: "VDD", 6915: "Z", 7425: "Q",
              7935: "VDD", 8445: "Q_N"}

# Diffusion strips, each from its first to its last contact
N_STRIPS = [(255, 3825), (4335, 6375), (7425, 8445)]
P_STRIPS = [(255, 2295), (2805, 6915), (7425, 8445)]

# Gate pads below the NMOS (t1), between the strips (t4) and above the PMOS (t7), by gate x
PADS_T1 = (1530, 2040, 3570, 5100, 5610)
PADS_T4 = (510, 1020, 2550, 4590, 6120, 6660)
PADS_T7 = {3060: 2925, 7680: 7540}
VIAS_T1 = (2040, 3570, 5100, 5610)
VIAS_T4 = (510, 1020, 6120, 6660)


def middle(cell):
    """Pads on t4 and t7, the gates, and the XX, YY and Z wiring, which the toggle bit shares"""
    t4, t5, t7 = cell.t4, cell.t5, cell.t7
    n_contact_y, p_contact_y = cell.n_contact_y, cell.p_contact_y
    half, pad_half, length = cell.half, cell.pad_half, cell.length
    canvas = cell.canvas
    m1, poly, strap = cell.m1, cell.poly, cell.strap

    # Pads between the strips, with MN13/MP13's pad right of its gate to clear MN12/MP12
    for x in PADS_T4:
        cell.pad(x, t4)
    cell.pad_beside(8080, t4, 8190)
    m1(8000, t4 - half - 50, 8160, t4 + half + 50)
    for x in VIAS_T4:
        m1(x - 150, t4 - 155, x + 150, t4 + 155)
        canvas.via1(x, t4)

    # Pads above the PMOS, left of their gates and clear of the VDD straps; the XX and Z
    # wiring on t7 below covers their Metal1
    for x, pad_x in PADS_T7.items():
        cell.pad_beside(pad_x, t7, x)

    # XX gate carried over the CLK column to the lone PMOS MP6
    poly(3060, t7 + pad_half - length, 4080 + length // 2, t7 + pad_half)
    cell.gates[4080][1] = t7 + pad_half
    cell.draw_gates()

    # XX: PMOS drains on t5, NMOS drain up through the X node to t7 and MP7's pad
    m1(685, t5 - 80, 2375, t5 + 80)
    strap(765, t5 - 80, p_contact_y)
    strap(2295, t5 - 80, p_contact_y)
    strap(1785, n_contact_y, t7 + 80)
    m1(1705, t7 - 80, 3055, t7 + 80)

    # YY: NMOS drain up to t4 and t5, PMOS drain down to t5, both YY gates on t4, whose
    # pads' Metal1 lies inside this strip
    m1(2420, t4 - 80, 4720, t4 + 80)
    strap(3315, n_contact_y, t5 + 80)
    m1(2725, t5 - 80, 3395, t5 + 80)
    strap(2805, t5 - 80, p_contact_y)

    # Z: NMOS drain up to t5 with both PMOS drains, then to MP12/MN12's pad on t7
    strap(5355, n_contact_y, t5 + 80)
    m1(5275, t5 - 80, 6995, t5 + 80)
    strap(5865, t5 - 80, p_contact_y)
    strap(6915, t5 - 80, t7 + 80)
    m1(6835, t7 - 80, 7670, t7 + 80)


def layout(canvas, schematic):
    cell = Columns(canvas, schematic, parameters, COLUMNS)
    t1, t2, t4, t7 = cell.t1, cell.t2, cell.t4, cell.t7
    n_contact_y, p_contact_y = cell.n_contact_y, cell.p_contact_y
    half = cell.half
    canvas = cell.canvas
    m1, m2, strap = cell.m1, cell.m2, cell.strap

    # Strips and contacts, those of Y and Q's NMOS under their via landings
    cell.strips(N_STRIPS, P_STRIPS)
    cell.contacts(N_CONTACTS, P_CONTACTS, bare_n=(3825, 7425), bare_p=(3825,))

    # Pads below the NMOS
    for x in PADS_T1:
        cell.pad(x, t1)
    m1(1530 - 130, t1 - half, 1530 + 130, t1 + half)
    for x in VIAS_T1:
        # Stretch the first CLK landing right instead of up, which leaves D room for a via
        if x == 2040:
            m1(x - 150, t1 - 105, x + 280, t1 + 105)
        else:
            m1(x - 150, t1 - 105, x + 150, t1 + 205)
        canvas.via1(x, t1)

    middle(cell)

    # Y: drains joined on Metal2, which runs along t4 to both Y gates, far from RESET_B
    m1(3825 - 150, n_contact_y - 145, 3825 + 150, n_contact_y + 165)
    canvas.via1(3825, n_contact_y - 40)
    m1(3825 - 150, p_contact_y - 155, 3825 + 150, p_contact_y + 155)
    canvas.via1(3825, p_contact_y)
    m2(3725, n_contact_y - 185, 3925, p_contact_y + 145)
    m2(1020 - 145, t4 - 100, 6120 + 145, t4 + 100)

    # RESET_B: both gates joined on Metal2 along t7
    for x in (510, 6660):
        m2(x - 100, t4 - 145, x + 100, t7 + 100)
    m2(510 - 100, t7 - 100, 6660 + 100, t7 + 100)

    # CLK: three pads below the NMOS on Metal2 along t1, the first landing enclosed along y
    # so the strip ends 0.235 um from the Metal2 track at 1.68 um, which serves D
    m2(2040 - 100, t1 - 145, 2040 + 100, t1 + 145)
    m2(2040 - 100, t1 - 100, 5100 + 145, t1 + 100)

    # D: pad below the NMOS, pin on t2 across the Metal2 tracks at 1.20 um and 1.68 um
    m1(1450, t1, 1610, t2 - 80)

    # Q: drains joined, MP13/MN13's pad on t4, MP10/MN10's pad over Metal2
    strap(7425, n_contact_y, p_contact_y)
    m1(7345, t4 - 80, 8160, t4 + 80)
    m1(7425 - 145, n_contact_y - 105, 7425 + 145, n_contact_y + 105)
    canvas.via1(7425, n_contact_y)
    m2(5610 - 100, n_contact_y - 100, 7425 + 145, n_contact_y + 100)
    m2(5610 - 100, t1 - 145, 5610 + 100, n_contact_y + 100)

    # Q_N: drains joined along the Metal2 track at 8.88 um, the one track whose vias clear Q
    for y in (n_contact_y, p_contact_y):
        m1(8445 + 130, y - half, 8885, y + half)

    # Pins
    canvas.pin("D", 980, t2 - 80, 1750, t2 + 80)
    canvas.label("CLK", 3570 - 150, t1 - 105, 3570 + 150, t1 + 205)
    canvas.label("RESET_B", 510 - 150, t4 - 155, 510 + 150, t4 + 155)
    canvas.label("Q", 7345, t4 - 80, 8160, t4 + 80)
    canvas.pin("Q_N", 8725, n_contact_y - half, 8885, p_contact_y + half)
