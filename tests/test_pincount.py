"""Own count of on-grid Via1 positions"""

import re

import pytest

from conftest import CASES, ROOT, run_adtally
from adtally import kit, pincount

LEF = ROOT / "lef"


def counts(name):
    cell = pincount.read_cell(name)
    results = {result.pin: result for result in pincount.count_cell(cell, pincount.rules())}
    for result in results.values():
        print(f"  {cell.name} {result.pin}: {result.count} {pincount.positions_text(result)}")
        for verdict in result.verdicts.values():
            if verdict.faults:
                print(f"    {verdict.place()} {verdict.reason()}")
    return results


def below_list(stdout):
    """(pin, count) rows of the printed list of pins below two"""
    text = stdout.split("Pins with fewer than")[1].split("\n\n")[0]
    return [(fields[1], int(fields[2])) for fields in
            (line.split() for line in text.splitlines()[1:])]


def test_metal2_endcap_matches_the_full_deck():
    # Check the stand-in for M2.c1, which the default deck does not carry
    deck = kit.klayout_tech() / "drc" / "rule_decks" / "sg13g2_maximal.drc"
    print(f"reading M2.c1 from {deck.name}")
    found = re.search(r'output\("M2\.c1",\s*"[^"]*=\s*([0-9.]+)"\)', deck.read_text())
    assert found, f"{deck} has no M2.c1 output"
    assert round(float(found.group(1)) * 1000) == pincount.rules().metal2_end


def test_position_on_the_spacing_limit_scores():
    print("pad edge exactly M1.b from the obstruction, both pad orientations")
    result = counts(CASES / "pincount_limit.lef")["A"]
    assert result.count == 1
    assert result.positions[0].vias == list(pincount.VIAS)


def test_position_5_nm_past_the_limit_scores_zero():
    print("obstruction moved 5 nm closer on both axes")
    result = counts(CASES / "pincount_past.lef")["A"]
    assert result.count == 0
    assert result.verdicts[(720, 1680)].faults == [
        "M1.b 0.175 um (M1 pad along X)", "M1.b 0.175 um (M1 pad along Y)"]


def test_pad_on_track_1_beside_a_wide_rail_scores_zero():
    print("pin on track 1 beside a 0.30 um VSS rail")
    results = counts(CASES / "pincount_rail_030.lef")
    assert results["A"].count == 0
    assert "M1.b 0.165 um (M1 pad along X)" in results["A"].verdicts[(720, 420)].faults
    assert results["B"].count == 1


def test_pads_beside_the_template_rail_score():
    print("pins on tracks 1 and 2 beside the template's 0.26 um VSS rail")
    results = counts(CASES / "pincount_rail_026.lef")
    assert results["B"].count == 1
    assert results["A"].count == 1

    # Only the pad along x clears the rail on track 1 (0.185 um, against 0.145 um turned)
    assert results["A"].positions[0].vias == ["XX", "XY"]
    assert results["A"].verdicts[(720, 420)].faults == ["M1.b 0.145 um (M1 pad along Y)"]


def test_cut_over_the_cells_own_cut_scores_zero():
    print("pin with its own cut at (0.76, 1.68)")
    result = counts(CASES / "pincount_own_cut.lef")["A"]
    verdict = result.verdicts[(720, 1680)]
    assert not verdict.clear
    assert verdict.faults == ["overlaps the cell's own cut at (0.76, 1.68)"]
    assert [(verdict.x, verdict.y) for verdict in result.positions] == [(240, 1680), (1200, 1680)]


@pytest.mark.parametrize("names", [["pincount_order_one_first.lef"],
                                   ["pincount_order_none_first.lef"],
                                   ["pincount_order_one_first.lef",
                                    "pincount_order_none_first.lef"]])
def test_list_below_two_keeps_its_order(names):
    print(f"adtally pins on {' '.join(names)}")
    result = run_adtally(ROOT, "pins", *(str(CASES / name) for name in names))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    rows = below_list(result.stdout)
    assert rows == [("NONE", 0)] * len(names) + [("ONE", 1)] * len(names)


