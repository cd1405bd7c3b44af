"""CDL reader tests"""

import pytest

from adtally import cdl
from conftest import ROOT

INVERTER = """* inverter
.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=130n ng=1
MP0 Y A VDD VDD sg13_lv_pmos
+ w=1.00u l=0.13u
.ENDS
"""


def test_inverter_devices_and_pins():
    circuit = cdl.parse(INVERTER)["inv"]
    assert circuit.ports == ["A", "Y", "VDD", "VSS"]
    assert circuit.directions == {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
    nmos = circuit.device("MN0")
    assert nmos.model == "sg13_lv_nmos"
    assert nmos.nets == ["Y", "A", "VSS", "VSS"]
    assert nmos.size_nm("w") == 740 and nmos.size_nm("l") == 130
    assert circuit.device("mp0").size_nm("w") == 1000


def test_committed_schematics_read():
    for path in sorted((ROOT / "cells").glob("*.cdl")):
        circuit = cdl.read(path)
        assert set(circuit.directions) == set(circuit.ports), path.name


def test_garbled_number_fails():
    with pytest.raises(cdl.CdlError, match="cannot read the number '0.7x4u'"):
        cdl.parse(INVERTER.replace("w=0.74u", "w=0.7x4u"))


def test_missing_ends_fails():
    with pytest.raises(cdl.CdlError, match="has no .ENDS"):
        cdl.parse(INVERTER.replace(".ENDS", ""))


def test_unknown_line_fails():
    with pytest.raises(cdl.CdlError, match="cannot read"):
        cdl.parse(INVERTER.replace("MN0", "YN0"))


def test_bipolar_device():
    text = INVERTER.replace(".ENDS", "Q1 VDD A Y VSS npn13G2 le=0.9u we=0.07u m=1\n.ENDS")
    npn = cdl.parse(text)["inv"].device("Q1")
    assert npn.nets == ["VDD", "A", "Y", "VSS"] and npn.model == "npn13G2"
    assert npn.size_nm("le") == 900 and npn.size_nm("we") == 70


def test_unknown_pin_direction_fails():
    with pytest.raises(cdl.CdlError, match="unknown pin direction"):
        cdl.parse(INVERTER.replace("A:I", "A:Z"))


def test_missing_subcircuit_and_device_fail(tmp_path):
    path = tmp_path / "other.cdl"
    path.write_text(INVERTER)
    with pytest.raises(cdl.CdlError, match="has no subcircuit other"):
        cdl.read(path)
    with pytest.raises(cdl.CdlError, match="has no device MN9"):
        cdl.read(path, "inv").device("MN9")
