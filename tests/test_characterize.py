"""Characteriser: decks, judgements and hand checks"""

import math
import os
from pathlib import Path
import re

import pytest

from adtally import ngspice
from adtally.characterize import decks, flop, liberty
from adtally.characterize.cells import GLITCH, CharacteriseError, Context
from adtally.characterize.decks import Point, Wave, deck
from adtally.characterize.pool import Pool, Tally
from conftest import CASES

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
TT = ngspice.corners()["tt"]
VDD = TT.vdd


def tt_library():
    return liberty.parse((ROOT / "lib" / "adtally_tt_1p20V_25C.lib").read_text())


def inverter_netlist():
    return (EXTRACTED / "adtally_inv_1.spice").read_text()


# --- waves and decks ----------------------------------------------------------

def crossings(pwl, level):
    """Times where a PWL list crosses a level"""
    values = [float(v) for v in pwl.split()]
    points = list(zip(values[0::2], values[1::2]))
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("width", [0.05, 0.5])
def test_pulse_width_is_kept_at_half_swing(width):
    slew = 0.0966        # ramp of 0.161 ns, wider than the runt and narrower than the long pulse
    rise, fall = crossings(Wave(0).pulse(1.0, width, slew).pwl(VDD), VDD / 2)
    assert (fall - rise) * 1e9 == pytest.approx(width, abs=1e-6)


def test_overlapping_edges_are_refused():
    with pytest.raises(decks.DeckError, match="overlaps"):
        Wave(0).to(1.0, 1, 0.3294).to(1.2, 0, 0.3294).pwl(VDD)


def test_a_port_left_open_is_refused():
    point = Point("p00", {"A": Wave(0)}, {}, 1.0)
    with pytest.raises(decks.DeckError, match="port Y"):
        deck("open", "adtally_inv_1", inverter_netlist(), TT, [point], [])


def test_a_failed_measure_stops_the_run_with_the_deck_name(tmp_path):
    point = Point("p00", {"A": Wave(0).to(0.2, 1)}, {"Y": 0.001}, 0.5)
    # Y never rises after A rises, so the measure cannot be met
    point.delay("late", "a", "rise", 0, "y", "rise", 0, VDD)
    pool = Pool(tmp_path, 1)
    try:
        with pytest.raises(ngspice.SpiceError, match="adtally_inv_1/tt/late"):
            pool.run([deck("adtally_inv_1/tt/late", "adtally_inv_1", inverter_netlist(), TT,
                           [point], ["Y"])], Tally())
    finally:
        pool.close()


def test_inner_nodes_refuse_an_unknown_line():
    netlist = ".subckt cell A Y VDD VSS\nK1 L1 L2 0.5\n.ends\n"
    with pytest.raises(decks.DeckError, match="cannot read"):
        decks.inner_nodes(netlist, "cell")


# --- picks and judgements -----------------------------------------------------

@pytest.mark.parametrize("trials", [[(0.30, 0.1, 1.0), (0.41, 0.2, 2.0)],
                                    [(0.41, 0.2, 2.0), (0.30, 0.1, 1.0)]])
def test_slowest_side_state_in_either_order(trials):
    assert flop.slowest(trials) == (0.41, 0.2, 2.0)


def test_slowest_of_nothing_fails():
    with pytest.raises(CharacteriseError):
        flop.slowest([])


def context():
    return Context("adtally_dfrtn_1", "", TT, 30.6, 0.4)


SETUP = flop.CONSTRAINTS[0]          # D rises before CLK, Q must rise
REMOVAL = flop.CONSTRAINTS[5]        # RESET_B rises after CLK, Q must stay low


def figures(**values):
    base = {"g0_q_end": VDD, "g0_q_n_end": 0.0, "g0_q_check": VDD, "g0_q_min": VDD,
            "g0_q_max": VDD}
    base.update({f"g0_{k}": v for k, v in values.items()})
    return base


@pytest.mark.parametrize("check, works", [(VDD / 2 + 0.001, True), (VDD / 2 - 0.001, False)])
def test_push_out_just_either_side_of_the_limit(check, works):
    assert flop.judge(context(), SETUP, figures(q_check=check), "g0", (0.1, 0.05)) is works


@pytest.mark.parametrize("low, works", [((1 - GLITCH) * VDD + 0.001, True),
                                        ((1 - GLITCH) * VDD - 0.001, False)])
def test_glitch_just_either_side_of_the_limit(low, works):
    assert flop.judge(context(), SETUP, figures(q_min=low), "g0", (0.1, 0.05)) is works


