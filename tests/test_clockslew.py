"""Clock-slew sweep tests"""

import json
import math
import re
import subprocess

import pytest

from adtally import ngspice
from adtally.characterize import clockslew
from adtally.characterize.bisect import Edge
from conftest import CASES, ROOT

RESULTS = ROOT / "build" / "clock_slew"
TT = ngspice.corners()["tt"]
TOGGLE = clockslew.LOOPS["adtally_tbit_1"]


def counts(edge="rise", **changes):
    figures = {f"{edge}_wrong_levels": 0.0, f"{edge}_wrong_edges": 0.0, f"{edge}_wrong": 0.0,
               f"{edge}_checks": float(clockslew.CHECKS), f"{edge}_toggles": 4.0}
    for name, value in changes.items():
        if value is None:
            figures.pop(f"{edge}_{name}")
        else:
            figures[f"{edge}_{name}"] = value
    return figures


def sweep_result(cell="adtally_dfrtn_1"):
    result = RESULTS / f"{cell}.json"
    if not result.is_file():
        pytest.fail(f"{result} missing, run python -m adtally.characterize.clockslew first")
    return json.loads(result.read_text())


# Shortest limit

LIMITS = [("tt", "rise", Edge(3e-9, 3.1e-9, False, 10)),
          ("ff-40C", "fall", Edge(0.4e-9, 0.41e-9, False, 10)),
          ("ss+125C", "rise", Edge(20e-9, 20e-9, True, 2))]


@pytest.mark.parametrize("limits", [LIMITS, LIMITS[::-1]])
def test_shortest_limit_in_either_order(limits):
    print(f"choosing from {[(name, edge, found.passing) for name, edge, found in limits]}")
    assert clockslew.shortest(limits) == LIMITS[1]


def test_rounding_down_to_10_ps():
    assert clockslew.rounded_down(0.4179e-9) == pytest.approx(0.41e-9)
    assert clockslew.rounded_down(20e-9) == pytest.approx(20e-9)


# Figures of a run

def test_clean_counts_pass():
    assert clockslew.verdict(counts(), "rise", "stand-in")
    assert not clockslew.verdict(counts(wrong_edges=1.0, wrong=1.0), "rise", "stand-in")


@pytest.mark.parametrize("changes, message", [
    ({"wrong": None}, "no figure rise_wrong"),
    ({"checks": None}, "no figure rise_checks"),
    ({"wrong": 0.5}, "not a count"),
    ({"wrong_levels": math.nan}, "not a count"),
    ({"wrong_edges": -1.0}, "not a count"),
    ({"checks": clockslew.CHECKS - 1.0}, "checks made"),
    ({"wrong": 1.0}, "is not 0 \\+ 0"),
])
def test_garbled_or_missing_counts_fail(changes, message):
    with pytest.raises(clockslew.SlewError, match=message) as raised:
        clockslew.verdict(counts(**changes), "rise", "stand-in")
    print(raised.value)


def drop_print(text):
    assert "\n  print {$edge}_wrong_levels" in text
    return re.sub(r"\n  print \{\$edge\}_wrong_levels[^\n]*", "", text)


def garble_print(text):
    return text.replace("\n  print {$edge}_wrong_levels",
                        "\n  echo {$edge}_wrong = 0.0.0\n  print {$edge}_wrong_levels")


@pytest.mark.parametrize("change, message", [
    (drop_print, "missing figures: rise_wrong_levels"),
    (garble_print, "cannot read the printed line"),
])
def test_broken_print_in_a_run_fails(tmp_path, monkeypatch, change, message):
    original = clockslew.deck
    monkeypatch.setattr(clockslew, "deck",
                        lambda *arguments, **options: change(original(*arguments, **options)))
    print(f"running the ideal stand-in with {change.__name__}")
    with pytest.raises(ngspice.SpiceError, match=message) as raised:
        clockslew.judge(tmp_path, TT, "rise", 0.2e-9, CASES / "dfrtn_stub_ideal.sp")
    print(raised.value)


# Judging on stand-ins

@pytest.mark.parametrize("cell, stub, passes", [
    ("adtally_dfrtn_1", "dfrtn_stub_ideal.sp", True),
    ("adtally_dfrtn_1", "dfrtn_stub_latch.sp", False),
    ("adtally_dfrtn_1", "dfrtn_stub_falling.sp", False),
    ("adtally_tbit_1", "tbit_stub_ideal.sp", True),
    ("adtally_tbit_1", "tbit_stub_latch.sp", False),
    ("adtally_tbit_1", "tbit_stub_falling.sp", False),
    ("adtally_tbit_1", "tbit_stub_holds_q.sp", False),
])
@pytest.mark.parametrize("edge", clockslew.EDGES)
def test_stand_ins(tmp_path, cell, stub, passes, edge):
    print(f"{cell} as {stub}, slow {edge} at 2 ns")
    loop = clockslew.LOOPS[cell]
    assert clockslew.judge(tmp_path, TT, edge, 2e-9, CASES / stub, loop) == passes


