"""Standalone inverter delay check tests"""

import os
import subprocess
import sys

from adtally import compare, ngspice
from conftest import ROOT

DECK = ROOT / "benches" / "inv_delay.sp"


def run_check(folder, netlists=None, deck=None):
    (folder / "inv_delay.sp").write_text(deck if deck is not None else DECK.read_text())
    (folder / "extracted").mkdir()
    for cell, text in (netlists or {}).items():
        (folder / "extracted" / f"{cell}.spice").write_text(text)
    result = subprocess.run([sys.executable, "-m", "adtally.compare",
                             "--deck", str(folder / "inv_delay.sp"),
                             "--netlists", str(folder / "extracted"),
                             "--out", str(folder / "run")],
                            env=dict(os.environ, PYTHONPATH=str(ROOT / "src")),
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def extracted():
    return {cell: (ROOT / "build" / "extracted" / f"{cell}.spice").read_text()
            for cell in compare.CELLS}


def test_extracted_inverters_give_eight_figures(tmp_path):
    print("running on the extracted netlists")
    result = run_check(tmp_path, extracted())
    assert result.returncode == 0
    lines = result.stdout.split("inv_compare: figures in ps\n")[1].splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(compare.FIGURES)
    assert all(0 < float(line.split(" = ")[1]) < 100 for line in lines)
    assert compare.FINE_STEP in (tmp_path / "run" / ngspice.DECK).read_text()


def test_missing_netlist_fails(tmp_path):
    print("running without extracted netlists")
    result = run_check(tmp_path)
    assert result.returncode == 1
    assert f"{tmp_path / 'extracted' / 'adtally_inv_1.spice'} missing" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    print("running on garbled netlists")
    garbled = ".subckt adtally_inv_1 A Y VDD VSS\nX0 Y A VDD\n.ends\n"
    kit = ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"
    result = run_check(tmp_path, {"adtally_inv_1": garbled, "sg13g2_inv_1": kit})
    assert result.returncode == 1
    assert f"{tmp_path / 'run' / ngspice.DECK}: ngspice" in result.stderr
    assert "figures in ps" not in result.stdout


def test_changed_time_step_fails(tmp_path):
    print("running on a deck whose tran line moved")
    deck = DECK.read_text().replace("tran 0.1p 2n 0 1p", "tran 1p 2n")
    netlists = {cell: f".subckt {cell} A Y VDD VSS\n.ends\n" for cell in compare.CELLS}
    result = run_check(tmp_path, netlists, deck)
    assert result.returncode == 1
    assert f"the tran line of {tmp_path / 'inv_delay.sp'} changed" in result.stderr


def test_missing_figure_fails(tmp_path):
    print("running a deck that prints one figure too few")
    deck = DECK.read_text().replace(
        "print kit_rise_ps kit_fall_ps kit_rise_slew_ps kit_fall_slew_ps",
        "print kit_rise_ps kit_fall_ps kit_rise_slew_ps")
    result = run_check(tmp_path, extracted(), deck)
    assert result.returncode == 1
    assert (f"{tmp_path / 'run' / ngspice.DECK}: missing figures: kit_fall_slew_ps"
            in result.stderr)
    assert "figures in ps" not in result.stdout
