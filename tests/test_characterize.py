"""Characteriser: decks, judgements and hand checks"""

import math
import os
from pathlib import Path
import re

import pytest

from adtally import ngspice
from adtally.characterize import bisect, decks, flop, liberty
from adtally.characterize.cells import GLITCH, CharacteriseError, Context
from adtally.characterize.decks import Point, Wave, deck
from adtally.characterize.pool import Pool, Tally
from conftest import CASES, crossings

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted"
TT = ngspice.corners()["tt"]
VDD = TT.vdd


def tt_library():
    return liberty.parse((ROOT / "lib" / "adtally_tt_1p20V_25C.lib").read_text())


def inverter_netlist():
    return (EXTRACTED / "adtally_inv_1.spice").read_text()


# --- waves and decks ----------------------------------------------------------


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


@pytest.mark.parametrize("check, low", [(VDD / 2 + 0.01, (1 - GLITCH) * VDD - 0.002),
                                        ((1 - GLITCH) * VDD - 0.002, VDD / 2 + 0.01)],
                         ids=["glitch is the worse", "push-out is the worse"])
def test_margin_is_the_worse_of_two_checks_in_either_order(check, low):
    found = flop.margin(context(), SETUP, figures(q_check=check, q_min=low), "g0", (0.1, 0.05))
    expected = max(VDD / 2 - check, (1 - GLITCH) * VDD - low) / VDD
    print(f"q_check {check:.3f} V, q_min {low:.3f} V: margin {found:.5f}")
    assert found == pytest.approx(expected)


def test_margin_of_a_removal_is_its_largest_glitch():
    values = {"g0_q_end": 0.0, "g0_q_n_end": VDD, "g0_q_max": 0.2, "g0_q_n_min": VDD - 0.05}
    assert flop.margin(context(), REMOVAL, values, "g0", None) == pytest.approx(
        (0.2 - GLITCH * VDD) / VDD)


def test_margin_of_a_trial_that_never_settles_fails():
    # Q ends between the rails
    values = figures(q_end=VDD / 2, q_n_end=VDD / 2)
    assert flop.margin(context(), SETUP, values, "g0", None) > 0
    assert not flop.judge(context(), SETUP, values, "g0", None)


# --- recovery and removal after short resets --------------------------------------

def edge(passing):
    return (bisect.Edge(passing, passing - 0.001, False, 3), None)


class FakeState:
    """Decks that are their points, and figures that need no check"""

    def deck(self, name, ctx, key, points):
        return points

    def check(self, figures, key, name):
        return figures


def fake_removal_run(edges):
    """A run in which a removal trial works once its release less its CLK edge reaches the
    edge of its reset: `edges` maps None (settled) and each short reset's place to ns

    Q's largest level after the edge falls by 1 V per ns of margin, so the margin of a trial
    is its distance from the edge.
    """
    def run(decks, tally):
        results = []
        for points in decks:
            figures = {}
            for point in points:
                w = int(point.name.split("_w")[1]) if "_w" in point.name else None
                release = crossings(point.waves["RESET_B"].pwl(VDD), VDD / 2)[-1] * 1e9
                clock = crossings(point.waves["CLK"].pwl(VDD), VDD / 2)[-1] * 1e9
                worked = (release - clock) - edges[w]
                figures.update({f"{point.name}_q_end": 0.0, f"{point.name}_q_n_end": VDD,
                                f"{point.name}_q_n_min": VDD,
                                f"{point.name}_q_max": GLITCH * VDD - worked})
            results.append(figures)
        return results
    return run


# the short-reset ladder of a 0.25 ns RESET_B pulse width, and the removal searched after it
SHORT = {slew: [flop.ShortReset(0.25 * times, 0.3, 0.5) for times in flop.SHORT_RESETS]
         for slew in flop.DATA_SLEWS}
REMOVAL_KEY = ("RESET_B", "CLK", "removal_rising", "rise_constraint", 0.0186, 0.0186)


@pytest.mark.parametrize("edges", [
    {None: -0.035, 0: -0.060, 1: -0.021, 2: -0.028, 3: -0.030},
    {None: -0.021, 0: -0.060, 1: -0.035, 2: -0.028, 3: -0.030},
    {None: -0.035, 0: -0.021, 1: -0.060, 2: -0.028, 3: -0.030},
], ids=["a middle width demands most", "the settled reset demands most",
        "the shortest reset demands most"])
