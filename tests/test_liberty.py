"""Liberty writer, reader and the specify blocks"""

from pathlib import Path

import pytest

from adtally import verilog
from adtally.characterize import liberty

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def delay_table(rows):
    return liberty.Table("delay_template", [0.0186, 0.0966], rows, [0.001, 0.0234])


def one_cell(tables):
    timing = liberty.Timing("A", "combinational", tables, "negative_unate")
    pins = [liberty.Pin("A", "input", capacitance=0.003),
            liberty.Pin("Y", "output", function="!A", timings=[timing])]
    cell = liberty.Cell("inv", 4.8384, pins, leakage=[("A", 70.0), ("!A", 35.0)])
    return liberty.Library("small", "tt", 1.2, 25, [cell])


def test_round_trip():
    rows = [[0.0195, 0.0896], [0.0414, 0.1235]]
    text = liberty.write(one_cell({"cell_rise": delay_table(rows)}))
    top = liberty.parse(text)
    [(pin, group, tables)] = liberty.timings(top, "inv")
    assert pin == "Y" and group.attributes["related_pin"] == "A"
    assert tables["cell_rise"].rows() == rows
    assert top.one("cell", "inv").attributes["cell_leakage_power"] == "52.5"


def test_writer_refuses_a_delay_that_falls_with_load():
    rows = [[0.0195, 0.0896], [0.0414, 0.0401]]
    with pytest.raises(liberty.LibertyError, match="falls as the load grows"):
        liberty.write(one_cell({"cell_rise": delay_table(rows)}))


def test_writer_refuses_a_ragged_table():
    with pytest.raises(liberty.LibertyError, match="row of 1 values"):
        delay_table([[0.0195], [0.0414, 0.1235]])


def test_reader_takes_the_small_case():
    top = liberty.parse((CASES / "liberty_small.lib").read_text())
    [(_, _, tables)] = liberty.timings(top, "inv")
    assert tables["cell_rise"].at(1, 1) == pytest.approx(0.1235)


@pytest.mark.parametrize("case, message", [
    ("liberty_not_monotonic.lib", "falls as the load grows"),
    ("liberty_garbled.lib", "'0.08x6' is not a number"),
    ("liberty_no_table.lib", "no table"),
])
def test_reader_refuses_a_bad_table(case, message):
    top = liberty.parse((CASES / case).read_text())
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.timings(top, "inv")


def test_reader_refuses_an_unclosed_group():
    text = (CASES / "liberty_small.lib").read_text().rstrip().rstrip("}")
    with pytest.raises(liberty.LibertyError, match="ends inside a group"):
        liberty.parse(text)


def constraint(value_rise, value_fall):
    return {"rise_constraint": liberty.Table("constraint_template", [0.0186, 0.3294],
                                             [[value_rise, 1.0], [1.0, 1.0]], [0.0186, 0.3294]),
            "fall_constraint": liberty.Table("constraint_template", [0.0186, 0.3294],
                                             [[value_fall, 1.0], [1.0, 1.0]], [0.0186, 0.3294])}


@pytest.mark.parametrize("rise, fall", [(0.16, 0.22), (0.22, 0.16)])
def test_specify_takes_the_larger_setup_in_either_order(rise, fall):
    pins = [liberty.Pin("D", "input", timings=[
        liberty.Timing("CLK", "setup_rising", constraint(rise, fall)),
        liberty.Timing("CLK", "hold_rising", constraint(-0.05, 0.09))])]
    top = liberty.parse(liberty.write(liberty.Library(
        "small", "tt", 1.2, 25, [liberty.Cell("ff", 30.0, pins)])))
    assert verilog.specify_lines(top, "ff") == ["    $setuphold(posedge CLK, D, 0.220, 0.090);"]


def test_specify_without_hold_fails():
    pins = [liberty.Pin("D", "input", timings=[
        liberty.Timing("CLK", "setup_rising", constraint(0.1, 0.1))])]
    top = liberty.parse(liberty.write(liberty.Library(
        "small", "tt", 1.2, 25, [liberty.Cell("ff", 30.0, pins)])))
    with pytest.raises(verilog.VerilogError, match="without hold"):
        verilog.specify_lines(top, "ff")


def test_committed_models_carry_the_tt_table_entries():
    top = liberty.parse((ROOT / "lib" / "adtally_tt_1p20V_25C.lib").read_text())
    [(_, _, tables)] = liberty.timings(top, "adtally_inv_1")
    model = (ROOT / "verilog" / "adtally_inv_1.v").read_text()
    rise, fall = (tables[kind].at(*verilog.POINT) for kind in ("cell_rise", "cell_fall"))
    assert f"(A => Y) = ({rise:.3f}, {fall:.3f});" in model
