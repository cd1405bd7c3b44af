"""Column-bus study tests"""

import pytest

from adtally import busstudy, cdl
from conftest import ROOT

VDD = 1.2


def ramp(start, stop, low, high, points=101):
    times = [start + (stop - start) * index / (points - 1) for index in range(points)]
    values = [low + (high - low) * index / (points - 1) for index in range(points)]
    return times, values


def square(period, halves, vdd=VDD, short=None, steps=20):
    """Ideal toggle from 4 ns: each half settles at a rail, or stops short in half `short`"""
    times, values = [0.0, 4e-9], [0.0, 0.0]
    for half in range(halves):
        level = vdd if half % 2 == 0 else 0.0
        if half == short:
            level = 0.5 * vdd
        for step in range(1, steps + 1):
            times.append(4e-9 + (half + step / steps) * period / 2)
            values.append(level)
    return times, values


# Delays and levels

def test_delay_to_level_on_a_ramp():
    print("delay of a 0 V to 1.2 V ramp over 10 ns to 90 %, from 2 ns")
    times, values = ramp(0, 10e-9, 0, VDD)
    delay = busstudy.delay_to_level(times, values, 2e-9, 0.9 * VDD, True)
    assert delay == pytest.approx(7e-9, rel=1e-6)


def test_falling_delay_keeps_its_sense():
    times, values = ramp(0, 10e-9, VDD, 0)
    assert busstudy.delay_to_level(times, values, 0, 0.1 * VDD, False) == pytest.approx(9e-9)
    with pytest.raises(busstudy.MeasureError, match="does not rise through"):
        busstudy.delay_to_level(times, values, 0, 0.1 * VDD, True)


def test_level_never_reached_fails():
    print("a line that stops at 85 % has no delay to 90 %")
    times, values = ramp(0, 10e-9, 0, 0.85 * VDD)
    with pytest.raises(busstudy.MeasureError, match="does not rise through 1.08"):
        busstudy.delay_to_level(times, values, 0, 0.9 * VDD, True)


def test_mean_of_a_ramp_and_a_window_outside():
    times, values = ramp(0, 10e-9, 0, 10e-6)
    assert busstudy.mean(times, values, 0, 10e-9) == pytest.approx(5e-6, rel=1e-3)
    with pytest.raises(busstudy.MeasureError, match="outside"):
        busstudy.mean(times, values, 5e-9, 11e-9)


# Toggle rate

def test_toggle_passes_and_a_short_half_fails():
    period = 4e-9
    times, values = square(period, 6)
    assert busstudy.toggle_passes(times, values, period, 4e-9, 3, VDD)
    times, values = square(period, 6, short=3)
    assert not busstudy.toggle_passes(times, values, period, 4e-9, 3, VDD)


def test_first_cycle_is_not_judged():
    period = 4e-9
    times, values = square(period, 6, short=1)
    assert busstudy.toggle_passes(times, values, period, 4e-9, 3, VDD)


def test_highest_passing_in_both_orders():
    print("10 MHz and 20 MHz pass, 40 MHz fails, listed both ways")
    results = [(10e6, True), (20e6, True), (40e6, False)]
    assert busstudy.highest_passing(results) == 20e6
    assert busstudy.highest_passing(list(reversed(results))) == 20e6


def test_highest_passing_stops_at_the_first_failure():
    results = [(40e6, True), (20e6, False), (10e6, True)]
    assert busstudy.highest_passing(results) == 10e6
    assert busstudy.highest_passing(list(reversed(results))) == 10e6


def test_no_passing_rate_fails():
    with pytest.raises(busstudy.NoRate):
        busstudy.highest_passing([(10e6, False), (5e6, False)])