def test_removal_works_after_every_reset(edges):
    ctx = context()
    found = flop.bounds(ctx, fake_removal_run(edges), Tally(), [0.0186, 0.4], FakeState(),
                        only={REMOVAL_KEY}, short=SHORT)
    passing = found[REMOVAL_KEY][0].passing
    resolution = (0.6 + 0.3 + 0.0186 / 0.6) / 2 ** 8
    print(f"edges {edges}: removal {passing * 1e3:.2f} ps in {found[REMOVAL_KEY][0].runs} runs")
    assert max(edges.values()) <= passing <= max(edges.values()) + resolution * (1 + 1e-6)


def test_a_trial_that_fails_after_one_reset_at_the_good_end_stops_the_search():
    edges = {None: -0.035, 0: 0.9, 1: -0.021, 2: -0.028, 3: -0.030}
    with pytest.raises(bisect.BisectError, match="the end of the range that must pass"):
        flop.bounds(context(), fake_removal_run(edges), Tally(), [0.0186, 0.4], FakeState(),
                    only={REMOVAL_KEY}, short=SHORT)


def clear_tables(delay, slew, edge_name):
    return {f"cell_{edge_name}": liberty.Table("delay_template", [0.0186, 0.3294],
                                               [[delay, 1.0], [delay, 1.0]], [0.001, 0.0234]),
            f"{edge_name}_transition": liberty.Table("delay_template", [0.0186, 0.3294],
                                                     [[slew, 1.0], [slew, 1.0]], [0.001, 0.0234])}


def short_context():
    ctx = context()
    ctx.slews, ctx.loads = [0.0186, 0.3294], [0.001, 0.0234]
    return ctx


def test_short_resets_are_multiples_of_this_runs_pulse_width():
    widths = {slew: edge(width) for slew, width in ((0.0186, 0.25), (0.3294, 0.67))}
    found = {("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", slew, slew): value
             for slew, value in widths.items()}
    resets = flop.short_resets(short_context(), found, clear_tables(0.2, 0.02, "fall"),
                               clear_tables(0.4, 0.03, "rise"))
    print(resets)
    assert [r.width for r in resets[0.3294]] == pytest.approx(
        [0.67 * times for times in flop.SHORT_RESETS])
    first = resets[0.0186][0]
    assert first.width == 0.25
    # by hand: the clear pushed out by 1 % plus two slews
    assert first.q_cleared == pytest.approx(1.01 * 0.2 + 2 * 0.02)
    assert first.q_n_cleared == pytest.approx(1.01 * 0.4 + 2 * 0.03)


def test_short_resets_need_this_runs_pulse_width():
    found = {("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", 0.0186, 0.0186):
             edge(0.25)}
    with pytest.raises(CharacteriseError, match="no RESET_B min_pulse_width at 0.3294 ns"):
        flop.short_resets(short_context(), found, clear_tables(0.2, 0.02, "fall"),
                          clear_tables(0.4, 0.03, "rise"))


def test_short_resets_need_the_side_load_in_the_clear_tables():
    ctx = short_context()
    ctx.loads = [0.0234, 0.0648]
    found = {("RESET_B", "RESET_B", "min_pulse_width", "fall_constraint", slew, slew): edge(0.25)
             for slew in flop.DATA_SLEWS}
    with pytest.raises(CharacteriseError, match="no side load or RESET_B slew"):
        flop.short_resets(ctx, found, clear_tables(0.2, 0.02, "fall"),
                          clear_tables(0.4, 0.03, "rise"))


def measure_start(point, figure):
    line = next(m for m in point.measures if m.split()[2] == figure)
    return float(re.search(r"from=(\S+)n", line)[1])


@pytest.mark.parametrize("number, sign", [(5, 1), (4, -1)], ids=["removal", "recovery"])
def test_a_short_reset_trial_stores_one_then_pulses_reset(number, sign):
    c = flop.CONSTRAINTS[number]
    short = flop.ShortReset(0.3, 0.25, 0.45)
    point, event, key = flop.constraint_point(context(), c, "g0_w2", 0.03, 0.0186, 0.0186,
                                              None if sign > 0 else (0.1, 0.02), short=short)
    reset = crossings(point.waves["RESET_B"].pwl(VDD), VDD / 2)
    clock = crossings(point.waves["CLK"].pwl(VDD), VDD / 2)
    print(f"{c.timing_type}: RESET_B at half the supply {reset} s, CLK {clock} s")

    # from the settled reset with D = 1: released, Q = 1 stored, then the pulse
    assert key == (0, 1, 0, 0)
    assert len(reset) == 3 and len(clock) == 3 and clock[1] < reset[1]
    assert reset[2] - reset[1] == pytest.approx(0.3e-9, rel=1e-9)
    # removal is the release less the CLK edge, recovery the other way round
    assert sign * (reset[2] - clock[2]) == pytest.approx(0.03e-9, rel=1e-9)
    assert event * 1e-9 == pytest.approx(clock[2])
    if sign > 0:
        # the outputs are held from when the clear has come to rest
        assert measure_start(point, "q_max") == pytest.approx(reset[1] * 1e9 + 0.25)
        assert measure_start(point, "q_n_min") == pytest.approx(reset[1] * 1e9 + 0.45)


