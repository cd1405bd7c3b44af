"""Recovery and removal bench tests"""

import re

import pytest

from adtally import ngspice, release
from adtally.benchio import BenchError
from adtally.characterize import liberty
from adtally.characterize.cells import SIDE_LOAD, SLOWER
from adtally.characterize.decks import MAX_STEP
from conftest import CASES, assert_command_failed, crossings, run_bench, source

VDD = 1.2
RECOVERY = [[0.175, 0.277], [0.267, 0.361]]
REMOVAL = [[-0.028, -0.105], [0.150, 0.044]]
WIDTHS = [0.2536, 0.6713]


# Liberty cases, written into each test's folder

def case_cell(name, removal=True, width_index=(0.0186, 0.3294)):
    def grid(values):
        return {"rise_constraint": liberty.Table("constraint_template", [0.0186, 1.263], values,
                                                 [0.0186, 0.3294])}
    timings = [liberty.Timing("CLK", "recovery_rising", grid(RECOVERY))]
    if removal:
        timings.append(liberty.Timing("CLK", "removal_rising", grid(REMOVAL)))
    timings.append(liberty.Timing("RESET_B", "min_pulse_width", {
        "fall_constraint": liberty.Table("mpw_template", list(width_index), WIDTHS)}))
    return liberty.Cell(name, 30.0, [
        liberty.Pin("CLK", "input", clock=True), liberty.Pin("RESET_B", "input", timings=timings),
        liberty.Pin("Q", "output", function="IQ"), liberty.Pin("Q_N", "output", function="IQN")])


def case_library(folder, name="tt", **changes):
    cells = [case_cell("adtally_dfrtn_1"), case_cell("adtally_tbit_1", **changes)]
    path = folder / f"release_{name}.lib"
    path.write_text(liberty.write(liberty.Library("release_case", "tt", 1.2, 25, cells)))
    return path


def case_config(folder, libraries):
    path = folder / "release_signoff.toml"
    path.write_text("".join(f'[[corner]]\nname = "{name}"\nlib = ["{lib}"]\n\n'
                            for name, lib in libraries.items()))
    return path


def grid_of(folder, **changes):
    path = case_library(folder, **changes)
    return release.figures_of(path, liberty.parse(path.read_text()), "adtally_tbit_1")


def test_figures_of_the_table_points(tmp_path):
    grid = grid_of(tmp_path)
    print(grid)
    assert sorted(grid) == [(0.0186, 0.0186), (0.0186, 0.3294), (1.263, 0.0186), (1.263, 0.3294)]
    assert grid[(1.263, 0.3294)] == {"width": 0.6713, "recovery_rising": 0.361,
                                     "removal_rising": 0.044}
    assert grid[(0.0186, 0.0186)]["removal_rising"] == -0.028


@pytest.mark.parametrize("changes, message", [
    ({"removal": False}, "adtally_tbit_1/RESET_B has 0 removal_rising rise_constraint tables"),
    ({"width_index": (0.0186, 0.3)}, "min_pulse_width has no index point at 0.3294"),
])
def test_figures_refuse_a_missing_table_or_point(tmp_path, changes, message):
    with pytest.raises(BenchError, match=re.escape(message)) as raised:
        grid_of(tmp_path, **changes)
    print(raised.value)


# Judging a run

def run_figures(grid, removal_q=0, recovery_q=1, before=None, low=0.0):
    """Figures of a deck whose every trial ends with Q at the given rail, Q_N opposite"""
    figures = {}
    for kind, q in (("removal_rising", removal_q), ("recovery_rising", recovery_q)):
        for k in range(len(grid)):
            for r, times in enumerate(release.RESETS):
                name = release.point_name(kind, k, r)
                stored = 0 if times is None else 1
                figures[f"{name}_q_before"] = (stored if before is None else before) * VDD
                figures[f"{name}_q_low"] = low
                figures[f"{name}_q_end"] = q * VDD
                figures[f"{name}_q_n_end"] = (1 - q) * VDD
    return figures


def test_judge_counts_no_wrong_edge(tmp_path):
    grid = grid_of(tmp_path)
    result = release.judge("adtally_tbit_1", run_figures(grid), VDD, grid)
    print(result)
    assert result == {"tbit_removal_wrong": 0, "tbit_recovery_wrong": 0}


@pytest.mark.parametrize("removal_q, recovery_q, wrong", [
    (1, 1, {"dfrtn_removal_wrong": 28, "dfrtn_recovery_wrong": 0}),
    (0, 0, {"dfrtn_removal_wrong": 0, "dfrtn_recovery_wrong": 28}),
], ids=["edges taken at the removal", "edges ignored at the recovery"])
def test_judge_counts_each_kind_apart(tmp_path, removal_q, recovery_q, wrong):
    grid = grid_of(tmp_path)
    result = release.judge("adtally_dfrtn_1", run_figures(grid, removal_q, recovery_q), VDD, grid)
    print(result)
    assert result == wrong