def test_toggle_bit_is_wired_without_a_d_pin():
    text = clockslew.deck(clockslew.EDGES, 1e-9, loop=TOGGLE)
    instances = re.findall(r"(?m)^X\w+ .*$", text)
    print("\n".join(instances))
    assert instances == ["Xrise clk_rise rb q_rise q_n_rise vdd 0 adtally_tbit_1",
                         "Xfall clk_fall rb q_fall q_n_fall vdd 0 adtally_tbit_1"]


def test_a_cell_without_a_loop_is_refused():
    with pytest.raises(clockslew.SlewError, match="no toggle loop"):
        clockslew.loop_of("adtally_inv_1")


# Sign-off bench

def bench_slew(text):
    found = re.search(r"^\.param clk_slew=(\d+(?:\.\d+)?)([np])$", text, re.M)
    assert found, "no .param clk_slew in ns or ps"
    return float(found[1]) * (1e-9 if found[2] == "n" else 1e-12)


@pytest.mark.parametrize("cell", sorted(clockslew.LOOPS))
def test_bench_is_the_sweep_deck(cell):
    loop = clockslew.LOOPS[cell]
    text = loop.bench.read_text()
    slew = bench_slew(text)
    print(f"{cell} bench clk_slew {slew * 1e9:g} ns")
    assert text == clockslew.bench_text(slew, loop), (
        "the bench differs from the sweep's deck; rewrite it with "
        f"python -m adtally.characterize.clockslew --cell {cell} --bench {loop.bench.name}")


@pytest.mark.parametrize("cell", sorted(clockslew.LOOPS))
def test_bench_at_the_measured_limit(cell):
    best = sweep_result(cell)["shortest"]
    slew = bench_slew(clockslew.LOOPS[cell].bench.read_text())
    print(f"{cell} sweep max_transition {best['max_transition_ns']:g} ns, "
          f"bench {slew * 1e9:g} ns")
    assert slew * 1e9 == pytest.approx(best["max_transition_ns"], abs=1e-6)


def test_toggle_bit_record():
    data = sweep_result("adtally_tbit_1")
    print(json.dumps(data["shortest"]), data["load"])
    assert data["cell"] == "adtally_tbit_1"
    assert data["load"] == "Q open, Q_N with 1 fF"
    assert set(data["conditions"]) == {corner.name for corner in clockslew.conditions()}
    for name, entry in data["conditions"].items():
        for edge in clockslew.EDGES:
            assert entry[edge]["limit_ns"] > 0, (name, edge)
    limits = [entry[edge]["limit_ns"] for entry in data["conditions"].values()
              for edge in clockslew.EDGES]
    assert data["shortest"]["limit_ns"] == min(limits)
    assert data["shortest"]["max_transition_ns"] == pytest.approx(
        clockslew.max_transition(min(limits) * 1e-9) * 1e9)


# Hand check

@pytest.mark.parametrize("cell", sorted(clockslew.LOOPS))
def test_hand_check_at_the_limit(tmp_path, cell):
    loop = clockslew.LOOPS[cell]
    best = sweep_result(cell)["shortest"]
    corner = {found.name: found for found in clockslew.conditions()}[best["condition"]]
    edge, limit = best["edge"], best["limit_ns"] * 1e-9
    if best["beyond"]:
        print(f"{cell}: the limit at {corner.name}, CLK {edge}, is beyond the range; "
              f"checking that its far end {limit * 1e9:g} ns passes")
        assert limit == pytest.approx(sweep_result(cell)["range_ns"][1] * 1e-9)
        assert clockslew.judge(tmp_path / "far", corner, edge, limit, loop=loop)
        return
    for factor, passes in ((0.9, True), (1.1, False)):
        print(f"{cell}: {corner.name}, CLK {edge} at {factor} x {limit * 1e9:.4f} ns, "
              f"expecting {'a pass' if passes else 'a fail'}")
        assert clockslew.judge(tmp_path / f"at{factor}", corner, edge, factor * limit,
                               loop=loop) == passes


@pytest.mark.parametrize("limit, expected", [(0.405e-9, 0.40e-9), (1.2649e-9, 1.26e-9),
                                             (1.3e-9, 1.263e-9), (20e-9, 1.263e-9)])
