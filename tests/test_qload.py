"""Load-on-Q bench tests"""

import re

import pytest

from adtally import benchio, ngspice, qload
from adtally.characterize.decks import MAX_STEP
from conftest import CASES, ROOT, assert_command_failed, crossings, run_bench, source

CONFIG = CASES / "qload_signoff.toml"
VDD = 1.2


# Levels and ratios

@pytest.mark.parametrize("rail, level, inside", [
    (1, 0.9 * VDD + 1e-6, True),
    (1, 0.9 * VDD - 1e-6, False),
    (0, 0.1 * VDD - 1e-6, True),
    (0, 0.1 * VDD + 1e-6, False),
])
def test_level_near_the_rail(rail, level, inside):
    print(f"{level:.6f} V against rail {rail}: expected {'inside' if inside else 'outside'}")
    assert qload.at_rail(level, rail, VDD) is inside


@pytest.mark.parametrize("edges", [
    {"rise": (0.21, 0.2), "fall": (0.23, 0.2)},
    {"rise": (0.23, 0.2), "fall": (0.21, 0.2)},
])
def test_ratio_takes_the_worse_edge(edges):
    ratio = qload.worst_ratio(edges)
    print(f"{edges}: {ratio:.6g}")
    assert ratio == pytest.approx(3)


@pytest.mark.parametrize("simulated, table, expected", [
    (0.21, 0.2, 1),                 # 5 % of 200 ps is past 2 ps
    (0.19, 0.2, 1),
    (0.022, 0.02, 1),               # 2 ps is past 5 % of 20 ps
    (0.018, 0.02, 1),
])
def test_ratio_at_the_tolerance(simulated, table, expected):
    ratio = qload.arc_ratio(simulated, table)
    print(f"{simulated * 1e3:g} ps against {table * 1e3:g} ps: {ratio:.9g}")
    assert ratio == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("simulated, table", [(0.2101, 0.2), (0.0221, 0.02), (0.0179, 0.02)])
def test_ratio_just_past_the_tolerance(simulated, table):
    ratio = qload.arc_ratio(simulated, table)
    print(f"{simulated * 1e3:g} ps against {table * 1e3:g} ps: {ratio:.6g}")
    assert ratio > 1


# Judging a run

WIDTHS = {"CLK": (0.0186, 0.0989453), "RESET_B": (0.0186, 0.2575)}
DELAYS = {"rise": 0.172458, "fall": 0.140566}


def run_figures(write_q=(1, 1, 1), reset_q=(0, 0, 0), side=(1, 0), delays=(0.172458, 0.140566)):
    """Figures of a deck whose Q ends at the given rails, Q_N opposite"""
    figures = {}
    for point, before, ends in (("write", 0, write_q), ("reset", 1, reset_q)):
        names = [f"{point}_side", *(f"{point}{n}" for n in range(len(ends)))]
        ends = [side[0] if point == "write" else side[1], *ends]
        for name, q in zip(names, ends):
            figures[f"{name}_q_before"] = before * VDD
            figures[f"{name}_q_end"] = q * VDD
            figures[f"{name}_q_n_end"] = (1 - q) * VDD
    figures["arc_rise_delay"], figures["arc_fall_delay"] = (delay * 1e-9 for delay in delays)
    return figures


def test_judge_counts_the_wrong_loads():
    figures = run_figures(write_q=(1, 0, 0), reset_q=(0, 1, 0), delays=(0.2, 0.140566))
    result = qload.judge("adtally_dfrtn_1", figures, VDD, WIDTHS, DELAYS)
    print(result)
    assert result["dfrtn_clk_width_wrong"] == 2
    assert result["dfrtn_reset_width_wrong"] == 1
    assert result["dfrtn_q_n_ratio"] == pytest.approx((0.2 - 0.172458) / (0.05 * 0.172458))


def test_judge_takes_a_stray_q_n_as_wrong():
    figures = run_figures()
    figures["write2_q_n_end"] = 0.1 * VDD + 1e-6
    result = qload.judge("adtally_tbit_1", figures, VDD, WIDTHS, DELAYS)
    print(result)
    assert result["tbit_clk_width_wrong"] == 1 and result["tbit_reset_width_wrong"] == 0


