"""Toggle counter bit recipe"""

from adtally import kit
from adtally.cells import adtally_dfrtn_1 as flop
from adtally.layout.columns import Columns

# Same devices in the same places as the flip-flop, with MP1 and MN1 at x = 1530 gated by
# Q_N in place of D; only the wiring differs
parameters = dict(flop.parameters)
COLUMNS = flop.COLUMNS
N_CONTACTS, P_CONTACTS = flop.N_CONTACTS, flop.P_CONTACTS
N_STRIPS, P_STRIPS = flop.N_STRIPS, flop.P_STRIPS
PADS_T1, PADS_T4, PADS_T7 = flop.PADS_T1, flop.PADS_T4, flop.PADS_T7
VIAS_T4 = flop.VIAS_T4

# CLK gates, joined by poly below the NMOS and each with a pin landing on t1
CLK_T1 = (2040, 3570, 5100)

# Q_N fed back from its bar to the MP1/MN1 gate, by x
FEEDBACK_X = (1530, 8805)

# Z's PMOS contact at 6915 is enclosed by its strap alone, which keeps a router via
# on Q at t6 0.18 um clear of it
NARROW_PATCH = 6915


def layout(canvas, schematic):
    cell = Columns(canvas, schematic, parameters, COLUMNS)
    template = cell.template
    t1, t2, t4, t5, t7 = cell.t1, cell.t2, cell.t4, cell.t5, cell.t7
    n_contact_y, p_contact_y = cell.n_contact_y, cell.p_contact_y
    half = cell.half
    canvas = cell.canvas
    m1, m2, poly, strap = cell.m1, cell.m2, cell.poly, cell.strap

    # Strips and contacts, those of Y under their via landings
    cell.strips(N_STRIPS, P_STRIPS)
    cell.contacts(N_CONTACTS, P_CONTACTS, bare_n=(3825,), bare_p=(3825, NARROW_PATCH))

    # Pads below the NMOS
    for x in PADS_T1:
        cell.pad(x, t1)
    m1(1530 - 130, t1 - half, 1530 + 130, t1 + half)
    for x in (*CLK_T1, 5610):
        m1(x - 150, t1 - 105, x + 150, t1 + 205)
    canvas.via1(5610, t1)

    flop.middle(cell)

    # Y: drains joined on Metal2, which runs along t5 to both Y gates. Keep it off t4,
    # which is only 0.64 um from the Q_N feedback on t2 and coupled 0.42 fF into Q_N.
    # Lift the NMOS via above the contact, so the Metal2 clears the feedback,
    # and widen its landing to keep M1.d under t4.
    lift = t2 + 100 + kit.rule_nm("Mn_b") + 145
    m1(3825 - 180, n_contact_y - half, 3825 + 180, lift + 105)
    canvas.via1(3825, lift)
    m1(3825 - 150, p_contact_y - 155, 3825 + 150, p_contact_y + 155)
    canvas.via1(3825, p_contact_y)
    m2(3725, lift - 145, 3925, p_contact_y + 145)
    for x in (1020, 6120):
        m2(x - 100, t4 - 145, x + 100, t5 + 100)
    m2(1020 - 100, t5 - 100, 6120 + 100, t5 + 100)

    # RESET_B: both gates joined on Metal2 along t7
    for x in (510, 6660):
        m2(x - 100, t4 - 145, x + 100, t7 + 100)
    m2(510 - 100, t7 - 100, 6660 + 100, t7 + 100)

    # CLK: the three gates joined by poly along t1, with no Metal2. A CLK bar on Metal2
    # along t1 runs 0.22 um under the Q_N feedback and couples 0.83 fF into Q_N, enough
    # to pull Q_N 10 % off its rail at each falling CLK edge through a hold.
    poly(2040, t1 - 75, 5100, t1 + 75)

    # Q: drains joined down to t1, MP13/MN13's pad on t4, MP10/MN10's pad on Metal2 along t1
    strap(7425, t1, p_contact_y)
    m1(7345, t4 - 80, 8160, t4 + 80)
    m1(7425 - 150, t1 - 105, 7425 + 150, t1 + 105)
    canvas.via1(7425, t1)
    m2(5610 - 145, t1 - 100, 7425 + 145, t1 + 100)

    # Q_N: drains joined along the Metal2 track at 8.88 um, fed back on Metal2 along t2
    # to the MP1/MN1 pad below the NMOS. The bar is as wide as a router's via pad on its
    # left, so a via at t5 leaves no notch under the PMOS contact, and its Metal2 runs
    # up the track to t6, so a router's stub from any of its vias joins it.
    gate, bar = FEEDBACK_X
    for y in (n_contact_y, p_contact_y):
        m1(8445 + 130, y - half, bar - 145, y + half)
    m1(gate - 80, t1, gate + 80, t2)
    m1(gate - 150, t2 - 105, gate + 150, t2 + 105)
    canvas.via1(gate, t2)
    canvas.via1(bar, t2)
    m2(gate - 145, t2 - 100, bar + 100, t2 + 100)
    m2(bar - 100, t2 - 145, bar + 100, template.metal1_track(6) + 145)

    # Pins
    for x in CLK_T1:
        canvas.label("CLK", x - 150, t1 - 105, x + 150, t1 + 205)
    canvas.label("RESET_B", 510 - 150, t4 - 155, 510 + 150, t4 + 155)
    canvas.label("Q", 7345, t4 - 80, 8160, t4 + 80)
    canvas.pin("Q_N", bar - 145, t2 - 145, bar + 105, p_contact_y + half)
