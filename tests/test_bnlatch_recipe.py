"""BiCMOS N latch block recipe against its schematic"""

import klayout.db as db
import pytest

from conftest import ROOT, copy_project, patched_copy, run_adtally
from adtally import kit, lef
from adtally.template import METAL1_PITCH, Template

CELL = "adtally_bnlatch_1"
FAULTS = ROOT / "tests" / "faults"


def build(folder, patch=None):
    patched_copy(folder, patch)
    return run_adtally(folder, "build", CELL)


def pin_rows(gds):
    """Metal1 tracks (y in nm) on which each labelled signal pin shape holds a Via1"""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    pins = db.Region(top.shapes(layout.find_layer(*kit.layer("Metal1.pin"))))
    rows = {}
    for shape in top.shapes(layout.find_layer(*kit.layer("Metal1.text"))).each():
        if shape.is_text() and shape.text_string not in ("VDD", "VSS"):
            spot = db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1))
            for polygon in pins.interacting(spot).each():
                box = polygon.bbox()
                reach = kit.rule_nm("V1_a") // 2 + kit.rule_nm("V1_c")
                rows.setdefault(shape.text_string, []).extend(
                    y for y in range(0, box.top + 1, METAL1_PITCH)
                    if box.bottom <= y - reach and y + reach <= box.top)
    return rows


def cuts(gds, name):
    layout = db.Layout()
    layout.read(str(gds))
    index = layout.find_layer(*kit.layer(name))
    return sorted(str(polygon.bbox()) for polygon
                  in db.Region(layout.top_cell().begin_shapes_rec(index)).each())


def test_block_builds_on_whole_sites_and_rows(tmp_path):
    print("building the latch from the committed schematic")
    result = build(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    text = (tmp_path / "build" / "lef" / f"{CELL}.lef").read_text()
    assert "CLASS BLOCK ;" in text and "SITE" not in text
    macro = lef.read(text)
    rows = pin_rows(tmp_path / "build" / "gds" / f"{CELL}.gds")
    template = Template()
    print(f"{macro.width} x {macro.height} nm, pins {rows}")
    assert macro.width % template.site_width == 0
    assert macro.height % template.height == 0

    # Check each input and output holds a Via1 on a Metal1 track
    assert set(rows) == {"D", "CLK", "Q"}
    for pin, ys in rows.items():
        assert ys, pin


def test_both_npn_keep_their_device_text(tmp_path):
    print("reading the npn13G2 texts that the kit's DRC deck needs")
    result = build(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "build" / "gds" / f"{CELL}.gds"))
    index = layout.find_layer(*kit.layer("TEXT.drawing"))
    texts = [shape.text_string for shape in layout.top_cell().shapes(index).each()
             if shape.is_text()]
    print(texts)
    assert texts.count("npn13G2") == 2


@pytest.mark.parametrize("old, new, reason", [
    ("MN7 B1 CLKB Q VSS", "MN7 B1 CLKB VSS VSS", "joins"),
    ("MPU Q CLKB U VDD", "MPU Q CLKB B1 VDD", "joins"),
    ("MND1 ND H VSS VSS sg13_lv_nmos", "MND1 ND H VSS VSS sg13_lv_pmos", "drawn as nmos"),
])
def test_recipe_refuses_a_schematic_it_does_not_draw(tmp_path, old, new, reason):
    print(f"changing '{old}' to '{new}' in a copy of the schematic")
    copy_project(tmp_path, ROOT / "cells" / "paths.toml")
    path = tmp_path / "cells" / f"{CELL}.cdl"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    result = run_adtally(tmp_path, "build", CELL)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert reason in result.stdout + result.stderr


def test_recipe_refuses_a_device_it_does_not_draw(tmp_path):
    print("adding a device to a copy of the schematic")
    copy_project(tmp_path, ROOT / "cells" / "paths.toml")
    path = tmp_path / "cells" / f"{CELL}.cdl"
    text = path.read_text().replace(
        ".ENDS", "MNEXTRA Q CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1\n.ENDS")
    path.write_text(text)
    result = run_adtally(tmp_path, "build", CELL)
    print(result.stdout, result.stderr)
    assert result.returncode != 0 and "MNEXTRA" in result.stdout + result.stderr


def test_missing_schematic_stops_the_build(tmp_path):
    print("building without the latch's schematic")
    copy_project(tmp_path, ROOT / "cells" / "paths.toml")
    (tmp_path / "cells" / f"{CELL}.cdl").unlink()
    result = run_adtally(tmp_path, "build", CELL)
    print(result.stdout, result.stderr)
    assert result.returncode != 0 and "no schematic" in result.stdout + result.stderr


def test_clock_swap_changes_only_the_layout(tmp_path):
    patch = FAULTS / "bnlatch_d_clk_swap.patch"
    print("planting", patch.name, "in a copy")
    touched = [line.split()[1] for line in patch.read_text().splitlines()
               if line.startswith(("--- ", "+++ "))]
    assert set(touched) == {f"a/src/adtally/cells/{CELL}.py", f"b/src/adtally/cells/{CELL}.py"}

    # Build both, then compare the schematic and where D and CLK land
    clean = build(tmp_path / "clean")
    swapped = build(tmp_path / "swapped", patch)
    assert clean.returncode == 0 and swapped.returncode == 0, swapped.stdout + swapped.stderr
    schematic = f"cells/{CELL}.cdl"
    assert (tmp_path / "swapped" / schematic).read_text() == (ROOT / schematic).read_text()
    rows = {name: pin_rows(tmp_path / name / "build" / "gds" / f"{CELL}.gds")
            for name in ("clean", "swapped")}
    print(rows)
    assert rows["swapped"]["D"] == rows["clean"]["CLK"]
    assert rows["swapped"]["CLK"] == rows["clean"]["D"]


def test_base_contact_patch_removes_one_contact_bar(tmp_path):
    patch = FAULTS / "bnlatch_npn_base_contact.patch"
    print("planting", patch.name, "in a copy")
    assert patch.read_text().startswith("Deliberate test bug")
    clean = build(tmp_path / "clean")
    broken = build(tmp_path / "broken", patch)
    assert clean.returncode == 0 and broken.returncode == 0, broken.stdout + broken.stderr
    before = cuts(tmp_path / "clean" / "build" / "gds" / f"{CELL}.gds", "Cont.drawing")
    after = cuts(tmp_path / "broken" / "build" / "gds" / f"{CELL}.gds", "Cont.drawing")
    gone = sorted(set(before) - set(after))
    print(f"{len(before)} contacts, {len(after)} after the patch, gone {gone}")
    assert len(before) - len(after) == 1 and len(gone) == 1
    assert db.Box.from_s(gone[0]).width() > 1000



def test_line_above_the_channel_joins_only_q(monkeypatch):
    print("pointing the Q line at a U column of the recipe")
    from adtally import build
    from adtally.cdl import CdlError
    recipe = build.recipe(CELL)
    schematic = build.schematic(CELL, ROOT)
    recipe._checked(schematic)
    monkeypatch.setattr(recipe, "LINKED", (26, 28))
    with pytest.raises(CdlError, match="joins Q only, not Q, U"):
        recipe._checked(schematic)