@pytest.mark.parametrize("side, message", [
    ((0, 0), "the pulse fails even at the Liberty's own load"),
    ((1, 1), "the pulse fails even at the Liberty's own load"),
])
def test_judge_refuses_a_miss_at_the_side_load(side, message):
    with pytest.raises(qload.QloadError, match=re.escape(message)) as raised:
        qload.judge("adtally_dfrtn_1", run_figures(side=side), VDD, WIDTHS, DELAYS)
    print(raised.value)


def test_judge_refuses_a_run_from_the_wrong_state():
    figures = run_figures()
    figures["reset1_q_before"] = 0.5 * VDD
    with pytest.raises(qload.QloadError, match="Q at 0.600 V before the pulse, not 1") as raised:
        qload.judge("adtally_dfrtn_1", figures, VDD, WIDTHS, DELAYS)
    print(raised.value)


# Liberty and deck

def test_committed_liberty_figures():
    paths = benchio.library_paths("tt", benchio.CONFIG)
    print(f"tt Liberty: {paths}")
    assert paths == [ROOT / "lib" / "adtally_tt_1p20V_25C.lib"]
    path, top = benchio.cell_library(paths, "adtally_dfrtn_1")
    widths, delays = qload.figures_of(path, top, "adtally_dfrtn_1")
    print(widths, delays)
    assert widths["CLK"] == pytest.approx((0.0186, 0.0950781))
    assert widths["RESET_B"] == pytest.approx((0.0186, 0.253633))
    assert delays == pytest.approx({"rise": 0.19672, "fall": 0.158217})


def test_pulses_are_the_liberty_widths_at_half_the_supply():
    netlist = (CASES / "qload_stub_outputs_low.sp").read_text()
    corner = ngspice.Corner("tt", "tt", VDD, 25, "typ")
    built = qload.cell_deck("adtally_dfrtn_1", netlist, corner, WIDTHS)
    clock = crossings(source(built.text, "write0", "clk"), VDD / 2)
    reset = crossings(source(built.text, "reset0", "reset_b"), VDD / 2)
    print(f"CLK of write0 at half the supply: {clock} s; RESET_B of reset0: {reset} s")
    assert clock[1] - clock[0] == pytest.approx(WIDTHS["CLK"][1] * 1e-9, rel=1e-6)
    assert reset[2] - reset[1] == pytest.approx(WIDTHS["RESET_B"][1] * 1e-9, rel=1e-6)
    steps = re.findall(r"(?m)^tran \S+ \S+ 0 (\S+)n$", built.text)
    assert len(steps) == 9 and all(float(step) <= MAX_STEP for step in steps)


# The command

def run_command(monkeypatch, capsys, tmp_path, **case):
    return run_bench(qload.main, CONFIG, monkeypatch, capsys, tmp_path, **case)


@pytest.mark.parametrize("case, message", [
    ({"corner": "missing"}, "no Liberty file tests/cases/qload_missing.lib"),
    ({"corner": "no_mpw"}, "adtally_dfrtn_1/CLK has 0 min_pulse_width rise_constraint tables"),
    ({"corner": "garbled"}, "'0.09894.53' is not a number"),
    ({"corner": "ff"}, "has 0 [[corner]] entries named 'ff'"),
    ({"unset": ["SIGNOFF_NETLIST"]}, "SIGNOFF_NETLIST not set"),
    ({"unset": ["SIGNOFF_CORNER", "SIGNOFF_DIR"]}, "SIGNOFF_CORNER, SIGNOFF_DIR not set"),
    ({"SIGNOFF_VDD": "1.2V"}, "SIGNOFF_VDD is '1.2V', not a number"),
    ({"stub": "no_such_stub.sp"}, "cannot read"),
    ({}, "meas tran arc_fall_delay"),
])
def test_command_fails(monkeypatch, capsys, tmp_path, case, message):
    status, printed = run_command(monkeypatch, capsys, tmp_path, **case)
    assert_command_failed("qload", status, printed, message)