def test_search_finds_a_threshold():
    print("a line that passes at periods of 7 ns and longer, searched from 20 ns to 2 ns")
    tried = []

    def passes(period):
        tried.append(period)
        return period >= 7e-9

    rate, results = busstudy.search_rate(passes, 20e-9, 2e-9, 5)
    assert len(tried) == 6
    assert 1 / rate >= 7e-9
    assert 1 / rate < 7e-9 * (10 ** (1 / 32)) * 1.001
    assert all(passed == (1 / found >= 7e-9) for found, passed in results)


def test_search_with_a_failing_slow_bound_fails():
    with pytest.raises(busstudy.NoRate, match="slowest period"):
        busstudy.search_rate(lambda period: False, 20e-9, 2e-9, 5)


# Inputs

def test_waves_read_and_garbled(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0 0.1 0 2e-6\n 1e-9 0.2 1e-9 3e-6\n")
    waves = busstudy.read_waves(good, ["foot", "supply"])
    assert waves["time"] == [0, 1e-9] and waves["supply"] == [2e-6, 3e-6]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 0 0.1 0 2e-6\n 1e-9 0.2 1e-9 3x-6\n")
    with pytest.raises(busstudy.MeasureError, match="cannot read"):
        busstudy.read_waves(garbled, ["foot", "supply"])
    with pytest.raises(busstudy.MeasureError, match="expected 6 columns"):
        busstudy.read_waves(good, ["foot", "supply", "extra"])


def test_devices_become_subcircuit_calls():
    text = busstudy.spice_from_cdl("MN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                                   "Q1 VDD B Y VSS npn13G2 le=0.9u we=0.07u m=1\n"
                                   "* MN2 stays a comment\n")
    assert text.splitlines() == ["XMN1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u",
                                 "XQ1 VDD B Y VSS npn13G2 le=0.9u we=0.07u m=1",
                                 "* MN2 stays a comment"]


# Emitters

def test_emitters_of_the_driver_against_a_hand_count():
    print("adtally_bnlatch_1 has Q1 and Q2, one emitter each")
    driver = cdl.read(ROOT / "cells" / "adtally_bnlatch_1.cdl")
    assert busstudy.emitters(driver) == 2
    keeper = cdl.read(ROOT / "cells" / "adtally_buskeep_1.cdl")
    assert busstudy.emitters(keeper) == 0
    text = (ROOT / "cells" / "adtally_bnlatch_1.cdl").read_text().replace(
        "Q2 Q B2 VSS VSS npn13G2 le=0.9u we=0.07u m=1", "Q2 Q B2 VSS VSS npn13G2 Nx=2 m=3")
    assert busstudy.emitters(cdl.parse(text)["adtally_bnlatch_1"]) == 7


def test_emitter_budget_from_the_kit():
    budget = busstudy.emitter_budget()
    assert budget == 4000
    assert budget // 2 == 2000 and budget // 2 // 8 == 250


# Simulations

def test_release_at_the_fast_hot_point(tmp_path, capsys):
    print("release bench of sign-off at ff, 1.32 V, 125 C, which has no sign-off corner")
    assert busstudy.release_check(tmp_path / "release") == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.rsplit(" = ", 1)
            figures[name.split()[-1]] = float(value)
    print(figures)
    hand = max(255 * figures["release_up_na"] * 1e-3 / (figures["keep_sink_ua"] / 4),
               255 * figures["release_down_na"] * 1e-3 / (figures["keep_source_ua"] / 4))
    assert figures["release_ratio"] == pytest.approx(hand, rel=1e-3)
    assert figures["release_ratio"] < 1


def test_sixteen_pixel_write_at_a_ten_times_finer_step(tmp_path):
    print("16-pixel write at tt, 25 C, at 50 ps and at 5 ps")
    coarse, fine = busstudy.step_check(tmp_path / "step")
    for name in ("rise_ns", "fall_ns", "write_current_ua"):
        print(f"  {name}: {coarse[name]:.4g} and {fine[name]:.4g}")
        assert coarse[name] == pytest.approx(fine[name], rel=0.05)
