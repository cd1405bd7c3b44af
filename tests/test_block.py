"""Routed block tests"""

import os
from pathlib import Path
import shutil
import subprocess
import sys

import pytest

from adtally import block, kit
from adtally.block import BlockError, Netlist
from adtally.template import Template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILT = ROOT / "build" / "lef"
NETLIST = ROOT / "block" / "adtally_block.v"
TECH_LEF = kit.tech_lef()


def slice_netlist(bits):
    instances = {f"bit{k}": "adtally_tbit_1" for k in range(bits)}
    return Netlist("adtally_block", instances, [])


def run_openroad(script, environment, folder):
    return subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)],
                          cwd=folder, env=dict(os.environ, **environment),
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)


def lef_folder(tmp_path):
    # Stand the flip-flop in for the toggle bit, so the packing is tested with a known width
    folder = tmp_path / "lef"
    shutil.copytree(BUILT, folder)
    flop = (BUILT / "adtally_dfrtn_1.lef").read_text()
    (folder / "adtally_tbit_1.lef").write_text(flop.replace("adtally_dfrtn_1", "adtally_tbit_1"))
    return folder


# Tile pattern against the pixel pitch

def test_slice_of_sixteen_rows_fits_the_default_pitch():
    template = Template()
    print(f"{template.rows} rows of {template.height} nm in a {template.pitch_um} um pitch")
    rows = [[f"bit{k}"] for k in range(16)]
    block.check_pattern(rows, [], slice_netlist(16), template)


def test_slice_one_row_past_the_pitch_is_refused():
    rows = [[f"bit{k}"] for k in range(17)]
    with pytest.raises(BlockError, match="needs 17 rows, but a 55 um pitch holds only 16"):
        block.check_pattern(rows, [], slice_netlist(17), Template())


def test_row_limit_follows_the_template():
    template = Template(55, 8)
    print(f"{template.rows} rows of {template.height} nm")
    block.check_pattern([[f"bit{k}"] for k in range(8)], [], slice_netlist(8), template)
    with pytest.raises(BlockError, match="needs 9 rows"):
        block.check_pattern([[f"bit{k}"] for k in range(9)], [], slice_netlist(9), template)


# Pattern against the netlist

def test_cell_missing_from_the_netlist_is_named():
    netlist = block.read_netlist(CASES / "block_no_bit3.v")
    print(f"netlist instances: {', '.join(netlist.instances)}")
    with pytest.raises(BlockError, match="places bit3, which the netlist adtally_block does not"):
        block.check_pattern(block.SLICE, block.OTHERS, netlist, Template())


def test_missing_cell_stops_the_command(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "adtally.block", "--netlist", str(CASES / "block_no_bit3.v"),
         "--out", str(tmp_path / "placement.tcl")],
        env=dict(os.environ, PYTHONPATH=str(ROOT / "src")), capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "bit3" in result.stderr
    assert not (tmp_path / "placement.tcl").exists()


def test_unplaced_netlist_cell_is_refused():
    netlist = slice_netlist(8)
    netlist.instances["spare"] = "adtally_inv_1"
    with pytest.raises(BlockError, match="has spare, which the tile pattern does not place"):
        block.check_pattern(block.SLICE, [], netlist, Template())


def test_cell_placed_twice_is_refused():
    rows = [["bit0"], ["bit0"]]
    with pytest.raises(BlockError, match="bit0 more than once"):
        block.check_pattern(rows, [], slice_netlist(1), Template())


# Netlist reader

def test_block_netlist_is_read():
    netlist = block.read_netlist(NETLIST)
    print(f"{netlist.module}: {len(netlist.instances)} cells, ports {' '.join(netlist.ports)}")
    assert netlist.module == "adtally_block"
    assert [netlist.instances[f"bit{k}"] for k in range(8)] == ["adtally_tbit_1"] * 8
    assert netlist.instances["inverter"] == "adtally_inv_1"
    assert netlist.instances["flop"] == "adtally_dfrtn_1"
    assert [f"Q[{k}]" for k in range(8)] == [port for port in netlist.ports
                                            if port.startswith("Q[")]


