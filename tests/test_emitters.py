"""Emitter count tests"""

import pytest

from adtally import busstudy, cdl, cli, emitters
from conftest import CASES, ROOT

DRIVER = ROOT / "cells" / "adtally_bnlatch_1.cdl"
KEEPER = ROOT / "cells" / "adtally_buskeep_1.cdl"


def run(capsys, *netlists):
    """The command's exit code, stdout and stderr, with every line echoed after the progress"""
    progress = capsys.readouterr().out
    code = cli.main(["emitters", *map(str, netlists)])
    out, err = capsys.readouterr()
    print(progress + out + err, end="")
    return code, out, err


# Committed schematics

def test_driver_has_two_emitters_and_2000_per_chip(capsys):
    print("adtally_bnlatch_1 has Q1 and Q2, npn13G2 with one emitter each")
    assert emitters.read(DRIVER) == ("adtally_bnlatch_1", 2)
    assert emitters.budget() == 4000
    code, out, _ = run(capsys, DRIVER)
    assert code == 0
    assert out == ("adtally emitters: adtally_bnlatch_1 2 npn13G2 emitters, 2000 per chip "
                   "within the 4000 of rule npn13G2.bR\n")


def test_keeper_has_none_and_no_limit(capsys):
    print("adtally_buskeep_1 has no npn13G2, so the budget sets no limit")
    code, out, _ = run(capsys, KEEPER)
    assert code == 0
    assert out == ("adtally emitters: adtally_buskeep_1 0 npn13G2 emitters, "
                   "so rule npn13G2.bR sets no limit per chip\n")


def test_busstudy_counts_with_this_module():
    driver = cdl.read(DRIVER)
    assert busstudy.emitters is emitters.count
    assert busstudy.emitters(driver) == emitters.read(DRIVER)[1] == 2


# Devices and hierarchy

def test_two_emitters_of_one_device():
    print("Q1 has Nx=2 and counts 2, Q2 beside it counts 1")
    path = CASES / "emitters_nx2.cdl"
    circuit = emitters.parse(path.read_text())["emitters_nx2"]
    first, second = circuit.instances
    assert first.params["nx"] == "2"
    assert emitters.of_instance(first) == 2 and emitters.of_instance(second) == 1
    assert emitters.read(path) == ("emitters_nx2", 3)
    assert emitters.count(cdl.read(path)) == 3


def test_multiplier_of_three_in_upper_case(capsys):
    print("XQ1 NPN13G2 M=3 in .SUBCKT EMITTERS_M3, beside an nmos with M=2")
    code, out, _ = run(capsys, CASES / "emitters_m3.spice")
    assert code == 0
    assert out.startswith("adtally emitters: EMITTERS_M3 3 npn13G2 emitters, 1333 per chip")


def test_subcircuit_instantiated_twice(capsys):
    print("pair holds 1 + 2 emitters, column instantiates it twice and a keeper four times")
    code, out, _ = run(capsys, CASES / "emitters_twice.spice")
    assert code == 0
    assert out.startswith("adtally emitters: column 6 npn13G2 emitters, 666 per chip")


def test_subcircuit_named_like_the_file_is_counted(tmp_path):
    path = tmp_path / "pair.spice"
    path.write_text((CASES / "emitters_twice.spice").read_text())
    assert emitters.read(path) == ("pair", 3)


def test_extracted_q_line_with_continuations(capsys):
    print("Magic-style netlist: Q0 with Nx = 2 and m=2 on continuation lines, C lines around")
    code, out, _ = run(capsys, CASES / "emitters_extracted.spice")
    assert code == 0
    assert out.startswith("adtally emitters: emitters_extracted 4 npn13G2 emitters, 1000 per")


# Budget

def test_exactly_the_budget_and_one_over(capsys):
    print("4000 emitters fit once per chip, 4001 do not fit at all")
    code, out, _ = run(capsys, CASES / "emitters_4000.spice")
    assert code == 0
    assert "4000 npn13G2 emitters, 1 per chip" in out
    code, out, err = run(capsys, CASES / "emitters_4001.spice")
    assert code == 1 and out == ""
    assert "emitters_4001 has 4001 npn13G2 emitters, over the 4000" in err


# Failures

@pytest.mark.parametrize("case, reason", [
    ("emitters_garbled.spice", "XQ1 has m=two, which is not a number"),
    ("emitters_unknown_cell.spice", "instantiates adtally_missing_1, which the file does not"),
    ("emitters_no_subckt.spice", "defines no subcircuit"),
    ("emitters_missing.spice", "does not exist"),
])
def test_bad_netlists_fail(capsys, case, reason):
    print(f"{case} must fail")
    code, out, err = run(capsys, KEEPER, CASES / case)
    assert code == 1
    assert out.startswith("adtally emitters: adtally_buskeep_1 0")
    assert reason in err and err.count("\n") == 1


@pytest.mark.parametrize("text, reason", [
    (".subckt top A\nXQ1 A A A A npn13G2 m=1.5\n.ends\n", "m is 1.5, not a whole number"),
    (".subckt top A\nXQ1 A A A A npn13G2 Nx=0\n.ends\n", "nx is 0, not a whole number"),
    (".subckt top A\nXself A top\n.ends\n", "puts top inside itself"),
    (".subckt top A\nXQ1 A A A A npn13G2\n", "top has no .ends"),
    (".subckt top A\nQ1 A A A npn13G2 2\n.ends\n", "the number 2 where its model belongs"),
    ("+ XQ1 A A A A npn13G2\n", "line 1 continues nothing"),
])
def test_garbled_text_fails(text, reason):
    print(f"must fail: {reason}")
    with pytest.raises(emitters.EmitterError, match=reason):
        circuits = emitters.parse(text)
        emitters.total(circuits, emitters.top(circuits, "top.spice"))