@pytest.mark.parametrize("name, message", [
    ("pincount_missing.lef", "pincount_missing.lef does not exist"),
    ("pincount_garbled.lef", "cannot read 'RECT 0.615 1.575 banana 1.785 ;'"),
    ("pincount_no_shape.lef", "pin A of case_no_shape has no shape"),
])
def test_broken_input_fails(name, message):
    print(f"adtally pins on {name}")
    result = run_adtally(ROOT, "pins", str(CASES / name), str(CASES / "pincount_limit.lef"))
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert "Pins with fewer than" not in result.stdout


def test_inverter_input_by_hand():
    # A is one rectangle, x 0.09 to 0.835 and y 1.535 to 1.825, and holds the crossings
    # (0.24, 1.68) and (0.72, 1.68). The pad along x is 0.29 x 0.21 um, the turned pad 0.21 x 0.29.
    # At x = 0.24 both pads stay inside A. At x = 0.72 the pad along x reaches x = 0.865,
    # 0.15 um from Y at x = 1.015, under M1.b (0.18), and the turned pad ends at 0.825, inside A.
    # No Metal2 and no cut is near, so A has 2 positions, the second only with a turned pad.
    print("adtally_inv_1 A against the hand count")
    result = counts(LEF / "adtally_inv_1.lef")["A"]
    assert result.count == 2
    assert [(verdict.x, verdict.y, verdict.vias) for verdict in result.positions] == [
        (240, 1680, list(pincount.VIAS)), (720, 1680, ["YX", "YY"])]
    assert result.verdicts[(720, 1680)].faults == ["M1.b 0.15 um (M1 pad along X)"]


def test_flip_flop_q_and_q_n():
    print("adtally_dfrtn_1 Q and Q_N")
    results = counts(LEF / "adtally_dfrtn_1.lef")

    # A router's via on Q at (7.92, 1.26) leaves 0.175 um to QI's NMOS contact patch, a turned
    # one clears
    verdict = results["Q"].verdicts[(7920, 1260)]
    assert verdict.faults == ["M1.b 0.175 um (M1 pad along X)"]
    assert verdict.vias == ["YX", "YY"]

    # The via on Q_N at (9.36, 2.10) leaves a 0.155 um notch under Q_N's contact patch
    verdict = results["Q_N"].verdicts[(9360, 2100)]
    assert not verdict.clear
    assert "M1.b 0.155 um (M1 pad along X)" in verdict.faults


def test_comparison_with_openroad(tmp_path):
    print("adtally pins --openroad on adtally_dfrtn_1")
    result = run_adtally(ROOT, "pins", "--openroad", "--out", str(tmp_path),
                         str(LEF / "adtally_dfrtn_1.lef"))
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    table = {fields[1]: [int(value) for value in fields[2:5]]
             for fields in (line.split() for line in result.stdout.splitlines())
             if len(fields) >= 5 and fields[0] == "adtally_dfrtn_1" and fields[2].isdigit()}
    assert table["D"] == [2, 2, 3]
    assert table["Q"] == [3, 3, 3]
    assert table["Q_N"] == [3, 3, 3]
    assert table["CLK"] == [0, 0, 8]

    # Every difference carries its reason
    notes = result.stdout.split("Where the own count and OpenROAD differ:")[1]
    assert "adtally_dfrtn_1 CLK OpenROAD lands on the pin's Metal2 at 8 points" in notes
    assert "adtally_dfrtn_1 RESET_B OpenROAD lands on the pin's Metal2 at 10 points" in notes
    assert "adtally_dfrtn_1 D (1.68, 0.63) OpenROAD offers it off the Metal1 track" in notes

    # Both counts find the same three positions on Q
    assert "adtally_dfrtn_1 Q " not in notes
    assert "OpenROAD" in result.stdout.splitlines()[-1]