@pytest.mark.parametrize("case", ["block_garbled.v", "no_such_netlist.v"])
def test_garbled_or_missing_netlist_fails(case):
    with pytest.raises(BlockError):
        block.read_netlist(CASES / case)


# Placement plan

def test_plan_puts_taps_at_both_row_ends(tmp_path):
    plan = block.plan(block.read_netlist(NETLIST), lef_folder(tmp_path))
    print(f"{plan.rows} rows of {plan.sites} sites, core {plan.core}, die {plan.die}")
    assert plan.rows == 9
    assert plan.sites == 2 + 3 + 20 + 4 + 2
    assert plan.core[:2] == (3360, 3360)
    for row in range(plan.rows):
        sites = sorted(site for _, tap_row, site in plan.taps if tap_row == row)
        assert sites == [0, plan.sites - 2]
    assert [(name, row, site) for name, _, row, site in plan.cells[:8]] == [
        (f"bit{k}", k, 2) for k in range(8)]

    # Q pins on Metal2 tracks at the top edge, every other pin at the bottom
    for name, layer, x, y in plan.pins:
        assert layer == "Metal2" and (x - 240) % 480 == 0
        assert y == (plan.die[3] if name.startswith("Q[") else 0)


def test_slice_plan_is_the_block_slice_alone(tmp_path):
    netlist = block.read_netlist(ROOT / "block" / "adtally_slice.v")
    slice_rows, others, top_pins = block.PATTERNS[netlist.module]
    plan = block.plan(netlist, lef_folder(tmp_path), slice_rows=slice_rows, others=others,
                      top_pins=top_pins)
    print(f"{plan.rows} rows of {plan.sites} sites, core {plan.core}")
    assert (plan.rows, plan.sites) == (8, 2 + 20 + 2)
    assert sorted(name for name, *_ in plan.pins) == sorted(
        ["CLK", "RESET_B", *(f"Q{k}" for k in range(8))])


