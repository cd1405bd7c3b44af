"""Energy per count tests"""

import json
import math
import shutil

import pytest

from adtally import ngspice
from adtally.characterize import count
from adtally.characterize.pool import Pool, Tally
from conftest import CASES, ROOT

CORNERS = ngspice.corners()
TT = CORNERS["tt"]
TOGGLE = count.LOOPS["adtally_tbit_1"]
KIT = count.LOOPS["sg13g2_dfrbp_1"]
NETLIST = ROOT / "build" / "extracted" / "adtally_tbit_1.spice"
TOLERANCE = 0.1


def crossings(wave, level):
    """(time, direction) of every crossing of a PWL list of 'time value' pairs in ns"""
    words = wave.split()
    points = [(float(t.rstrip("n")), float(v)) for t, v in zip(words[0::2], words[1::2])]
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), "rise" if v1 > v0 else "fall"))
    return found


def measured(folder, corners, netlist, loop=TOGGLE):
    pool = Pool(folder, 2)
    try:
        return count.measure(loop, netlist, corners, pool, Tally())
    finally:
        pool.close()


# Deck timing

def test_each_window_holds_a_rising_then_a_falling_edge():
    edges = crossings(count.clock_wave(TT.vdd), TT.vdd / 2)
    print(f"CLK crosses half the supply at {edges}")
    assert len(edges) == 2 * count.COUNTS
    for number in range(1, count.COUNTS + 1):
        start, end = count.window(number)
        inside = [direction for time, direction in edges if start <= time < end]
        print(f"count {number}: {start:g} to {end:g} ns holds {inside}")
        assert inside == ["rise", "fall"]
        assert end - start == pytest.approx(count.PERIOD)


def test_reset_is_released_before_the_first_window():
    assert count.RELEASE + count.RAMP < count.window(1)[0]
    assert count.window(count.COUNTS)[1] < count.stop_time()


@pytest.mark.parametrize("loop, instance", [
    (TOGGLE, "Xdut clk rb q q_n vdd 0 adtally_tbit_1"),
    (KIT, "Xdut q q_n clk q_n rb vdd 0 sg13g2_dfrbp_1"),
])
def test_ports_are_wired_by_name(loop, instance):
    netlist = CASES / ("count_stub_resistor.sp" if loop is TOGGLE else "count_stub_kit.sp")
    assert loop.instance(netlist.read_text()) == instance


def test_a_port_without_a_node_is_refused():
    netlist = ".subckt adtally_tbit_1 CLK RESET_B Q Q_N SET_B VDD VSS\n.ends\n"
    with pytest.raises(count.CountError, match="no node for port SET_B"):
        TOGGLE.instance(netlist)


# Reading a run

def ideal_figures(vdd=TT.vdd, energy_fj=10.0):
    figures = {}
    stored = 0
    for number in range(1, count.COUNTS + 1):
        figures[f"charge{number}"] = -energy_fj * 1e-15 / vdd
        for moment, q in (("start", stored), ("high", 1 - stored), ("end", 1 - stored)):
            figures[f"q_{moment}{number}"] = q * vdd
            figures[f"q_n_{moment}{number}"] = (1 - q) * vdd
        stored = 1 - stored
    return figures


def test_ideal_figures_give_both_counts():
    found = count.counts(ideal_figures(energy_fj=12.5), TT, "ideal")
    print(found)
    assert [(entry["q_from"], entry["q_to"]) for entry in found] == [(0, 1), (1, 0)]
    assert [entry["energy_fj"] for entry in found] == [12.5, 12.5]


@pytest.mark.parametrize("offset, passes", [(0.099, True), (0.101, False)])
def test_level_just_inside_and_just_past_the_limit(offset, passes):
    figures = ideal_figures()
    figures["q_end2"] = offset * TT.vdd
    print(f"Q at {figures['q_end2']:.4f} V at the end of count 2")
    if passes:
        count.counts(figures, TT, "near the limit")
    else:
        with pytest.raises(count.CountError, match="count 2 did not toggle Q from 1 to 0"):
            count.counts(figures, TT, "near the limit")


@pytest.mark.parametrize("name, value, message", [
    ("charge1", None, "no figure charge1"),
    ("q_n_high2", None, "no figure q_n_high2"),
    ("charge2", math.nan, "is not a finite number"),
    ("charge1", 1e-15, "count 1 drew -1.2 fJ from VDD"),
    ("q_high1", 0.0, "count 1 did not toggle Q from 0 to 1 on its rising edge; Q is at 0.000 V "
                     "at its high"),
    ("q_n_start2", TT.vdd, "count 2 did not toggle Q from 1 to 0"),
])
def test_missing_garbled_or_wrong_figures_fail(name, value, message):
    figures = ideal_figures()
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(count.CountError, match=message) as raised:
        count.counts(figures, TT, "stand-in")
    print(raised.value)


# Stand-ins

@pytest.mark.parametrize("loop, stub", [(TOGGLE, "count_stub_resistor.sp"),
                                        (KIT, "count_stub_kit.sp")])
def test_resistor_stand_in_draws_v2_over_r_for_a_period(tmp_path, loop, stub):
    found = measured(tmp_path, list(CORNERS.values()), CASES / stub, loop)
    for corner in CORNERS.values():
        expected = corner.vdd ** 2 / 1e6 * count.PERIOD * 1e-9 * 1e15
        for entry in found[corner.name]["counts"]:
            print(f"{loop.cell} {corner.name} count {entry['count']}: {entry['energy_fj']} fJ, "
                  f"V2 / R over a period is {expected:.4f} fJ")
            assert entry["energy_fj"] == pytest.approx(expected, rel=0.002)


