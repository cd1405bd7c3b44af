"""Clock-slew study tests"""

import json
import re
import shutil

import pytest

from adtally.characterize import clockslew
from conftest import CASES

CELL = "adtally_tbit_1"
STAND_IN = CASES / "clockslew_study_netlist.spice"
ONE_WIDTH = CASES / "clockslew_study_one_width.spice"
RECORD = CASES / "clockslew_study_tbit.json"


def studies(tmp_path, case=RECORD):
    folder = tmp_path / "studies"
    folder.mkdir()
    shutil.copy(case, folder / f"{CELL}.json")
    return folder


def changed(tmp_path, change):
    folder = studies(tmp_path)
    data = json.loads(RECORD.read_text())
    change(data)
    (folder / f"{CELL}.json").write_text(json.dumps(data))
    return folder


def widened(text):
    """The netlist with its first device width 0.01 um wider"""
    return re.sub(r"\bw=(\d+(?:\.\d+)?)u\b", lambda found: f"w={float(found[1]) + 0.01:g}u",
                  text, count=1)


# Committed studies against the extracted netlists

@pytest.mark.parametrize("cell", sorted(clockslew.LOOPS))
def test_committed_study_matches_the_extracted_netlist(cell):
    data = clockslew.study_current(cell)
    print(f"{cell}: study at {data['commit']} matches {data['netlist']} "
          f"({data['netlist_sha256'][:16]}...)")
    assert data["netlist"] == f"build/extracted/{cell}.spice"


@pytest.mark.parametrize("cell", sorted(clockslew.LOOPS))
def test_committed_study_is_a_full_run_from_a_clean_tree(cell):
    path = clockslew.STUDIES / f"{cell}.json"
    if not path.is_file():
        pytest.fail(f"{path} missing; run {clockslew.STUDY_COMMAND}")
    data = json.loads(path.read_text())
    print(f"{cell}: {data['command']} at {data['commit']}, clean {data['clean']}")
    assert data["clean"] is True
    assert data["command"].startswith("python -m adtally.characterize.clockslew ")
    assert "--study" in data["command"].split()
    assert data["range_ns"] == [clockslew.FASTEST * 1e9, clockslew.STUDY_SLOWEST * 1e9]
    assert set(data["conditions"]) == {corner.name for corner in clockslew.conditions()}


@pytest.mark.parametrize("cell", sorted(clockslew.LOOPS))
def test_extracted_netlist_with_one_width_changed_fails(tmp_path, cell):
    netlist = clockslew.LOOPS[cell].netlist
    if not netlist.is_file():
        pytest.fail(f"{netlist} missing, run make extract first")
    text = netlist.read_text()
    wider = widened(text)
    assert wider != text
    (tmp_path / netlist.name).write_text(wider)
    print(f"{cell}: first width changed, "
          f"{re.search(r'w=[^ ]+', text)[0]} to {re.search(r'w=[^ ]+', wider)[0]}")
    with pytest.raises(clockslew.SlewError, match="rerun make clockslew-study") as raised:
        clockslew.study_current(cell, tmp_path / netlist.name)
    print(raised.value)


# Stand-in study

def test_stand_in_study_is_current(tmp_path):
    data = clockslew.study_current(CELL, STAND_IN, studies(tmp_path))
    print(f"stand-in study at {data['commit']} matches {STAND_IN.name}")
    assert data["netlist_sha256"] == clockslew.digest(STAND_IN)


def test_stand_in_with_one_width_changed_fails(tmp_path):
    differences = [(old, new) for old, new in zip(STAND_IN.read_text().splitlines(),
                                                  ONE_WIDTH.read_text().splitlines())
                   if old != new]
    print(f"the case differs in {differences}")
    assert len(differences) == 1
    assert re.sub(r"w=\S+", "", differences[0][0]) == re.sub(r"w=\S+", "", differences[0][1])
    with pytest.raises(clockslew.SlewError, match="was run on a netlist of SHA-256") as raised:
        clockslew.study_current(CELL, ONE_WIDTH, studies(tmp_path))
    print(raised.value)


def test_missing_study_fails(tmp_path):
    with pytest.raises(clockslew.SlewError, match="missing; run make clockslew-study") as raised:
        clockslew.study_current(CELL, STAND_IN, tmp_path)
    print(raised.value)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(clockslew.SlewError, match="missing, run make extract") as raised:
        clockslew.study_current(CELL, tmp_path / "nothing.spice", studies(tmp_path))
    print(raised.value)


def test_cell_without_a_loop_fails():
    with pytest.raises(clockslew.SlewError, match="no toggle loop"):
        clockslew.study_current("adtally_inv_1", STAND_IN)


def test_garbled_study_fails(tmp_path):
    folder = studies(tmp_path, CASES / "clockslew_study_garbled.json")
    with pytest.raises(clockslew.SlewError, match="Unterminated string") as raised:
        clockslew.study_current(CELL, STAND_IN, folder)
    print(raised.value)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("netlist_sha256"), "netlist_sha256 = None is not a SHA-256"),
    (lambda data: data.update(netlist_sha256=data["netlist_sha256"][:-1]), "is not a SHA-256"),
    (lambda data: data.update(netlist_sha256=data["netlist_sha256"].upper()), "is not a SHA-256"),
    (lambda data: data.pop("commit"), "commit = None is not a git commit"),
    (lambda data: data.update(commit="HEAD"), "commit = 'HEAD' is not a git commit"),
    (lambda data: data.update(clean="yes"), "clean = 'yes' is not true or false"),
    (lambda data: data.update(cell="adtally_dfrtn_1"), "is for 'adtally_dfrtn_1', not"),
])
def test_garbled_study_field_fails(tmp_path, change, message):
    with pytest.raises(clockslew.SlewError, match=message) as raised:
        clockslew.study_current(CELL, STAND_IN, changed(tmp_path, change))
    print(raised.value)


def test_study_that_is_not_a_table_fails(tmp_path):
    folder = studies(tmp_path)
    (folder / f"{CELL}.json").write_text("[]\n")
    with pytest.raises(clockslew.SlewError, match="is for None") as raised:
        clockslew.study_current(CELL, STAND_IN, folder)
    print(raised.value)
