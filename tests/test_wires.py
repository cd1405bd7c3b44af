"""Wire load of the routed block"""

import os
from pathlib import Path
import subprocess
import sys

import pytest

from adtally import kit, wires
from conftest import ROOT

CASES = Path(__file__).parent / "cases"
TECH_LEF = kit.tech_lef()
BLOCK = ROOT / "build" / "block"
RULES = "platforms/ihp-sg13g2/IHP_rcx_patterns.rules"


def small(def_text=None, spef_text=None, pattern="carry[[]*[]]"):
    return wires.report(def_text or (CASES / "wires_small.def").read_text(),
                        spef_text or (CASES / "wires_small.spef").read_text(),
                        TECH_LEF.read_text(), pattern)


def test_lengths_and_estimate_match_the_hand_figures():
    # Metal2: 0.20 um x 1.81e-5 + 2 x 4.47e-5 pF/um; Metal3: 0.20 x 1.20e-5 + 2 x 4.48e-5
    print("carry[0]: 7 um of Metal2 and 6 um of Metal3; carry[1]: 2 um of Metal2")
    rows = {net: row for net, *row in small()}
    assert rows["carry[0]"][0] == pytest.approx(13.0)
    assert rows["carry[0]"][1] == pytest.approx(7.0 * 0.09302 + 6.0 * 0.0920)
    assert rows["carry[1]"][1] == pytest.approx(2.0 * 0.09302)
    assert rows["carry[0]"][2] == pytest.approx(1.25)
    assert rows["carry[1]"][2] == pytest.approx(0.5)


def test_net_without_wire_is_listed_at_zero():
    rows = {net: row for net, *row in small()}
    assert rows["carry[2]"] == [0.0, 0.0, 0.0]


def test_spef_in_pf_is_scaled_to_ff():
    text = (CASES / "wires_small.spef").read_text().replace("*C_UNIT 1 FF", "*C_UNIT 1 PF")
    assert wires.spef_caps(text)["carry[0]"] == pytest.approx(1250.0)


@pytest.mark.parametrize("order", [(0.4, 0.9), (0.9, 0.4)])
def test_largest_picks_the_greater_in_either_order(order):
    rows = [("a", 1.0, 0.1, order[0]), ("b", 1.0, 0.1, order[1])]
    assert wires.largest(rows)[3] == 0.9


@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 FF", "", "C_UNIT"),
    ("*D_NET *2 0.5", "*D_NET *2", "cannot read"),
    ("*D_NET *2 0.5", "*D_NET *9 0.5", "missing from the SPEF"),
])
def test_broken_spef_fails(old, new, message):
    text = (CASES / "wires_small.spef").read_text()
    assert old in text
    with pytest.raises(wires.WireError, match=message):
        small(spef_text=text.replace(old, new))


@pytest.mark.parametrize("old, new, message", [
    ("NEW Metal3", "NEW Metal9", "no capacitance for Metal9"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "no UNITS"),
    ("( * 3000 )", "( * )", "cannot read the point"),
])
def test_broken_def_fails(old, new, message):
    text = (CASES / "wires_small.def").read_text()
    assert old in text
    with pytest.raises(wires.WireError, match=message):
        small(def_text=text.replace(old, new))


def test_pattern_that_matches_nothing_fails():
    with pytest.raises(wires.WireError, match="no net"):
        small(pattern="nokit*")


def test_missing_file_fails(tmp_path, capsys):
    assert wires.main(["--def", str(tmp_path / "none.def")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_routed_carry_wire_against_the_lef_estimate():
    # Second method: OpenRCX on the routed block against length times the LEF's figures
    rows = wires.report((BLOCK / "adtally_block.def").read_text(),
                        (BLOCK / "adtally_block.spef").read_text(),
                        TECH_LEF.read_text(), "q_n[[]0[]]")
    net, length, by_lef, by_rcx = rows[0]
    print(f"{net}: {length:.2f} um, {by_lef:.3f} fF by the LEF, {by_rcx:.3f} fF by OpenRCX")
    assert length > 1.0
    assert 0.5 < by_rcx / by_lef < 2.0


def run_wires(tmp_path, flow_home):
    environment = dict(os.environ, BLOCK_OUT=str(tmp_path))
    environment.pop("FLOW_HOME", None)
    if flow_home is not None:
        environment["FLOW_HOME"] = str(flow_home)
    stale = tmp_path / "adtally_block.spef"
    stale.write_text("*SPEF left by an earlier run\n")
    # openroad may print its Tcl errors to either stream
    print("running block/wires.tcl with FLOW_HOME", flow_home or "unset")
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", "block/wires.tcl"],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_wires_without_flow_home_stop_with_the_rules_named(tmp_path):
    result = run_wires(tmp_path, None)
    assert result.returncode != 0
    assert f"wires: FLOW_HOME is not set; it must name the OpenROAD flow folder that holds " \
           f"{RULES}" in result.stdout + result.stderr
    assert not list(tmp_path.glob("*.spef*"))


def test_wires_with_flow_home_lacking_the_rules_stop(tmp_path):
    empty = tmp_path / "flow"
    (empty / "platforms" / "ihp-sg13g2").mkdir(parents=True)
    result = run_wires(tmp_path, empty)
    assert result.returncode != 0
    assert f"wires: {empty / RULES} does not exist; FLOW_HOME must name" in \
        result.stdout + result.stderr
    assert not list(tmp_path.glob("*.spef*"))


def test_kit_finds_the_rules_under_flow_home(tmp_path, monkeypatch):
    rules = tmp_path / RULES
    rules.parent.mkdir(parents=True)
    rules.write_text("Extraction Rules for OpenRCX\n")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert kit.rcx_rules() == rules


@pytest.mark.parametrize("flow_home, message", [
    (None, "FLOW_HOME is not set"),
    ("", "FLOW_HOME is not set"),
    ("nokit", "does not exist; FLOW_HOME must name"),
])
def test_kit_without_the_rules_fails(tmp_path, monkeypatch, flow_home, message):
    if flow_home is None:
        monkeypatch.delenv("FLOW_HOME", raising=False)
    else:
        monkeypatch.setenv("FLOW_HOME", flow_home and str(tmp_path / flow_home))
    with pytest.raises(kit.KitError, match=message):
        kit.rcx_rules()


@pytest.mark.parametrize("arguments, code", [(["rcx-rules"], 1), (["rules"], 2), ([], 2)])
def test_kit_command_without_the_rules_fails(arguments, code):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    environment.pop("FLOW_HOME", None)
    result = subprocess.run([sys.executable, "-m", "adtally.kit", *arguments], env=environment,
                            capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == code
    assert result.stdout == ""