@pytest.mark.parametrize("stub, message", [
    ("tbit_stub_holds_q.sp", "count 1 did not toggle Q from 0 to 1"),
    ("tbit_stub_falling.sp", "count 1 did not toggle Q from 0 to 1 on its rising edge; "
                             "Q is at 0.000 V at its high"),
    ("tbit_stub_ideal.sp", "count 1 drew"),
])
def test_stand_ins_that_do_not_count_or_draw_nothing_fail(tmp_path, stub, message):
    print(f"counting with {stub}")
    with pytest.raises(count.CountError, match=message) as raised:
        measured(tmp_path, [TT], CASES / stub)
    print(raised.value)


def test_command_writes_a_record_of_each_cell(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(CASES / "dfrtn_stub_flop.sp", extracted)
    shutil.copy(CASES / "count_stub_resistor.sp", extracted / "adtally_tbit_1.spice")
    shutil.copy(CASES / "count_stub_kit.sp", extracted / "sg13g2_dfrbp_1.spice")
    arguments = ["--out", str(tmp_path / "out"), "--workers", "2", "--extracted", str(extracted)]
    assert count.main(arguments) == 0
    for loop in (TOGGLE, KIT):
        data = json.loads((tmp_path / "out" / f"{loop.cell}.json").read_text())
        print(json.dumps(data)[:300])
        assert data["cell"] == loop.cell and data["loop"] == loop.loop
        assert data["energy"] == "supply"
        assert data["command"] == " ".join([count.COMMAND, *arguments])
        assert data["netlist_sha256"] == count.digest(extracted / f"{loop.cell}.spice")
        assert set(data["corners"]) == set(CORNERS)
        for entry in data["corners"].values():
            assert entry["mean_fj"] == pytest.approx(
                sum(item["energy_fj"] for item in entry["counts"]) / 2, abs=1e-4)


def test_command_with_a_missing_netlist_fails(tmp_path, capsys):
    (tmp_path / "out").mkdir()
    (tmp_path / "out" / "adtally_tbit_1.json").write_text("{}")
    assert count.main(["--cell", "adtally_tbit_1", "--out", str(tmp_path / "out"),
                       "--extracted", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "adtally_tbit_1.spice is missing; run signoff extract first" in error
    assert not (tmp_path / "out" / "adtally_tbit_1.json").exists()


# Second simulation of the extracted toggle bit

# PULSE clock with edges of 18.6 ps from 20 % to 80 %, rising at 2, 6 and 10 ns
SECOND = """\
Vsupply vdd 0 {vdd}
Vreset rb 0 pwl(0 0 0.1n 0 0.131n {vdd})
Vclock clk 0 pulse(0 {vdd} 2n 31p 31p 1.969n 4n)
Xbit clk rb q q_n vdd 0 adtally_tbit_1
Cq q 0 1f
Cq_n q_n 0 1f
.control
tran 1p 12.5n 0 5p
meas tran both integ i(vsupply) from=1n to=9n
meas tran sets integ i(vsupply) from=1n to=5n
meas tran clears integ i(vsupply) from=5n to=9n
meas tran early_clears integ i(vsupply) from=3n to=7n
meas tran early_sets integ i(vsupply) from=7n to=11n
meas tran q_first find v(q) at=5n
meas tran q_second find v(q) at=9n
.endc
"""


def test_energy_per_count_against_a_second_simulation(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} missing, run make extract first"

    # integrate the supply over two whole counts and over each one
    print("simulating two counts of the extracted toggle bit from a PULSE clock at tt")
    figures = ngspice.run(tmp_path / "second", SECOND, TT, f".include {NETLIST}\n",
                          needed=("both", "sets", "clears", "early_sets", "early_clears",
                                  "q_first", "q_second"),
                          title="adtally_tbit_1 counting from a PULSE clock")
    assert figures["q_first"] > 0.9 * TT.vdd and figures["q_second"] < 0.1 * TT.vdd
    second = {name: -figures[name] * TT.vdd * 1e15
              for name in ("both", "sets", "clears", "early_sets", "early_clears")}
    print(", ".join(f"{name} {value:.2f} fJ" for name, value in second.items()))

    # the module's counts at tt
    print("measuring the same counts with adtally.characterize.count")
    found = measured(tmp_path / "module", [TT], NETLIST)["tt"]["counts"]
    sets, clears = (next(entry["energy_fj"] for entry in found if entry["q_to"] == level)
                    for level in (1, 0))
    print(f"module: sets {sets:.2f} fJ, clears {clears:.2f} fJ, two counts {sets + clears:.2f} fJ")
    assert sets + clears == pytest.approx(second["both"], rel=TOLERANCE)

    # In a steady count every window of two periods holds the same four edges, so the sum
    # cannot show windows that open half a period early, on the falling edge. The single
    # counts can, because the falling edge after a set and the one after a clear draw
    # different energy. The test shows that such windows lie outside the tolerance.
    assert sets == pytest.approx(second["sets"], rel=TOLERANCE)
    assert clears == pytest.approx(second["clears"], rel=TOLERANCE)
    for right, early in (("sets", "early_sets"), ("clears", "early_clears")):
        print(f"{right}: {second[right]:.2f} fJ, half a period early {second[early]:.2f} fJ")
        assert abs(second[early] / second[right] - 1) > TOLERANCE
