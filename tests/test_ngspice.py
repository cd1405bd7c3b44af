"""ngspice runner tests"""

import math
import shutil

import pytest

from adtally import ngspice
from conftest import CASES


def run_case(folder, case, needed=()):
    print(f"running {case} in {folder}")
    text = (CASES / case).read_text()
    corner = ngspice.corners()["tt"]
    return ngspice.run(folder, ngspice.body(text), corner, needed=needed, title=case)


def test_figures_of_an_rc_step(tmp_path):
    folder = tmp_path / "rc"
    folder.mkdir()
    (folder / "stale.txt").write_text("left from an earlier run\n")
    figures = run_case(folder, "ngspice_rc.sp", needed=("supply", "b_1ns", "b_max", "rise_ps"))
    print(figures)

    # check the staging
    assert not (folder / "stale.txt").exists()
    assert (folder / ".spiceinit").read_text().endswith("set num_threads=1\n")
    deck = (folder / ngspice.DECK).read_text()
    assert ".lib cornerMOSlv.lib mos_tt\n" in deck and ".option seed=1\n" in deck

    # compare with the exponential of a 1 ns time constant at the corner's 1.2 V
    assert figures["supply"] == pytest.approx(1.2, rel=1e-6)
    assert figures["b_1ns"] == pytest.approx(1.2 * (1 - math.exp(-1)), rel=2e-3)
    assert figures["b_max"] == pytest.approx(1.2 * (1 - math.exp(-5)), rel=2e-3)
    assert figures["rise_ps"] == pytest.approx(1e3 * math.log(9), rel=2e-3)
    assert figures["rise_s"] == pytest.approx(figures["rise_ps"] * 1e-12, rel=1e-5)


@pytest.mark.parametrize("case, message", [
    ("ngspice_syntax.sp", "not a valid resistor instance line, ignored"),
    ("ngspice_unknown_cell.sp", "unknown subckt"),
    ("ngspice_measure_fails.sp", "above_vdd.*failed"),
])
def test_broken_deck_raises(tmp_path, case, message):
    with pytest.raises(ngspice.SpiceError, match=message) as raised:
        run_case(tmp_path / "run", case)
    print(raised.value)
    assert str(tmp_path / "run" / ngspice.DECK) in str(raised.value)


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    print("running with a PATH that holds no ngspice")
    monkeypatch.setenv("PATH", str(tmp_path))
    assert shutil.which("ngspice") is None
    with pytest.raises(ngspice.SpiceError, match="ngspice not found on PATH") as raised:
        run_case(tmp_path / "run", "ngspice_rc.sp")
    print(raised.value)
    assert str(tmp_path / "run" / ngspice.DECK) in str(raised.value)


def test_missing_figure_raises(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="missing figures: b_2ns, fall_ps") as raised:
        run_case(tmp_path / "run", "ngspice_rc.sp", needed=("b_1ns", "b_2ns", "fall_ps"))
    print(raised.value)
    assert str(tmp_path / "run" / ngspice.DECK) in str(raised.value)


def test_garbled_figure_raises(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="cannot read the printed line "
                                                 "'garbled_ps = 1.2.3'") as raised:
        run_case(tmp_path / "run", "ngspice_garbled.sp")
    print(raised.value)
    assert str(tmp_path / "run" / ngspice.DECK) in str(raised.value)


def test_figure_lines_with_meas_words():
    text = ("x_min               =  5.508000e-01 at=  4.100000e-09\n"
            "q                   =  -7.20778e-13 from=  1.00000e-09 to=  4.00000e-09\n"
            "dly                 =  7.344779e-10 targ=  1.234478e-09 trig=  5.000000e-10\n"
            "twice = 1.841889e+00\n"
            "Stack = 0 bytes.\n")
    figures = ngspice.read_figures(text, "lines.log")
    assert figures == {"x_min": 0.5508, "q": -7.20778e-13, "dly": 7.344779e-10,
                       "twice": 1.841889}
    with pytest.raises(ngspice.SpiceError, match="lines.log: cannot read"):
        ngspice.read_figures("never = failed\n", "lines.log")


def test_corners_from_the_lock_and_a_garbled_one():
    found = ngspice.corners()
    assert (found["tt"].process, found["tt"].vdd, found["tt"].temp, found["tt"].hbt) == (
        "tt", 1.2, 25, "typ")
    assert (found["ss"].process, found["ss"].vdd, found["ss"].temp, found["ss"].hbt) == (
        "ss", 1.08, 125, "wcs")
    with pytest.raises(ngspice.SpiceError, match="lacks a readable"):
        ngspice.corners(CASES / "limits_corner_no_vdd.toml")