@pytest.mark.parametrize("high, works", [(GLITCH * VDD - 0.001, True),
                                         (GLITCH * VDD + 0.001, False)])
def test_removal_holds_q_low(high, works):
    values = {"g0_q_end": 0.0, "g0_q_n_end": VDD, "g0_q_max": high, "g0_q_n_min": VDD}
    assert flop.judge(context(), REMOVAL, values, "g0", None) is works


def test_judge_without_a_figure_fails():
    with pytest.raises(CharacteriseError, match="g0_q_check"):
        flop.judge(context(), SETUP, {"g0_q_end": VDD, "g0_q_n_end": 0.0}, "g0", (0.1, 0.05))


def test_clock_index_is_trimmed_to_the_limit():
    assert Context("x", "", TT, 1.0, 0.4).clock_slews() == [0.0186, 0.0966, 0.3294]
    with pytest.raises(CharacteriseError, match="fewer than two"):
        Context("x", "", TT, 1.0, 0.05).clock_slews()


# --- hand checks and second simulations ---------------------------------------

def kit_oxide(device):
    """Oxide thickness (m) of a kit device, read from the kit's model parameters"""
    text = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" /
            "sg13g2_moslv_parm.lib").read_text()
    found = re.search(rf"toxo\s*=\s*'([0-9.eE+-]+)\*sg13g2_lv_{device}_toxo'", text)
    assert found, f"no toxo for {device}"
    return float(found[1])


def test_inverter_input_capacitance_against_its_gate_area():
    # the Liberty's A capacitance beside W x L x eps_ox / t_ox of both gates from the CDL
    epsilon = 3.9 * 8.854e-12
    gates = {"nmos": 0.74e-6 * 0.13e-6, "pmos": 1.00e-6 * 0.13e-6}
    hand = sum(area * epsilon / kit_oxide(device) for device, area in gates.items()) * 1e12
    pin = tt_library().one("cell", "adtally_inv_1").one("pin", "A")
    table = float(pin.attributes["capacitance"])
    print(f"A capacitance {table * 1e3:.3f} fF, oxide estimate {hand * 1e3:.3f} fF")
    # the estimate counts full inversion under both gates, which the switching gate never has
    assert 0.6 < table / hand < 1.2


def test_one_delay_point_against_a_ten_times_finer_step(tmp_path, monkeypatch):
    slew, load = 0.0966, 0.0234
    point = Point("p11", {"A": Wave(0).to(0.5, 1, slew).to(1.5, 0, slew)}, {"Y": load}, 2.5)
    point.delay("fall", "a", "rise", 0, "y", "fall", 0, VDD)
    point.delay("rise", "a", "fall", 1.2, "y", "rise", 1.2, VDD)
    monkeypatch.setattr(decks, "MAX_STEP", decks.MAX_STEP / 10)
    fine = deck("fine", "adtally_inv_1", inverter_netlist(), TT, [point], ["Y"])
    assert "0 0.0005n" in fine.text
    result = ngspice.run(tmp_path, fine.text, TT, fine.netlist, fine.needed)
    [(_, _, tables)] = liberty.timings(tt_library(), "adtally_inv_1")
    for edge in ("rise", "fall"):
        table = tables[f"cell_{edge}"].at(1, 1)
        print(f"A to Y {edge}: Liberty {table * 1e3:.2f} ps, 0.5 ps step "
              f"{result[f'p11_{edge}_delay'] * 1e12:.2f} ps")
        assert result[f"p11_{edge}_delay"] * 1e9 == pytest.approx(table, rel=0.02)


def test_one_leakage_state_against_a_settled_transient(tmp_path):
    # the Liberty's value is an operating point; this is the mean supply power of a held state
    point = Point("s1", {"A": Wave(1)}, {"Y": 0.001}, 20.0)
    point.mean("i_vdd", "vvdd", 10.0, 19.9)
    point.mean("i_a", "va", 10.0, 19.9)
    held = deck("held", "adtally_inv_1", inverter_netlist(), TT, [point], ["Y"])
    result = ngspice.run(tmp_path, held.text, TT, held.netlist, held.needed)
    transient = -(result["s1_i_vdd"] + result["s1_i_a"]) * VDD * 1e12
    states = tt_library().one("cell", "adtally_inv_1").all("leakage_power")
    [value] = [float(g.attributes["value"]) for g in states if g.attributes["when"] == "A"]
    print(f"leakage with A high: Liberty {value:.2f} pW, transient {transient:.2f} pW")
    assert transient == pytest.approx(value, rel=0.03)
    assert not math.isclose(value, 0.0)