def test_a_clk_edge_before_the_short_reset_still_follows_the_stored_one():
    # recovery at the far end of its range: CLK rises 0.6 ns before a 0.3 ns reset ends
    c = flop.CONSTRAINTS[4]
    point, event, _ = flop.constraint_point(context(), c, "g0_w0", -0.6, 0.0186, 0.0186,
                                            (0.1, 0.02), short=flop.ShortReset(0.3, 0.25, 0.45))
    reset = crossings(point.waves["RESET_B"].pwl(VDD), VDD / 2)
    clock = crossings(point.waves["CLK"].pwl(VDD), VDD / 2)
    print(f"RESET_B at half the supply {reset} s, CLK {clock} s")
    assert clock[2] < reset[1] < reset[2]
    assert reset[2] - clock[2] == pytest.approx(0.6e-9, rel=1e-9)
    # Q = 1 has settled after the store pulse before the trial edge starts
    settle = flop.settle_time(flop.SIDE_LOAD, context().scale)
    assert clock[2] * 1e9 - 0.0186 / 0.6 / 2 >= clock[1] * 1e9 + settle - 1e-9


def test_a_settled_removal_is_held_from_the_clk_edge():
    point, event, key = flop.constraint_point(context(), flop.CONSTRAINTS[5], "g0", 0.03,
                                              0.0186, 0.0186)
    assert key == (0, 1, 0, 0)
    assert measure_start(point, "q_max") == pytest.approx(event - 0.0186 / 0.6)


@pytest.mark.parametrize("delays, kept", [
    ({(0, 1): [0.30, 0.80], (1, 1): [0.40, 0.60]}, [(0, 1), (1, 1)]),
    ({(1, 1): [0.40, 0.60], (0, 1): [0.30, 0.80]}, [(1, 1), (0, 1)]),
    ({(0, 1): [0.30, 0.50], (1, 1): [0.40, 0.60]}, [(1, 1)]),
    ({(1, 1): [0.40, 0.60], (0, 1): [0.30, 0.50]}, [(1, 1)]),
], ids=["crossing", "crossing, swapped", "one slowest", "one slowest, swapped"])
def test_slowest_side_states_at_the_probed_points(delays, kept):
    assert flop.slowest_sides(delays) == kept


@pytest.mark.parametrize("delays", [{}, {(0, 1): [0.3, 0.4], (1, 1): [0.5]},
                                    {(0, 1): [], (1, 1): []}],
                         ids=["nothing", "unequal points", "no points"])
def test_slowest_side_states_refuse_what_cannot_be_compared(delays):
    with pytest.raises(CharacteriseError):
        flop.slowest_sides(delays)


def test_grid_corners_and_inner_points():
    full = context()
    assert flop.grid_corners(full) == [(0, 0), (0, 3), (3, 0), (3, 3)]
    assert len(flop.inner_points(full)) == 12
    assert not set(flop.inner_points(full)) & set(flop.grid_corners(full))
    kit = Context("x", "", TT, 1.0, 0.0966, [0.0186, 0.0966], [0.001, 0.0234])
    assert flop.inner_points(kit) == []
    assert len(flop.grid_corners(kit)) == 4


def test_guess_scales_by_the_corners_clk_to_q():
    key = ("D", "CLK", "setup_rising", "rise_constraint", 0.0186, 0.0186)
    ss = Context("x", "", ngspice.corners()["ss"], 1.0, 0.4, guesses={key: (0.05, (0.1, 0.02))})
    assert flop.guess(ss, key, (0.18, 0.03)) == pytest.approx(0.09)
    assert flop.guess(ss, key, None) == pytest.approx(0.05 * 1.8)
    assert flop.guess(ss, ("D",), (0.18, 0.03)) is None
    assert flop.guess(context(), key, (0.18, 0.03)) is None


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


