"""Toggle bit Verilog model and its specify paths"""

import re
import shutil
import subprocess

import pytest

from adtally import verilog
from adtally.characterize import liberty
from conftest import CASES, ROOT

MODEL = ROOT / "verilog" / "adtally_tbit_1.v"
BENCH = CASES / "tbit_toggle_tb.v"
SUMMARY = re.compile(r"^tbit: (\d+) checks, (\d+) errors$", re.M)


def delay_table():
    return liberty.Table("delay_template", [0.0186, 0.0966], [[0.1, 0.2], [0.3, 0.4]],
                         [0.001, 0.0234])


def clocked_cell(name, next_state, pins):
    """A cell whose outputs Q and Q_N carry CLK arcs, with the given ff next_state"""
    tables = {"cell_rise": delay_table(), "cell_fall": delay_table()}
    outputs = [liberty.Pin(pin, "output", function=function, timings=[
        liberty.Timing("CLK", "rising_edge", tables, "non_unate")])
        for pin, function in (("Q", "IQ"), ("Q_N", "IQN"))]
    inputs = [liberty.Pin(pin, "input", clock=pin == "CLK") for pin in pins]
    cell = liberty.Cell(name, 30.0, inputs + outputs,
                        ff={"names": ("IQ", "IQN"), "clocked_on": "CLK",
                            "next_state": next_state})
    return liberty.parse(liberty.write(liberty.Library("small", "tt", 1.2, 25, [cell])))


# Specify paths

@pytest.mark.parametrize("next_state, pins, expected", [
    ("D", ["CLK", "D"], ["(posedge CLK => (Q +: D))", "(posedge CLK => (Q_N -: D))"]),
    ("IQN", ["CLK"], ["(posedge CLK => (Q +: Q_N))", "(posedge CLK => (Q_N +: Q))"]),
])
def test_clocked_paths_follow_the_next_state(next_state, pins, expected):
    lines = verilog.specify_lines(clocked_cell("cell", next_state, pins), "cell")
    print("\n".join(lines))
    assert [line.split(" = ")[0].strip() for line in lines] == expected


@pytest.mark.parametrize("next_state", ["IQ", "D&CLK", ""])
def test_a_next_state_without_a_path_fails(next_state):
    top = clocked_cell("cell", next_state, ["CLK", "D"])
    with pytest.raises(verilog.VerilogError, match="no Verilog path") as raised:
        verilog.specify_lines(top, "cell")
    print(raised.value)


def test_a_clocked_path_without_an_ff_group_fails():
    top = clocked_cell("cell", "D", ["CLK", "D"])
    cell = top.one("cell", "cell")
    cell.groups = [group for group in cell.groups if group.kind != "ff"]
    with pytest.raises(verilog.VerilogError, match="needs one ff group, not 0"):
        verilog.specify_lines(top, "cell")


def test_committed_model_carries_the_tt_table_entries():
    top = liberty.parse((ROOT / "lib" / "adtally_tt_1p20V_25C.lib").read_text())
    model = MODEL.read_text()
    for pin, group, tables in liberty.timings(top, "adtally_tbit_1"):
        if group.attributes.get("timing_type") != "rising_edge":
            continue
        rise, fall = (tables[kind].at(*verilog.POINT) for kind in ("cell_rise", "cell_fall"))
        sign, source = verilog.edge_source(top, "adtally_tbit_1", pin)
        line = f"(posedge CLK => ({pin} {sign}: {source})) = ({rise:.3f}, {fall:.3f});"
        print(line)
        assert line in model


# Icarus

def simulate(folder, model_text):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")
    model = folder / "adtally_tbit_1.v"
    model.write_text(model_text)
    binary = folder / "tbit.vvp"
    compiled = subprocess.run(["iverilog", "-gspecify", "-Wall", "-o", str(binary), str(BENCH),
                               str(model)], capture_output=True, text=True)
    print(compiled.stdout, compiled.stderr)
    assert compiled.returncode == 0, "iverilog did not read the model"
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    print(ran.stdout, ran.stderr)
    assert ran.returncode == 0
    found = SUMMARY.search(ran.stdout)
    assert found, "the testbench printed no summary"
    return int(found[1]), int(found[2]), compiled.stderr


def test_model_counts_and_resets_in_icarus(tmp_path):
    checks, errors, warnings = simulate(tmp_path, MODEL.read_text())
    assert checks == 20 and errors == 0

    # Icarus reads the specify block but does not apply its timing checks
    others = [line for line in warnings.splitlines()
              if "warning" in line.lower() and "timing checks are not supported" not in line.lower()]
    assert not others


def test_a_model_that_holds_q_is_caught(tmp_path):
    text = MODEL.read_text()
    assert "state <= !state;" in text
    checks, errors, _ = simulate(tmp_path, text.replace("state <= !state;", "state <= state;"))
    assert checks == 20 and errors > 0


# RESET_B low from time zero

CELLS = ["adtally_dfrtn_1", "adtally_tbit_1"]
LEVEL_CLEAR = re.compile(r"\n  // The clear is a level:.*?\n  end\n", re.S)


def reset_from_zero(folder, models, generation):
    """Errors of the reset-from-zero testbench on the models {cell: text}, compiled for one
    generation"""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")
    paths = []
    for cell, text in models.items():
        paths.append(folder / f"{cell}.v")
        paths[-1].write_text(text)
    binary = folder / f"reset_from_zero{generation}.vvp"
    compiled = subprocess.run(["iverilog", generation, "-gspecify", "-o", str(binary),
                               str(CASES / "reset_from_zero_tb.v"), *map(str, paths)],
                              capture_output=True, text=True)
    print(compiled.stderr)
    assert compiled.returncode == 0, "iverilog did not read the models"
    ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    print(ran.stdout, ran.stderr)
    assert ran.returncode == 0
    found = re.search(r"^reset from zero: (\d+) checks, (\d+) errors$", ran.stdout, re.M)
    assert found, "the testbench printed no summary"
    assert int(found[1]) == 10
    return int(found[2])


def shipped():
    return {cell: (ROOT / "verilog" / f"{cell}.v").read_text() for cell in CELLS}


# With -g2012 a declaration initialiser takes effect before any always block starts, so a
# RESET_B low from time zero never falls. With -g2005 the models without their level clear
# passed the same bench.
@pytest.mark.parametrize("generation", ["-g2012", "-g2005"])
def test_models_clear_while_reset_is_low_from_time_zero(tmp_path, generation):
    assert reset_from_zero(tmp_path, shipped(), generation) == 0


@pytest.mark.parametrize("cell", CELLS)
def test_a_model_that_clears_only_on_a_falling_reset_is_caught(tmp_path, cell):
    # deliberate test bug: one model without its level clear, which clears only when RESET_B
    # falls, as the models did before
    models = shipped()
    models[cell], count = LEVEL_CLEAR.subn("\n", models[cell])
    assert count == 1
    assert reset_from_zero(tmp_path, models, "-g2012") > 0