@pytest.mark.parametrize("level, counted", [(0.1 * VDD - 1e-6, 0), (0.1 * VDD + 1e-6, 1)])
def test_judge_takes_q_off_its_rail_as_wrong(tmp_path, level, counted):
    grid = grid_of(tmp_path)
    figures = run_figures(grid)
    figures[f"{release.point_name('removal_rising', 2, 3)}_q_end"] = level
    result = release.judge("adtally_tbit_1", figures, VDD, grid)
    print(f"Q at {level:.6f} V: {result}")
    assert result["tbit_removal_wrong"] == counted


@pytest.mark.parametrize("changes, message", [
    ({"before": 0.5}, "Q at 0.600 V before the reset, not 1"),
    ({"low": 0.1 * VDD + 1e-6}, "so the reset did not clear it"),
])
def test_judge_refuses_a_run_from_the_wrong_state(tmp_path, changes, message):
    grid = grid_of(tmp_path)
    with pytest.raises(BenchError, match=re.escape(message)) as raised:
        release.judge("adtally_dfrtn_1", run_figures(grid, **changes), VDD, grid)
    print(raised.value)


def test_judge_without_a_figure_fails(tmp_path):
    grid = grid_of(tmp_path)
    figures = run_figures(grid)
    del figures["rec3_r6_q_n_end"]
    with pytest.raises(BenchError, match="no figure rec3_r6_q_n_end"):
        release.judge("adtally_tbit_1", figures, VDD, grid)


# Deck


@pytest.mark.parametrize("kind, sign", [("removal_rising", 1), ("recovery_rising", -1)])
def test_release_lies_at_the_bound_after_the_reset_width(tmp_path, kind, sign):
    grid = grid_of(tmp_path)
    corner = ngspice.Corner("tt", "tt", VDD, 25, "typ")
    built = release.cell_deck("adtally_dfrtn_1", (CASES / "qload_stub_outputs_low.sp").read_text(),
                              corner, grid)
    k = sorted(grid).index((0.0186, 0.0186))
    for r, times in enumerate(release.RESETS):
        name = release.point_name(kind, k, r)
        reset = crossings(source(built.text, name, "reset_b"), VDD / 2)
        clock = crossings(source(built.text, name, "clk"), VDD / 2)
        bound = grid[(0.0186, 0.0186)][kind]
        print(f"{name}: RESET_B at half the supply {reset} s, CLK {clock} s")
        if times is None:
            assert len(reset) == 1 and len(clock) == 1
        else:
            # released from the first reset, then the pulse; CLK stores 1 before the trial edge
            assert len(reset) == 3 and len(clock) == 3
            assert reset[2] - reset[1] == pytest.approx(WIDTHS[0] * times * 1e-9, rel=1e-6)
            assert clock[1] < reset[1]
        assert sign * (reset[-1] - clock[-1]) == pytest.approx(bound * 1e-9, abs=1e-15)
    steps = re.findall(r"(?m)^tran \S+ \S+ 0 (\S+)n$", built.text)
    assert len(steps) == 2 * 4 * len(release.RESETS)
    assert all(float(step) <= MAX_STEP for step in steps)
    assert f"alter cload_q = {SIDE_LOAD * 1e-12:.6g}" in built.text


def test_a_corner_without_a_settling_scale_is_refused(tmp_path):
    grid = grid_of(tmp_path)
    corner = ngspice.Corner("fs", "fs", VDD, 25, "typ")
    assert "fs" not in SLOWER
    with pytest.raises(BenchError, match="no settling scale for process 'fs'"):
        release.cell_deck("adtally_tbit_1", "", corner, grid)


# The command

def run_command(monkeypatch, capsys, tmp_path, **case):
    config = case_config(tmp_path, {
        "tt": case_library(tmp_path), "missing": tmp_path / "no_such.lib",
        "no_removal": case_library(tmp_path, "no_removal", removal=False)})
    garbled = case_library(tmp_path, "garbled")
    garbled.write_text(garbled.read_text().replace("0.2536", "0.25.36", 1))
    config.write_text(config.read_text() + f'[[corner]]\nname = "garbled"\nlib = ["{garbled}"]\n')
    return run_bench(release.main, config, monkeypatch, capsys, tmp_path / "run", **case)


@pytest.mark.parametrize("case, message", [
    ({"corner": "missing"}, "no Liberty file"),
    ({"corner": "no_removal"}, "adtally_tbit_1/RESET_B has 0 removal_rising rise_constraint"),
    ({"corner": "garbled"}, "'0.25.36' is not a number"),
    ({"corner": "ff"}, "has 0 [[corner]] entries named 'ff'"),
    ({"unset": ["SIGNOFF_NETLIST"]}, "SIGNOFF_NETLIST not set"),
    ({"SIGNOFF_TEMP": "hot"}, "SIGNOFF_TEMP is 'hot', not a number"),
    ({"stub": "no_such_stub.sp"}, "cannot read"),
    ({}, "Q at 0.000 V before the reset, not 1"),
])
def test_command_fails(monkeypatch, capsys, tmp_path, case, message):
    status, printed = run_command(monkeypatch, capsys, tmp_path, **case)
    assert_command_failed("release", status, printed, message)