# --- constraint search against a finer bisection ---------------------------------

class Bisection(bisect.Search):
    """A plain bisection in the secant's place, steered by the verdict alone"""

    def judge(self, passed, margin):
        super().judge(passed)

    def aim(self, guess):
        if guess is not None:
            raise AssertionError("a bisection starts from its ends")


def test_setup_time_against_a_sixteen_step_bisection(tmp_path):
    netlist = (EXTRACTED / "adtally_dfrtn_1.spice").read_text()
    ctx = Context("adtally_dfrtn_1", netlist, TT, 30.6, 1.263)
    key = ("D", "CLK", "setup_rising", "rise_constraint", 0.0186, 0.0186)
    pool = Pool(tmp_path, 2)
    tally = Tally()
    try:
        nodes = decks.inner_nodes(netlist, ctx.cell)
        (stored,) = pool.run([deck("states", ctx.cell, netlist, TT,
                                   flop.leakage_points(ctx, nodes), flop.OUTPUTS)], tally)
        state = flop.State(ctx, nodes, stored)
        slews = ctx.clock_slews()
        new, _ = flop.bounds(ctx, pool.run, tally, slews, state, only={key})[key]
        runs = tally.runs
        fine, _ = flop.bounds(ctx, pool.run, tally, slews, state, only={key},
                              searcher=lambda good, bad, tolerance, name: Bisection(
                                  good, bad, 16, name=name))[key]
    finally:
        pool.close()

    # the range of the setup search at tt, widened by half the CLK ramp
    widen = 0.0186 / 0.6 / 2
    resolution = (0.6 + 0.3 + 2 * widen) / 2 ** 8
    print(f"setup at tt: secant {new.passing * 1e3:.2f} ps in {new.runs} runs, 16-step "
          f"bisection {fine.passing * 1e3:.2f} ps in {fine.runs} runs, resolution "
          f"{resolution * 1e3:.2f} ps; {runs} and {tally.runs - runs} transients")
    assert not new.beyond and not fine.beyond
    assert abs(new.passing - new.failing) <= resolution * (1 + 1e-9)
    assert abs(new.passing - fine.passing) <= resolution


# --- committed bounds to start from ------------------------------------------------

def test_committed_bounds_of_both_table_shapes():
    found = flop.committed_bounds(liberty.parse((CASES / "liberty_constraints.lib").read_text()),
                                  "flop")
    print(found)
    assert found == {
        ("D", "CLK", "setup_rising", "rise_constraint", 0.0186, 0.0186): 0.16091,
        ("D", "CLK", "setup_rising", "rise_constraint", 0.0186, 0.3294): 0.273648,
        ("D", "CLK", "setup_rising", "rise_constraint", 1.263, 0.0186): 0.232168,
        ("D", "CLK", "setup_rising", "rise_constraint", 1.263, 0.3294): 0.337812,
        ("CLK", "CLK", "min_pulse_width", "rise_constraint", 0.0186, 0.0186): 0.0989453,
        ("CLK", "CLK", "min_pulse_width", "rise_constraint", 1.263, 1.263): 0.60168,
    }


def test_a_committed_bound_comes_before_another_corners():
    key = ("D", "CLK", "setup_rising", "rise_constraint", 0.0186, 0.0186)
    ss = Context("x", "", ngspice.corners()["ss"], 1.0, 0.4, start={key: 0.3},
                 guesses={key: (0.05, (0.1, 0.02))})
    assert flop.guess(ss, key, (0.18, 0.03)) == 0.3


def test_a_garbled_committed_library_stops_the_run(tmp_path):
    from adtally.characterize.__main__ import committed_start, start_library
    library = start_library(str(CASES / "liberty_constraints_garbled.lib"), "x")
    with pytest.raises(CharacteriseError, match="not a number"):
        committed_start(library, "flop")
    (tmp_path / "cut.lib").write_text(
        (CASES / "liberty_constraints.lib").read_text().rsplit("}", 2)[0])
    with pytest.raises(CharacteriseError, match="cannot read"):
        start_library(str(tmp_path / "cut.lib"), "x")


def test_a_missing_committed_library_starts_from_the_ends(tmp_path, capsys):
    from adtally.characterize.__main__ import committed_start, start_library
    assert start_library(str(tmp_path / "{library}.lib"), "x") is None
    assert start_library("none", "x") is None
    library = liberty.parse((CASES / "liberty_constraints.lib").read_text())
    assert committed_start(library, "other") is None
    assert "starts from its ends" in capsys.readouterr().out
