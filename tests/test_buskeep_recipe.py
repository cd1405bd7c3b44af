"""Bus keeper recipe against its schematic"""

import klayout.db as db
import pytest

from conftest import ROOT, copy_project, run_adtally
from adtally import kit, lef
from adtally.template import Template

CELL = "adtally_buskeep_1"
MN2 = "MN2 Z ZI VSS VSS sg13_lv_nmos w=0.15u l=0.5u"

# MN2's gate fills the half row below the well edge: longer runs its Activ into the VSS
# edge, shorter leaves the gate above the ZI run that joins it
LENGTHS = {
    "longer": ("l=0.6u", "below the 105 nm kept from the VSS edge"),
    "shorter": ("l=0.3u", "above the ZI run under MN1"),
}


def build(folder):
    result = run_adtally(folder, "build", CELL)
    print(result.stdout, result.stderr)
    return result


def test_recipe_builds_the_committed_schematic(tmp_path):
    print("building the keeper from the committed schematic")
    copy_project(tmp_path, ROOT / "cells" / "paths.toml")
    assert build(tmp_path).returncode == 0
    assert (tmp_path / "build" / "gds" / f"{CELL}.gds").exists()


def drawn_z(gds):
    """Metal1 of the GDS joined to the Z pin shape"""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    metal = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Metal1.drawing")))).merged()
    pins = db.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Metal1.pin"))))
    labels = [shape.text_pos for shape in top.shapes(layout.layer(*kit.layer("Metal1.text"))).each()
              if shape.is_text() and shape.text_string == "Z"]
    assert len(labels) == 1
    pin = pins.interacting(db.Region(db.Box(labels[0], labels[0]).enlarged(1)))
    return metal.interacting(pin)


def test_lef_lists_z_with_its_metal1(tmp_path):
    print("building the keeper and reading Z from its LEF")
    copy_project(tmp_path, ROOT / "cells" / "paths.toml")
    assert build(tmp_path).returncode == 0
    macro = lef.read((tmp_path / "build" / "lef" / f"{CELL}.lef").read_text())
    assert macro.signals == ["Z"]
    assert set(macro.shapes["Z"]) == {"Metal1"}
    listed = db.Region(macro.shapes["Z"]["Metal1"]).merged()
    drawn = drawn_z(tmp_path / "build" / "gds" / f"{CELL}.gds")
    print(f"Z: {drawn.area()} nm2 of Metal1 drawn, {listed.area()} nm2 listed")
    assert not drawn.is_empty()
    assert (drawn - listed).is_empty()

    # Count the Via1 landings with V1.c1 on the bar at the middle pin track
    template = Template()
    track = template.well_edge
    half = kit.rule_nm("V1_a") // 2
    across, along = half + kit.rule_nm("V1_c1"), half + kit.rule_nm("V1_c")
    landed = [x for x in template.metal2_tracks(macro.width)
              if (db.Region(db.Box(x - along, track - across, x + along, track + across))
                  - listed).is_empty()]
    print("Metal2 tracks with a landing on Z:", landed)
    assert len(landed) >= 2


@pytest.mark.parametrize("case", LENGTHS)
def test_recipe_refuses_another_mn2_length(tmp_path, case):
    length, message = LENGTHS[case]
    print(f"building the keeper with a {case} MN2, {length}")
    copy_project(tmp_path, ROOT / "cells" / "paths.toml")
    schematic = tmp_path / "cells" / f"{CELL}.cdl"
    text = schematic.read_text()
    assert text.count(MN2) == 1
    schematic.write_text(text.replace(MN2, MN2.replace("l=0.5u", length)))
    result = build(tmp_path)
    assert result.returncode == 1
    assert message in result.stdout + result.stderr
    assert not (tmp_path / "build" / "gds" / f"{CELL}.gds").exists()


def test_missing_schematic_fails(tmp_path):
    print("building the keeper without its schematic")
    copy_project(tmp_path, ROOT / "cells" / "paths.toml")
    (tmp_path / "cells" / f"{CELL}.cdl").unlink()
    result = build(tmp_path)
    assert result.returncode == 1
    assert f"{CELL} has no schematic" in result.stdout + result.stderr
    assert not (tmp_path / "build" / "gds" / f"{CELL}.gds").exists()
