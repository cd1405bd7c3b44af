"""Flip-flop proof deck tests"""

import re
import time

import pytest

from adtally import ngspice
from conftest import CASES, ROOT

DECK = ROOT / "benches" / "dfrtn_proof.sp"
LIMIT = 10

GROUPS = {
    "capture_pct": ["capture_one_pct", "capture_zero_pct", "after_reset_low_pct"],
    "reset_pct": ["reset_clk_low_pct", "reset_clk_high_pct", "released_clk_high_pct"],
    "hold_pct": ["hold_high_one_pct", "hold_high_zero_pct", "hold_low_one_pct",
                 "hold_low_zero_pct", "after_holds_pct"],
    "worst_pct": ["capture_pct", "reset_pct", "hold_pct"],
}
FIGURES = list(dict.fromkeys(
    [*(name for members in GROUPS.values() for name in members), *GROUPS]))


def run_on_stub(folder, body, stub, needed, what):
    """A flip-flop deck on a stand-in cell, with the tt corner in place of the sign-off header"""
    corner = ngspice.corners()["tt"]
    print(f"running the {what} deck on {stub} at {corner.name}")
    started = time.monotonic()
    figures = ngspice.run(folder, ngspice.body(body), corner, f".include {CASES / stub}\n",
                          needed=needed, title=f"adtally_dfrtn_1 {what} on a stand-in")
    print(f"ngspice finished in {time.monotonic() - started:.2f} s")
    return figures


def run_proof(folder, stub, body=None):
    return run_on_stub(folder, DECK.read_text() if body is None else body, stub, FIGURES,
                       "proof")


def data_rows(folder):
    return [int(rows) for rows in
            re.findall(r"No\. of Data Rows : (\d+)", (folder / ngspice.LOG).read_text())]


def level_errors(q_high=1.0, q_low=0.0, q_n_high=1.0, q_n_low=0.0):
    stored_one = 100 * max(1 - q_high, q_n_low)
    stored_zero = 100 * max(q_low, 1 - q_n_high)
    return {
        "capture_one_pct": stored_one,
        "capture_zero_pct": stored_zero,
        "after_reset_low_pct": 100 * (1 - q_high),
        "reset_clk_low_pct": stored_zero,
        "reset_clk_high_pct": stored_zero,
        "released_clk_high_pct": stored_zero,
        "hold_high_one_pct": stored_one,
        "hold_high_zero_pct": stored_zero,
        "hold_low_one_pct": stored_one,
        "hold_low_zero_pct": stored_zero,
        "after_holds_pct": stored_one,
    }


def check_groups(figures):
    # worst_pct carries the early checks through a variable that ngspice
    # formats with six significant digits, so compare to 1e-5 relative.
    for group, members in GROUPS.items():
        larger = max(figures[name] for name in members)
        print(f"{group} = {figures[group]:.6g}, largest member {larger:.6g}")
        assert figures[group] == pytest.approx(larger, rel=1e-5, abs=1e-9)


def test_ideal_stub_passes(tmp_path):
    figures = run_proof(tmp_path, "dfrtn_stub_ideal.sp")
    for name in FIGURES:
        assert figures[name] < 1e-6, name

    # The largest steps alone give 4,800 and 4,000 points (24 ns at 5 ps, 4 ms at 1 us).
    # The run is bounded by its point count, at twice these, to keep the proof cheap.
    rows = data_rows(tmp_path)
    print(f"time points per transient: {rows}")
    assert len(rows) == 2
    assert rows[0] <= 2 * 4800 and rows[1] <= 2 * 4000, rows


@pytest.mark.parametrize("level, above", [(89, True), (91, False)])
def test_q_high_level_at_limit(tmp_path, level, above):
    figures = run_proof(tmp_path, f"dfrtn_stub_q_high_{level}.sp")
    for name in ("capture_pct", "hold_pct", "worst_pct"):
        print(f"{name} = {figures[name]:.4f}")
        assert figures[name] == pytest.approx(100 - level, abs=1e-4)
        assert (figures[name] > LIMIT) == above
    assert figures["reset_pct"] < 1e-6


# Q errors put the larger value in larger()'s first argument, Q_N errors in its second.
@pytest.mark.parametrize("stub, levels", [
    ("dfrtn_stub_q_levels.sp", {"q_high": 0.95, "q_low": 0.03}),
    ("dfrtn_stub_q_n_levels.sp", {"q_n_high": 0.96, "q_n_low": 0.02}),
])
def test_worst_picks(tmp_path, stub, levels):
    figures = run_proof(tmp_path, stub)
    for name, expected in level_errors(**levels).items():
        assert figures[name] == pytest.approx(expected, abs=1e-4), name
    check_groups(figures)


def test_reset_error_reaches_worst(tmp_path):
    figures = run_proof(tmp_path, "dfrtn_stub_no_reset.sp")
    for name in ("reset_clk_low_pct", "reset_clk_high_pct", "released_clk_high_pct"):
        assert figures[name] == pytest.approx(100, abs=1e-4), name
    assert figures["capture_pct"] < 1e-6
    assert figures["hold_pct"] < 1e-6
    check_groups(figures)
    assert figures["worst_pct"] == pytest.approx(100, abs=1e-4)


def test_capture_after_holds_is_limited(tmp_path):
    figures = run_proof(tmp_path, "dfrtn_stub_weak_after_holds.sp")
    assert figures["after_holds_pct"] == pytest.approx(50, abs=1e-4)
    assert figures["hold_pct"] == pytest.approx(50, abs=1e-4)
    assert figures["worst_pct"] == pytest.approx(50, abs=1e-4)
    check_groups(figures)


def cut_first_measure(body):
    lines = body.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("meas tran"))
    lines[index] = lines[index][:len(lines[index]) // 2]
    return "\n".join(lines) + "\n"


def drop_worst_print(body):
    assert "\nprint worst_pct\n" in body
    return body.replace("\nprint worst_pct\n", "\n")


@pytest.mark.parametrize("stub, change, message", [
    ("dfrtn_stub_q_open.sp", None, "singular matrix"),
    ("dfrtn_stub_ideal.sp", cut_first_measure, "error"),
    ("dfrtn_stub_ideal.sp", drop_worst_print, "missing figures: worst_pct"),
])
def test_broken_input_raises(tmp_path, stub, change, message):
    body = DECK.read_text()
    if change is not None:
        print(f"changing the deck with {change.__name__}")
        body = change(body)
    with pytest.raises(ngspice.SpiceError, match=f"(?i){message}") as raised:
        run_proof(tmp_path, stub, body)
    print(raised.value)
    assert str(tmp_path / ngspice.DECK) in str(raised.value)
