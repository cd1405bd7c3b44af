"""Flip-flop and toggle bit recipes against their schematics"""

import pytest

from conftest import ROOT, copy_project, run_adtally

# The toggle bit draws the flip-flop's devices, with MP1 and MN1 gated by Q_N
EDITS = {
    "narrow device": ("MN4 N2 YY VSS VSS sg13_lv_nmos w=0.42u", "MN4 N2 YY VSS VSS sg13_lv_nmos w=0.30u",
                      "MN4 is narrower than its 420 nm strip"),
    "long gate": ("MP1 X {d} VDD VDD sg13_lv_pmos w=0.55u l=0.13u",
                  "MP1 X {d} VDD VDD sg13_lv_pmos w=0.55u l=0.15u",
                  "MP1 has l=1.5e-07, the recipe draws 130 nm"),
    "extra device": (".ENDS", "MN15 Q_N QI VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1\n.ENDS",
                     "the schematic has"),
}
DATA = {"adtally_dfrtn_1": "D", "adtally_tbit_1": "Q_N"}


@pytest.mark.parametrize("cell", DATA)
@pytest.mark.parametrize("case", EDITS)
def test_recipe_refuses_a_schematic_it_does_not_draw(tmp_path, cell, case):
    old, new, message = (text.format(d=DATA[cell]) for text in EDITS[case])
    print(f"building {cell} from a schematic with a {case}")
    copy_project(tmp_path, ROOT / "cells" / "paths.toml")
    schematic = tmp_path / "cells" / f"{cell}.cdl"
    text = schematic.read_text()
    assert text.count(old) == 1
    schematic.write_text(text.replace(old, new))
    result = run_adtally(tmp_path, "build", cell)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert message in result.stdout + result.stderr
    assert not (tmp_path / "build" / "gds" / f"{cell}.gds").exists()
