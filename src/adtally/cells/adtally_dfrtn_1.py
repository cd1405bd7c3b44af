"""Reset TSPC flip-flop recipe"""

from adtally.layout.columns import Columns

parameters = {
    "sites": 20,
    "gate_length": 130,
    "n_width": 420,
    "p_width": 550,
    "shift": 75,
}

# Gate columns left to right: reset and first stage, second stage, third stage with its
# keepers, the QI inverter and the outputs. Each entry is (x, PMOS, NMOS), with None where
# the column has one device only.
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
    (5100, "MP9", None),    # RESET_B
    (5610, "MP11", "MN8"),  # CLK
    (6120, "MP10", "MN10"), # QI
    (6630, "MP8", "MN11"),  # Y
    (7140, "MP14", "MN14"), # Z
    (8160, "MP12", "MN12"), # Z
    (8670, "MP13", "MN13"), # QI
]

# Contacted sources and drains by x. A node that only joins two gates in series has none.
N_CONTACTS = {255: "VSS", 1785: "XX", 2805: "VSS", 3315: "YY", 3825: "Y", 4335: "VSS",
              5865: "Z", 6885: "VSS", 7395: "QI", 7905: "Q", 8415: "VSS", 8925: "Q_N"}
P_CONTACTS = {255: "VDD", 765: "XX", 1275: "VDD", 2295: "XX", 2805: "YY", 3315: "VDD",
              3825: "Y", 4335: "VDD", 4845: "Z", 5355: "VDD", 6375: "Z", 6885: "VDD",
              7395: "QI", 7905: "Q", 8415: "VDD", 8925: "Q_N"}

# Diffusion strips, each from its first to its last contact; N3 runs on under MP9's column
N_STRIPS = [(255, 3825), (4335, 7395), (7905, 8925)]
P_STRIPS = [(255, 2295), (2805, 4335), (4845, 7395), (7905, 8925)]

# Gate pads below the NMOS (t1), between the strips (t4) and above the PMOS (t7), by gate x
PADS_T1 = (1530, 2040, 3570, 5610, 6120)
PADS_T4 = (510, 1020, 2550, 4590, 6630)
PADS_T7 = {3060: 2925, 5100: 4900, 7140: 7650}
VIAS_T1 = (2040, 3570, 5610, 6120)
VIAS_T4 = (510, 1020, 6630)

# QI's pad for MP13/MN13, right of its gate and 0.18 um clear of the VSS strap at 8415
QI_PAD = 8825

# Q's bar reaches from the left edge of a turned via pad on the Metal2 track at 7.92 um to
# the right edge of a plain one, so no via there leaves a notch beside the contact patches
Q_BAR = (7740, 7990)

# Q_N contacts and the bar on the Metal2 track at 9.36 um that joins them
Q_N_CONTACT = 8925
Q_N_BAR = 9285


