"""Standalone inverter delay check tests"""

import shutil
import subprocess

from conftest import ROOT


def stage(folder, netlists=None, deck=None):
    (folder / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "inv_compare.sh", folder / "benches")
    (folder / "benches" / "inv_delay.sp").write_text(
        deck if deck is not None else (ROOT / "benches" / "inv_delay.sp").read_text())
    if netlists is not None:
        (folder / "build" / "extracted").mkdir(parents=True)
        for cell, text in netlists.items():
            (folder / "build" / "extracted" / f"{cell}.spice").write_text(text)
    return subprocess.run(["sh", str(folder / "benches" / "inv_compare.sh")],
                          capture_output=True, text=True)


def test_missing_netlist_fails(tmp_path):
    print("running without extracted netlists")
    result = stage(tmp_path)
    assert result.returncode == 1
    assert "build/extracted/adtally_inv_1.spice missing" in result.stderr


def test_garbled_netlist_fails(tmp_path):
    print("running on garbled netlists")
    garbled = ".subckt adtally_inv_1 A Y VDD VSS\nX0 Y A VDD\n.ends\n"
    kit = ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"
    result = stage(tmp_path, {"adtally_inv_1": garbled, "sg13g2_inv_1": kit})
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "see build/inv_compare/run.log" in result.stderr
    assert "figures in ps" not in result.stdout


def test_changed_time_step_fails(tmp_path):
    print("running on a deck whose tran line moved")
    deck = (ROOT / "benches" / "inv_delay.sp").read_text().replace("tran 0.1p 2n 0 1p", "tran 1p 2n")
    netlists = {cell: f".subckt {cell} A Y VDD VSS\n.ends\n" for cell in ("adtally_inv_1", "sg13g2_inv_1")}
    result = stage(tmp_path, netlists, deck)
    assert result.returncode == 1
    assert "the tran line of benches/inv_delay.sp changed" in result.stderr


def test_missing_figure_fails(tmp_path):
    print("running a deck that prints one figure too few")
    deck = (ROOT / "benches" / "inv_delay.sp").read_text().replace(
        "print kit_rise_ps kit_fall_ps kit_rise_slew_ps kit_fall_slew_ps",
        "print kit_rise_ps kit_fall_ps kit_rise_slew_ps")
    netlists = {cell: (ROOT / "build" / "extracted" / f"{cell}.spice").read_text()
                for cell in ("adtally_inv_1", "sg13g2_inv_1")}
    result = stage(tmp_path, netlists, deck)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "expected 8 figures" in result.stderr