def test_max_transition_is_the_rounded_limit_capped_at_the_tables(limit, expected):
    assert clockslew.max_transition(limit) == pytest.approx(expected, abs=1e-15)


# Sweep on the worker pool

def test_sweep_on_the_ideal_stand_in_ends_beyond_its_range(tmp_path):
    results, seconds = clockslew.sweep(tmp_path, 2, CASES / "dfrtn_stub_ideal.sp", 0.5e-9)
    print(clockslew.table(results), f"\n{seconds:.1f} s CPU")
    assert len(results) == 2 * len(clockslew.conditions())
    assert all(found.beyond and found.passing == pytest.approx(0.5e-9) and found.runs == 2
               for _, _, found in results)


def test_sweep_on_a_latch_fails_rather_than_giving_a_limit(tmp_path):
    with pytest.raises(clockslew.BisectError, match="must pass"):
        clockslew.sweep(tmp_path, 2, CASES / "dfrtn_stub_latch.sp", 0.5e-9)


def test_toggle_bit_sweep_on_its_ideal_stand_in(tmp_path):
    results, seconds = clockslew.sweep(tmp_path, 2, CASES / "tbit_stub_ideal.sp", 0.5e-9, TOGGLE)
    data = clockslew.record(results, seconds, 0.5e-9, TOGGLE)
    print(clockslew.table(results), f"\n{seconds:.1f} s CPU")
    assert data["cell"] == "adtally_tbit_1" and data["runs"] == 2 * len(results)
    assert data["shortest"]["beyond"] and data["shortest"]["max_transition_ns"] == 0.5


def test_sweep_without_a_netlist_fails(tmp_path):
    with pytest.raises(clockslew.SlewError, match="missing"):
        clockslew.sweep(tmp_path, 1, tmp_path / "nothing.sp")


# CI range

class StandInPool:
    """Passes every slew up to `limit` seconds, without ngspice"""

    def __init__(self, limit):
        self.limit = limit
        self.slews = []

    def __call__(self, folder, workers):
        return self

    def run(self, decks, tally):
        figures = []
        for deck in decks:
            slew = bench_slew(deck.text)
            edge = deck.needed[0].split("_")[0]
            self.slews.append(slew)
            tally.add(1, 0.0)
            if slew <= self.limit * (1 + 1e-9):
                figures.append(counts(edge))
            else:
                figures.append(counts(edge, wrong_edges=1.0, wrong=1.0))
        return figures

    def close(self):
        pass


def test_ci_slow_end_is_twice_the_table_top_rounded_to_10_ps():
    print(f"table top {clockslew.TABLE_TOP * 1e9:g} ns, "
          f"CI slow end {clockslew.SLOWEST * 1e9:g} ns")
    assert clockslew.SLOWEST == pytest.approx(2.53e-9, abs=1e-18)
    assert clockslew.SLOWEST == pytest.approx(
        round(2 * clockslew.TABLE_TOP / 10e-12) * 10e-12, abs=1e-18)
    assert clockslew.STUDY_SLOWEST == pytest.approx(20e-9)


@pytest.mark.parametrize("limit, beyond", [(2.52e-9, False), (2.53e-9, True), (2.54e-9, True)])
def test_ci_search_ends_at_2p53_ns(tmp_path, monkeypatch, limit, beyond):
    pool = StandInPool(limit)
    monkeypatch.setattr(clockslew, "Pool", pool)
    print(f"stand-in passing up to {limit * 1e9:g} ns")
    results, _ = clockslew.sweep(tmp_path, 1, CASES / "tbit_stub_ideal.sp", loop=TOGGLE)
    print(clockslew.table(results))
    assert max(pool.slews) == pytest.approx(2.53e-9, abs=1e-18)
    for _, _, found in results:
        assert found.beyond == beyond
        if beyond:
            assert found.passing == pytest.approx(2.53e-9, abs=1e-18) and found.runs == 2
        else:
            assert limit / 1.02 < found.passing <= limit < found.failing <= 2.53e-9
    data = clockslew.record(results, 0.0, loop=TOGGLE)
    assert data["range_ns"] == [0.05, 2.53]
    assert data["shortest"]["beyond"] == beyond
    assert data["shortest"]["max_transition_ns"] == 1.263


def test_ci_search_just_past_the_table_top_keeps_its_rounded_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(clockslew, "Pool", StandInPool(1.27e-9))
    results, _ = clockslew.sweep(tmp_path, 1, CASES / "tbit_stub_ideal.sp", loop=TOGGLE)
    data = clockslew.record(results, 0.0, loop=TOGGLE)
    print(clockslew.table(results), json.dumps(data["shortest"]))
    assert not data["shortest"]["beyond"]
    assert 1.25 < data["shortest"]["limit_ns"] <= 1.27
    assert data["shortest"]["max_transition_ns"] == min(data["shortest"]["rounded_ns"], 1.263)


