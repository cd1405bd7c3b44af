"""Toggle bit recipe against its schematic"""

from conftest import ROOT, copy_project, run_adtally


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