# --- CLK max_transition ---------------------------------------------------------------

def test_clock_limit_is_read_from_the_sweep(tmp_path):
    from adtally.characterize.__main__ import clock_limit
    path = tmp_path / "sweep.json"
    path.write_text('{"shortest": {"max_transition_ns": 1.263}}')
    assert clock_limit(path, "adtally_dfrtn_1") == 1.263


@pytest.mark.parametrize("text", ['{"shortest": {}}', '{"shortest": {"max_transition_ns": "x"}}',
                                  "not json"])
def test_clock_limit_refuses_a_broken_sweep(tmp_path, text):
    from adtally.characterize.__main__ import clock_limit
    path = tmp_path / "sweep.json"
    path.write_text(text)
    with pytest.raises(CharacteriseError, match="no clock-slew limit"):
        clock_limit(path, "adtally_dfrtn_1")


@pytest.mark.parametrize("level, key", [(0.05, (0, 1, 1, 1)), (1.15, (0, 1, 1, 0))])
def test_a_transient_that_starts_out_of_its_state_is_refused(level, key):
    state = flop.State.__new__(flop.State)
    state.vdd = VDD
    with pytest.raises(CharacteriseError, match="stored state"):
        state.check({"p00_q_start": level}, key, "adtally_dfrtn_1/tt/test")
    assert state.check({"p00_q_start": VDD - level}, key, "adtally_dfrtn_1/tt/test")


# --- toggle bit -------------------------------------------------------------------

def rising_edges(wave):
    level, count = wave.start, 0
    for _, new, _, _ in wave.edges:
        count += new > level
        level = new
    return count, level


@pytest.mark.parametrize("q, clk", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_toggle_preamble_counts_its_rising_edges(q, clk):
    start = flop.preamble(context(), q, clk, 1 - q, internal_d=True)
    assert set(start.waves) == {"CLK", "RESET_B"}
    edges, level = rising_edges(start.waves["CLK"])
    print(f"Q {q}, CLK {clk}: {edges} rising edges, CLK ends at {level}")
    assert edges % 2 == q and level == clk


def test_toggle_states_keep_d_opposite_to_q():
    states = flop.leakage_states(internal_d=True)
    print(states)
    assert len(states) == 6 and len(set(states)) == 6
    assert all(d == 1 - q for _, d, _, q in states)
    assert flop.when(1, 0, 1, 1, internal_d=True) == "CLK&RESET_B&Q&!Q_N"
    assert flop.when(1, 0, 1, 1) == "CLK&!D&RESET_B&Q&!Q_N"


def test_toggle_bit_has_no_setup_or_hold():
    kinds = {(c.pin, c.timing_type) for c in flop.constraint_list(internal_d=True)}
    print(sorted(kinds))
    assert not any(pin == "D" for pin, _ in kinds)
    assert ("RESET_B", "recovery_rising") in kinds and ("RESET_B", "removal_rising") in kinds
    assert ("CLK", "min_pulse_width") in kinds and ("RESET_B", "min_pulse_width") in kinds


def toggle_stand_in(stub):
    """The extracted flip-flop and a toggle bit made from it, as one netlist text"""
    return (EXTRACTED / "adtally_dfrtn_1.spice").read_text() + (CASES / stub).read_text()


class Stored(Exception):
    pass


def states_only(pool):
    """A run that simulates the states deck and stops before the decks that follow it"""
    batches = []

    def run(decks, tally):
        batches.append([deck.name for deck in decks])
        if len(batches) > 1:
            raise Stored(batches)
        return pool.run(decks, tally)
    return run


@pytest.mark.parametrize("stub, stores", [("tbit_from_dfrtn.sp", True),
                                          ("tbit_from_dfrtn_holds_q.sp", False)])
def test_toggle_builder_refuses_a_cell_that_does_not_toggle(tmp_path, stub, stores):
    ctx = Context("adtally_tbit_1", toggle_stand_in(stub), TT, 29.0, 1.263)
    pool = Pool(tmp_path, 1)
    try:
        if stores:
            with pytest.raises(Stored) as raised:
                flop.tbit(ctx, states_only(pool), Tally())
            print(f"{stub} stored every state; the next batch was {raised.value.args[0][1][:3]}")
        else:
            with pytest.raises(CharacteriseError, match="not storing 1") as raised:
                flop.tbit(ctx, states_only(pool), Tally())
            print(raised.value)
    finally:
        pool.close()