def middle(cell):
    """Pads on t4 and t7, the gates, and the XX, YY and Z wiring, which the toggle bit shares"""
    t4, t5, t7 = cell.t4, cell.t5, cell.t7
    n_contact_y, p_contact_y = cell.n_contact_y, cell.p_contact_y
    pad_half, length = cell.pad_half, cell.length
    canvas = cell.canvas
    m1, m2, poly, strap = cell.m1, cell.m2, cell.poly, cell.strap

    # Pads between the strips
    for x in PADS_T4:
        cell.pad(x, t4)
    for x in VIAS_T4:
        m1(x - 150, t4 - 155, x + 150, t4 + 155)
        canvas.via1(x, t4)

    # Pads above the PMOS beside their gates, clear of the VDD straps
    for x, pad_x in PADS_T7.items():
        cell.pad_beside(pad_x, t7, x)

    # XX gate carried over the CLK column to the lone PMOS MP6, and Z's gate from the
    # QI inverter on to MP12/MN12
    poly(3060, t7 + pad_half - length, 4080 + length // 2, t7 + pad_half)
    cell.gates[4080][1] = t7 + pad_half
    poly(7650, t7 + pad_half - length, 8160 + length // 2, t7 + pad_half)
    cell.gates[8160][1] = t7 + pad_half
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

    # Z: drains joined on t5, then up at 6.375 um and over on Metal2 along t7 to the pad of
    # the two Z gates, since the VDD strap at 6.885 um closes t7 to Metal1
    strap(5865, n_contact_y, t5 + 80)
    m1(4765, t5 - 80, 6455, t5 + 80)
    strap(4845, t5 - 80, p_contact_y)
    strap(6375, t5 - 80, t7 + 80)
    m1(6375 - 150, t7 - 105, 6375 + 150, t7 + 105)
    m1(PADS_T7[7140] - 150, t7 - 195, PADS_T7[7140] + 150, t7 + 105)
    for x in (6375, PADS_T7[7140]):
        canvas.via1(x, t7)
    m2(6375 - 145, t7 - 100, PADS_T7[7140] + 145, t7 + 100)

    # RESET_B: the second gate's pad under the Metal2 along t7, its landing grown down
    # to the Metal1 area that the VDD rail leaves no room for above
    m1(PADS_T7[5100] - 150, t7 - 195, PADS_T7[5100] + 150, t7 + 105)
    canvas.via1(PADS_T7[5100], t7)


def outputs(cell):
    """QI to both its gates on Metal2 along t1, Q's drains, and Q_N's contacts to their bar"""
    t1 = cell.t1
    n_contact_y, p_contact_y = cell.n_contact_y, cell.p_contact_y
    half = cell.half
    canvas = cell.canvas
    m1, m2, strap = cell.m1, cell.m2, cell.strap

    # QI: drains joined down to t1, then on Metal2 to MP10/MN10's pad and MP13/MN13's pad
    strap(7395, t1, p_contact_y)
    m1(7395 - 150, t1 - 105, 7395 + 150, t1 + 105)
    canvas.via1(7395, t1)
    m1(QI_PAD - 150, t1 - 110, QI_PAD + 150, t1 + 190)
    canvas.via1(QI_PAD, t1)
    m2(6120 - 145, t1 - 100, QI_PAD + 145, t1 + 100)

    # Q: drains joined by the bar
    m1(Q_BAR[0], n_contact_y - half, Q_BAR[1], p_contact_y + half)

    # Q_N: contacts out to the bar
    for y in (n_contact_y, p_contact_y):
        m1(Q_N_CONTACT + 130, y - half, Q_N_BAR - 80, y + half)


def layout(canvas, schematic):
    cell = Columns(canvas, schematic, parameters, COLUMNS)
    t1, t2, t4, t7 = cell.t1, cell.t2, cell.t4, cell.t7
    n_contact_y, p_contact_y = cell.n_contact_y, cell.p_contact_y
    half = cell.half
    canvas = cell.canvas
    m1, m2 = cell.m1, cell.m2

    # Strips and contacts, Y's under its via landings
    cell.strips(N_STRIPS, P_STRIPS)
    cell.contacts(N_CONTACTS, P_CONTACTS, bare_n=(3825,), bare_p=(3825,))

    # Pads below the NMOS
    for x in PADS_T1:
        cell.pad(x, t1)
    cell.pad_beside(QI_PAD, t1, 8670)
    m1(1530 - 130, t1 - half, 1530 + 130, t1 + half)
    for x in VIAS_T1:
        # Stretch the first CLK landing right instead of up, which leaves D room for a via
        if x == 2040:
            m1(x - 150, t1 - 105, x + 280, t1 + 105)
        else:
            m1(x - 150, t1 - 105, x + 150, t1 + 205)
        canvas.via1(x, t1)

    middle(cell)
    outputs(cell)

    # Y: drains joined on Metal2, which runs along t4 to both Y gates, far from RESET_B
    m1(3825 - 150, n_contact_y - 145, 3825 + 150, n_contact_y + 165)
    canvas.via1(3825, n_contact_y - 40)
    m1(3825 - 150, p_contact_y - 155, 3825 + 150, p_contact_y + 155)
    canvas.via1(3825, p_contact_y)
    m2(3725, n_contact_y - 185, 3925, p_contact_y + 145)
    m2(1020 - 145, t4 - 100, 6630 + 145, t4 + 100)

    # RESET_B: the first gate up to Metal2 along t7, which runs on to the second gate's pad
    m2(510 - 100, t4 - 145, 510 + 100, t7 + 100)
    m2(510 - 100, t7 - 100, PADS_T7[5100] + 145, t7 + 100)

    # CLK: three pads below the NMOS on Metal2 along t1, the first landing enclosed along y
    # so the strip ends 0.235 um from the Metal2 track at 1.68 um, which serves D
    m2(2040 - 100, t1 - 145, 2040 + 100, t1 + 145)
    m2(2040 - 100, t1 - 100, 5610 + 145, t1 + 100)

    # D: pad below the NMOS, pin on t2 across the Metal2 tracks at 1.20 um and 1.68 um
    m1(1450, t1, 1610, t2 - 80)

    # Pins
    canvas.pin("D", 980, t2 - 80, 1750, t2 + 80)
    canvas.label("CLK", 3570 - 150, t1 - 105, 3570 + 150, t1 + 205)
    canvas.label("RESET_B", 510 - 150, t4 - 155, 510 + 150, t4 + 155)
    canvas.label("Q", Q_BAR[0], n_contact_y - half, Q_BAR[1], p_contact_y + half)
    canvas.pin("Q_N", Q_N_BAR - 80, n_contact_y - half, Q_N_BAR + 80, p_contact_y + half)
