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

# CLK gates, joined by poly below the NMOS and each with a pin landing on t1. The third
# landing reaches left to take a router's via on the Metal2 track at 5.52 um.
CLK_T1 = (2040, 3570, 5610)
CLK_LEFT = {5610: 5300}

# Q_N fed back from its bar to the MP1/MN1 gate, by x
FEEDBACK_X = (1530, flop.Q_N_BAR)


def layout(canvas, schematic):
    cell = Columns(canvas, schematic, parameters, COLUMNS)
    template = cell.template
    t1, t2, t4, t5, t7 = cell.t1, cell.t2, cell.t4, cell.t5, cell.t7
    n_contact_y, p_contact_y = cell.n_contact_y, cell.p_contact_y
    half = cell.half
    canvas = cell.canvas
    m1, m2, poly = cell.m1, cell.m2, cell.poly

    # Strips and contacts, those of Y under their via landings
    cell.strips(N_STRIPS, P_STRIPS)
    cell.contacts(N_CONTACTS, P_CONTACTS, bare_n=(3825,), bare_p=(3825,))

    # Pads below the NMOS
    for x in PADS_T1:
        cell.pad(x, t1)
    cell.pad_beside(flop.QI_PAD, t1, 8670)
    m1(1530 - 130, t1 - half, 1530 + 130, t1 + half)
    for x in CLK_T1:
        m1(CLK_LEFT.get(x, x - 150), t1 - 105, x + 150, t1 + 205)
    m1(6120 - 150, t1 - 105, 6120 + 150, t1 + 205)
    canvas.via1(6120, t1)

    flop.middle(cell)
    flop.outputs(cell)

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
    for x in (1020, 6630):
        m2(x - 100, t4 - 145, x + 100, t5 + 100)
    m2(1020 - 100, t5 - 100, 6630 + 100, t5 + 100)

    # RESET_B: the first gate up to Metal2 along t7, which runs on to the second gate's pad
    m2(510 - 100, t4 - 145, 510 + 100, t7 + 100)
    m2(510 - 100, t7 - 100, PADS_T7[5100] + 145, t7 + 100)

    # CLK: the three gates joined by poly along t1, with no Metal2. A CLK bar on Metal2
    # along t1 runs 0.22 um under the Q_N feedback and couples 0.83 fF into Q_N, enough
    # to pull Q_N 10 % off its rail at each falling CLK edge through a hold.
    poly(2040, t1 - 75, 5610, t1 + 75)

    # Q_N: fed back on Metal2 along t2 to the MP1/MN1 pad below the NMOS. The bar is as
    # wide as a router's via pad on its left, so a via at t5 leaves no notch under the
    # PMOS contact, and its Metal2 runs up the track to t6, so a router's stub from any
    # of its vias joins it.
    gate, bar = FEEDBACK_X
    m1(gate - 80, t1, gate + 80, t2)
    m1(gate - 150, t2 - 105, gate + 150, t2 + 105)
    canvas.via1(gate, t2)
    canvas.via1(bar, t2)
    m2(gate - 145, t2 - 100, bar + 100, t2 + 100)
    m2(bar - 100, t2 - 145, bar + 100, template.metal1_track(6) + 145)

    # Pins
    for x in CLK_T1:
        canvas.label("CLK", CLK_LEFT.get(x, x - 150), t1 - 105, x + 150, t1 + 205)
    canvas.label("RESET_B", 510 - 150, t4 - 155, 510 + 150, t4 + 155)
    canvas.label("Q", flop.Q_BAR[0], n_contact_y - half, flop.Q_BAR[1], p_contact_y + half)
    canvas.pin("Q_N", bar - 145, t2 - 145, bar + 105, p_contact_y + half)
