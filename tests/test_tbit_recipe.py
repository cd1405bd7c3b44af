"""Toggle bit recipe against its schematic"""

import pytest

from conftest import ROOT, copy_project, run_adtally

EDITS = {
    "narrow device": ("MN4 N2 YY VSS VSS sg13_lv_nmos w=0.42u", "MN4 N2 YY VSS VSS sg13_lv_nmos w=0.30u",
                      "MN4 is narrower than its 420 nm strip"),
    "long gate": ("MP1 X Q_N VDD VDD sg13_lv_pmos w=0.55u l=0.13u",
                  "MP1 X Q_N VDD VDD sg13_lv_pmos w=0.55u l=0.15u",
                  "MP1 has l=1.5e-07, the recipe draws 130 nm"),
    "extra device": (".ENDS", "MN14 Q_N Q VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1\n.ENDS",
                     "the schematic has"),
}


@pytest.mark.parametrize("case", EDITS)
def test_recipe_refuses_a_schematic_it_does_not_draw(tmp_path, case):
    old, new, message = EDITS[case]
    print(f"building the toggle bit from a schematic with a {case}")
    copy_project(tmp_path, ROOT / "cells" / "paths.toml")
    schematic = tmp_path / "cells" / "adtally_tbit_1.cdl"
    text = schematic.read_text()
    assert text.count(old) == 1
    schematic.write_text(text.replace(old, new))
    result = run_adtally(tmp_path, "build", "adtally_tbit_1")
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert message in result.stdout + result.stderr
    assert not (tmp_path / "build" / "gds" / "adtally_tbit_1.gds").exists()


def test_recipe_builds_the_committed_schematic(tmp_path):
    print("building the toggle bit from the committed schematic")
    copy_project(tmp_path, ROOT / "cells" / "paths.toml")
    result = run_adtally(tmp_path, "build", "adtally_tbit_1")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert (tmp_path / "build" / "gds" / "adtally_tbit_1.gds").exists()


def test_clock_has_no_metal2_beside_the_feedback(tmp_path):
    print("building the toggle bit and reading CLK from its LEF")
    copy_project(tmp_path, ROOT / "cells" / "paths.toml")
    result = run_adtally(tmp_path, "build", "adtally_tbit_1")
    assert result.returncode == 0, result.stdout + result.stderr
    lef = (tmp_path / "build" / "lef" / "adtally_tbit_1.lef").read_text()
    clock = lef.split("  PIN CLK\n", 1)[1].split("  END CLK\n", 1)[0]
    print(clock)

    # Check that CLK is joined on poly, landing only on Metal1 at its three gates
    assert "LAYER Metal2" not in clock and "LAYER Via1" not in clock
    assert clock.count(" RECT ") == 3