def test_ci_search_failing_at_its_fast_end_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(clockslew, "Pool", StandInPool(0.04e-9))
    with pytest.raises(clockslew.BisectError, match="must pass") as raised:
        clockslew.sweep(tmp_path, 1, CASES / "tbit_stub_ideal.sp", loop=TOGGLE)
    print(raised.value)


def test_command_searches_to_2p53_ns_by_default(tmp_path, monkeypatch):
    monkeypatch.setattr(clockslew, "Pool", StandInPool(20e-9))
    assert clockslew.main(["--cell", TOGGLE.cell, "--netlist", str(CASES / "tbit_stub_ideal.sp"),
                           "--out", str(tmp_path), "--workers", "1"]) == 0
    data = json.loads((tmp_path / f"{TOGGLE.cell}.json").read_text())
    print(json.dumps(data["shortest"]))
    assert data["range_ns"] == [0.05, 2.53]
    assert data["shortest"]["beyond"] and data["shortest"]["max_transition_ns"] == 1.263
    assert "note" not in data and "netlist_sha256" not in data


def test_command_refuses_a_failing_fast_end(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(clockslew, "Pool", StandInPool(0.04e-9))
    assert clockslew.main(["--cell", TOGGLE.cell, "--netlist", str(CASES / "tbit_stub_ideal.sp"),
                           "--out", str(tmp_path), "--workers", "1"]) == 1
    assert "because a search failed" in capsys.readouterr().err
    assert not (tmp_path / f"{TOGGLE.cell}.json").exists()


def test_sweep_on_the_ideal_stand_in_over_the_ci_range(tmp_path):
    results, seconds = clockslew.sweep(tmp_path, 2, CASES / "tbit_stub_ideal.sp", loop=TOGGLE)
    data = clockslew.record(results, seconds, loop=TOGGLE)
    print(clockslew.table(results), f"\n{seconds:.1f} s CPU")
    assert all(found.beyond and found.passing == pytest.approx(2.53e-9) and found.runs == 2
               for _, _, found in results)
    assert data["range_ns"] == [0.05, 2.53] and data["shortest"]["max_transition_ns"] == 1.263


# Study run

def test_study_records_its_commit_command_and_netlist(tmp_path, monkeypatch):
    netlist = CASES / "clockslew_study_netlist.spice"
    monkeypatch.setattr(clockslew, "Pool", StandInPool(5e-9))
    arguments = ["--cell", TOGGLE.cell, "--netlist", str(netlist), "--study",
                 str(tmp_path / "studies"), "--out", str(tmp_path / "runs"), "--workers", "1"]
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                          capture_output=True, text=True).stdout.strip()
    assert clockslew.main(arguments) == 0
    data = json.loads((tmp_path / "studies" / f"{TOGGLE.cell}.json").read_text())
    print(json.dumps({name: data[name] for name in ("note", "command", "commit", "clean",
                                                    "netlist", "netlist_sha256")}, indent=1))
    assert data["commit"] == head and isinstance(data["clean"], bool)
    assert data["command"] == "python -m adtally.characterize.clockslew " + " ".join(arguments)
    assert data["netlist_sha256"] == clockslew.digest(netlist)
    assert data["netlist"] == "tests/cases/clockslew_study_netlist.spice"
    assert data["range_ns"] == [0.05, 20.0]
    assert not data["shortest"]["beyond"] and data["shortest"]["limit_ns"] <= 5
    assert not (tmp_path / "runs" / f"{TOGGLE.cell}.json").exists()
    assert clockslew.study_current(TOGGLE.cell, netlist, tmp_path / "studies") == data


def test_study_outside_a_git_checkout_fails(tmp_path, monkeypatch, capsys):
    # stop git at tmp_path, in case the temporary folder lies inside some other checkout
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    monkeypatch.setattr(clockslew, "ROOT", tmp_path)
    monkeypatch.setattr(clockslew, "Pool", StandInPool(5e-9))
    with pytest.raises(clockslew.SlewError, match="needs the commit") as raised:
        clockslew.revision()
    print(raised.value)
    assert clockslew.main(["--cell", TOGGLE.cell, "--netlist",
                           str(CASES / "clockslew_study_netlist.spice"), "--study",
                           str(tmp_path / "studies"), "--out", str(tmp_path / "runs")]) == 1
    assert "needs the commit" in capsys.readouterr().err
    assert not (tmp_path / "studies").exists()