def test_unknown_module_has_no_pattern(tmp_path):
    netlist = tmp_path / "other.v"
    netlist.write_text((ROOT / "block" / "adtally_slice.v").read_text().replace(
        "module adtally_slice", "module other_slice"))
    result = subprocess.run(
        [sys.executable, "-m", "adtally.block", "--netlist", str(netlist), "--lef",
         str(lef_folder(tmp_path)), "--out", str(tmp_path / "placement.tcl")],
        capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "no tile pattern for the module other_slice" in result.stderr


def wide_row(fills):
    # Three 20-site flip-flops and seven 3-site inverters fill 81 sites
    instances = {**{f"flop{k}": "adtally_dfrtn_1" for k in range(3)},
                 **{f"inverter{k}": "adtally_inv_1" for k in range(7)},
                 **{f"fill{k}": "adtally_fill_1" for k in range(fills)}}
    return Netlist("wide", instances, []), [list(instances)]


def test_taps_just_within_the_spacing_pass(tmp_path):
    # 81 sites between taps put them 83 sites (39.84 um) apart
    netlist, row = wide_row(0)
    plan = block.plan(netlist, lef_folder(tmp_path), slice_rows=[], others=row, top_pins=[])
    print(f"{plan.sites} sites, taps {(plan.sites - 2) * 0.48:.2f} um apart")
    assert plan.sites == 85


def test_taps_just_past_the_spacing_are_refused(tmp_path):
    # One more site puts them 84 sites (40.32 um) apart
    netlist, row = wide_row(1)
    with pytest.raises(BlockError, match="40.32 um apart, more than 40 um"):
        block.plan(netlist, lef_folder(tmp_path), slice_rows=[], others=row, top_pins=[])


def test_plan_without_a_cell_lef_fails(tmp_path):
    folder = lef_folder(tmp_path)
    (folder / "adtally_fill_1.lef").unlink()
    with pytest.raises(BlockError, match="adtally_fill_1 has no LEF"):
        block.plan(block.read_netlist(NETLIST), folder)


def test_tracks_reach_metal4():
    lines = Template().make_tracks("Metal4").splitlines()
    print("\n".join(lines))
    assert [line.split()[1] for line in lines] == ["Metal1", "Metal2", "Metal3", "Metal4"]
    assert "make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48" in lines[3]


# Fill count and rail vias

def check_def(tmp_path, case, checks):
    lefs = [TECH_LEF, BUILT / "adtally_site.lef", BUILT / "adtally_tap_1.lef",
            BUILT / "adtally_inv_1.lef", BUILT / "adtally_fill_1.lef"]
    result = run_openroad(ROOT / "block" / "check_def.tcl",
                          {"CHECK_DEF": str(CASES / case), "CHECKS": checks,
                           "CHECK_LEFS": " ".join(str(lef) for lef in lefs)}, tmp_path)
    print(result.stdout + result.stderr)
    return result


def test_filled_rows_pass_the_fill_count(tmp_path):
    result = check_def(tmp_path, "block_filled.def", "fill")
    assert result.returncode == 0
    assert "fill count: ROW_1 0 of 8 sites empty" in result.stdout
    assert "every site is filled" in result.stdout


def test_one_empty_site_stops_the_fill_count(tmp_path):
    result = check_def(tmp_path, "block_one_gap.def", "fill")
    assert result.returncode != 0
    assert "fill count: ROW_0 0 of 8 sites empty" in result.stdout
    assert "fill count: ROW_1 1 of 8 sites empty" in result.stdout


def test_missing_placement_fails_the_fill_count(tmp_path):
    result = check_def(tmp_path, "no_such_placement.def", "fill")
    assert result.returncode != 0
    assert "every site is filled" not in result.stdout


def test_every_rail_on_its_strap_passes(tmp_path):
    result = check_def(tmp_path, "block_filled.def", "rails")
    assert result.returncode == 0
    assert "every rail has a via to its strap" in result.stdout


def test_rail_without_its_via_is_named(tmp_path):
    result = check_def(tmp_path, "block_rail_no_via.def", "rails")
    assert result.returncode != 0
    assert "no via to a strap on the VSS rail at y = 3360 nm" in result.stdout
    assert "strap on the VSS rail at y = 10080" not in result.stdout


def test_via_of_the_other_supply_does_not_count(tmp_path):
    result = check_def(tmp_path, "block_rail_wrong_net.def", "rails")
    assert result.returncode != 0
    assert "no via to a strap on the VDD rail at y = 6720 nm" in result.stdout


# Router's violation report

def count_violations(path, folder):
    # Run a script file, because tclsh reading stdin exits 0 after an error
    script = folder / "count.tcl"
    script.write_text(f"source {ROOT / 'block' / 'checks.tcl'}\n"
                      f"puts [count_violations {{{path}}}]\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def test_violations_are_counted(tmp_path):
    # The first four violations that detailed_route -droute_end_iter 1 left in this block
    result = count_violations(ROOT / "tests" / "fixtures" / "block_router_violations.drc",
                              tmp_path)
    assert result.returncode == 0
    assert result.stdout.strip() == "4"


def test_empty_report_counts_none(tmp_path):
    (tmp_path / "empty.drc").write_text("")
    result = count_violations(tmp_path / "empty.drc", tmp_path)
    assert result.returncode == 0
    assert result.stdout.strip() == "0"


@pytest.mark.parametrize("path", [CASES / "block_garbled.drc", CASES / "no_such_report.drc"])
def test_garbled_or_missing_report_fails(path, tmp_path):
    result = count_violations(path, tmp_path)
    assert result.returncode != 0
    assert "violation report" in result.stderr


# Flow

def test_openroad_error_leaves_no_database(tmp_path):
    # Leave the files of an earlier run, which the failed run must remove
    stale = [tmp_path / f"adtally_block.{suffix}" for suffix in ("odb", "def", "gds")]
    for path in stale:
        path.write_text("earlier run\n")
    result = run_openroad(ROOT / "block" / "flow.tcl",
                          {"BLOCK_OUT": str(tmp_path),
                           "BLOCK_NETLIST": str(CASES / "block_unknown_cell.v"),
                           "BLOCK_LEF_DIR": str(BUILT),
                           "BLOCK_LIBERTY": str(ROOT / "lib" / "adtally_tt_1p20V_25C.lib")},
                          ROOT)
    print(result.stdout[-2000:] + result.stderr)
    assert result.returncode != 0
    assert "adtally_nand_1" in result.stdout + result.stderr
    assert not any(path.exists() for path in stale)
    assert not list(tmp_path.glob("*.part"))
