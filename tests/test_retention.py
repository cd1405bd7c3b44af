"""Flip-flop and toggle bit retention decks and fast hot point tests"""

import os
import re
import subprocess
import sys

import pytest

from adtally import fasthot, kit, ngspice
from conftest import CASES, ROOT
from test_dfrtn_proof import run_on_stub

DECK = ROOT / "benches" / "dfrtn_retention.sp"
TOGGLE_DECK = ROOT / "benches" / "tbit_retention.sp"
DECKS = [DECK, TOGGLE_DECK]
LIMIT = 10
HOLDS = ("high_one", "high_zero", "low_one", "low_zero")
GROUPS = {
    "hold_pct": [f"hold_{hold}_pct" for hold in HOLDS],
    "next_pct": [f"next_{hold}_pct" for hold in HOLDS],
}
FIGURES = [*(name for members in GROUPS.values() for name in members), *GROUPS]
STEPS = "steps.txt"


def run_deck(folder, stub, body=None, deck=DECK):
    return run_on_stub(folder, deck.read_text() if body is None else body, stub, FIGURES,
                       "retention")


def check_groups(figures):
    for group, members in GROUPS.items():
        larger = max(figures[name] for name in members)
        print(f"{group} = {figures[group]:.6g}, largest member {larger:.6g}")
        assert figures[group] == pytest.approx(larger, rel=1e-6, abs=1e-9)


def only_these(figures, expected):
    for name in GROUPS["hold_pct"] + GROUPS["next_pct"]:
        assert figures[name] == pytest.approx(expected.get(name, 0), abs=1e-3), name
    check_groups(figures)


def nanoseconds(word):
    return float(word.removesuffix("n"))


def edges(deck=DECK):
    return {name: nanoseconds(value)
            for name, value in re.findall(r"\b([ef]\d)=([\d.]+n)\b", deck.read_text())}


# Deck timing

@pytest.mark.parametrize("deck", DECKS, ids=lambda deck: deck.stem)
def test_windows_follow_the_edges(deck):
    edge = edges(deck)
    print(f"clock edges in ns: {edge}")

    # check the clock stops for 1 ms in each hold
    for start, stop in (("e1", "f1"), ("e2", "f2"), ("f3", "e4"), ("f4", "e5")):
        assert edge[stop] - edge[start] == pytest.approx(1e6), (start, stop)

    # check each measure window against the edges it belongs to
    windows = {name: (nanoseconds(start), nanoseconds(stop)) for name, start, stop in re.findall(
        r"(?m)^meas tran (\w+) (?:min|max) \S+ from=(\S+) to=(\S+)$", deck.read_text())}
    assert len(windows) == 32
    for number, hold in enumerate(HOLDS, start=1):
        captured, following = edge[f"e{number}"], edge[f"e{number + 1}"]
        for node in ("q", "q_n"):
            for extreme in ("min", "max"):
                held = windows[f"{node}_{extreme}_{hold}"]
                after = windows[f"{node}_{extreme}_next_{hold}"]
                assert held == pytest.approx((captured + 0.6, following)), hold
                assert after == pytest.approx((following + 0.6, following + 1)), hold


def test_ideal_stub_and_its_steps(tmp_path):
    body = DECK.read_text().replace(
        "\n.endc\n", f"\nset numdgt=15\nwrdata {STEPS} v(q)\n.endc\n")
    figures = run_deck(tmp_path, "dfrtn_stub_ideal.sp", body)
    for name in FIGURES:
        assert figures[name] < 1e-6, name

    # read the time points
    times = [float(line.split()[0]) * 1e9 for line in (tmp_path / STEPS).read_text().splitlines()]
    steps = list(zip(times, times[1:]))
    print(f"{len(times)} time points")

    def largest(start, stop):
        return max(after - before for before, after in steps if start <= before < stop)

    # check 1 us in the holds, 5 ps from 40 ps before each clock edge and around each data edge
    edge = edges()
    rising = [edge[f"e{number}"] for number in range(1, 6)]
    assert largest(0, times[-1]) <= 1000 * (1 + 1e-9)
    for name, at in edge.items():
        assert largest(at - 0.04, at + 0.6) <= 0.005 * (1 + 1e-6), name
    for at in rising[:4]:
        assert largest(at + 0.98, at + 1.2) <= 0.005 * (1 + 1e-6), at

    # Four 1 ms holds at 1 us give 4,000 points, and the pulse trains 1,344 corners.
    # The run is bounded at twice these to keep it cheap.
    assert len(times) <= 2 * (4000 + 1344)


# Stand-ins at and past the limit

@pytest.mark.parametrize("level, above", [(89, True), (91, False)])
def test_q_high_level_at_limit(tmp_path, level, above):
    figures = run_deck(tmp_path, f"dfrtn_stub_q_high_{level}.sp")
    error = 100 - level
    only_these(figures, {"hold_high_one_pct": error, "hold_low_one_pct": error,
                         "next_high_zero_pct": error, "next_low_zero_pct": error})
    for name in GROUPS:
        assert (figures[name] > LIMIT) == above, name


def test_weak_hold_goes_past_the_limit(tmp_path):
    print("a stored 1 that sags to 85 % while CLK is stopped low")
    figures = run_deck(tmp_path, "dfrtn_stub_weak_hold.sp")
    only_these(figures, {"hold_low_one_pct": 15})
    assert figures["hold_pct"] > LIMIT
    assert figures["next_pct"] < 1e-6


def test_dip_inside_a_hold_is_seen(tmp_path):
    print("Q_N dips to 70 % from 1.5 ms to 1.6 ms and is back before the hold ends")
    figures = run_deck(tmp_path, "dfrtn_stub_dip_mid_hold.sp")
    only_these(figures, {"hold_high_zero_pct": 30})
    assert figures["hold_pct"] > LIMIT


def test_lost_edge_after_the_last_hold(tmp_path):
    print("Q reaches only half the supply after the edge that ends the last hold")
    figures = run_deck(tmp_path, "dfrtn_stub_weak_after_holds.sp")
    only_these(figures, {"next_low_zero_pct": 50})
    assert figures["next_pct"] > LIMIT


def cut_first_measure(body):
    lines = body.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("meas tran"))
    lines[index] = lines[index][:len(lines[index]) // 2]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("stub, change, message", [
    ("dfrtn_stub_q_open.sp", None, "singular matrix"),
    ("dfrtn_stub_ideal.sp", cut_first_measure, "error"),
])
def test_broken_deck_raises(tmp_path, stub, change, message):
    body = DECK.read_text()
    if change is not None:
        print(f"changing the deck with {change.__name__}")
        body = change(body)
    with pytest.raises(ngspice.SpiceError, match=f"(?i){message}") as raised:
        run_deck(tmp_path, stub, body)
    print(raised.value)


# Toggle bit

def test_toggle_bit_ideal_stub_and_its_steps(tmp_path):
    body = TOGGLE_DECK.read_text().replace(
        "\n.endc\n", f"\nset numdgt=15\nwrdata {STEPS} v(q)\n.endc\n")
    figures = run_deck(tmp_path, "tbit_stub_ideal.sp", body)
    for name in FIGURES:
        assert figures[name] < 1e-6, name

    # check 1 us in the holds and 5 ps from 40 ps before each clock edge
    times = [float(line.split()[0]) * 1e9 for line in (tmp_path / STEPS).read_text().splitlines()]
    steps = list(zip(times, times[1:]))
    print(f"{len(times)} time points")
    assert max(after - before for before, after in steps) <= 1000 * (1 + 1e-9)
    for name, at in edges(TOGGLE_DECK).items():
        largest = max(after - before for before, after in steps if at - 0.04 <= before < at + 0.6)
        assert largest <= 0.005 * (1 + 1e-6), name


@pytest.mark.parametrize("level, above", [(89, True), (91, False)])
def test_toggle_bit_q_high_level_at_limit(tmp_path, level, above):
    figures = run_deck(tmp_path, f"tbit_stub_q_high_{level}.sp", deck=TOGGLE_DECK)
    error = 100 - level
    only_these(figures, {"hold_high_one_pct": error, "hold_low_one_pct": error,
                         "next_high_zero_pct": error, "next_low_zero_pct": error})
    for name in GROUPS:
        assert (figures[name] > LIMIT) == above, name


def test_toggle_bit_that_never_toggles_fails(tmp_path):
    print("a toggle bit whose D is Q, so Q stays 0 after the power-up reset")
    figures = run_deck(tmp_path, "tbit_stub_holds_q.sp", deck=TOGGLE_DECK)
    for hold in ("high_one", "low_one"):
        assert figures[f"hold_{hold}_pct"] == pytest.approx(100, abs=1e-3), hold
    for hold in ("high_zero", "low_zero"):
        assert figures[f"next_{hold}_pct"] == pytest.approx(100, abs=1e-3), hold
    check_groups(figures)
    assert figures["hold_pct"] > LIMIT and figures["next_pct"] > LIMIT


def test_toggle_bit_deck_on_the_flip_flop_fails(tmp_path):
    with pytest.raises(ngspice.SpiceError, match="(?i)unknown subckt|singular|error") as raised:
        run_deck(tmp_path, "dfrtn_stub_ideal.sp", deck=TOGGLE_DECK)
    print(raised.value)


# Fast hot point

def signoff_header(vdd=1.32, temp=125, moslv="mos_tt", extra=""):
    """A header laid out as sign-off writes it for a command bench"""
    models = kit.root() / "libs.tech" / "ngspice" / "models"
    sections = [("MOSlv", moslv), ("MOShv", "mos_tt"), ("RES", "res_typ"), ("CAP", "cap_typ"),
                ("HBT", "hbt_typ"), ("DIO", "dio_tt")]
    lines = [f"* tt temp={temp} vdd={vdd}"]
    lines += [f".lib {models}/corner{name}.lib {section}" for name, section in sections if section]
    lines += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1 ", f".temp {temp}",
              f".param vdd={vdd}", extra]
    return "\n".join(lines) + "\n"


def test_fast_header_swaps_the_device_sections():
    header = fasthot.fast_header(signoff_header())
    print(header)
    sections = re.findall(r"(?m)^\.lib \S+/corner(\w+)\.lib (\w+)$", header)
    assert sections == [("MOSlv", "mos_ff"), ("MOShv", "mos_ff"), ("RES", "res_typ"),
                        ("CAP", "cap_typ"), ("HBT", "hbt_bcs"), ("DIO", "dio_ff")]
    assert ".temp 125\n" in header and ".param vdd=1.32\n" in header
    assert not header.startswith("*")


@pytest.mark.parametrize("header, message", [
    (signoff_header(vdd=1.2, temp=25), "at 1.2 V, 25 C, not 1.32 V, 125 C"),
    (signoff_header(vdd=1.32, temp=124), "at 1.32 V, 124 C"),
    (signoff_header(moslv=""), "loads cornerMOSlv.lib 0 times"),
    (signoff_header(moslv="mos_tt_mismatch"), "loads mos_tt_mismatch, not a plain corner section"),
    (signoff_header(extra=".param vdd=1.32"), "sets vdd 2 times"),
    (signoff_header().replace(".temp 125", ".temp hot"), "the temperature to 'hot'"),
])
def test_fast_header_refuses(header, message):
    with pytest.raises(ngspice.SpiceError, match=re.escape(message)) as raised:
        fasthot.fast_header(header)
    print(raised.value)


def run_fasthot(folder, stub="dfrtn_stub_ideal.sp", header=None, deck=DECK, unset=()):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(signoff_header() if header is None else header)
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"),
                       SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(CASES / stub), SIGNOFF_DIR=str(folder))
    for name in unset:
        environment.pop(name)
    print(f"running the fast hot point on {stub}")
    result = subprocess.run([sys.executable, "-m", "adtally.fasthot", str(deck), "hold_pct",
                             "next_pct"], cwd=ROOT, env=environment, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    print(result.stdout, result.stderr, f"exit code {result.returncode}", sep="\n")
    printed = dict(re.findall(r"(?m)^(ff_\w+) = (\S+)$", result.stdout))
    return result, {name: float(value) for name, value in printed.items()}


def test_fast_hot_point_prints_its_figures(tmp_path):
    result, figures = run_fasthot(tmp_path)
    assert result.returncode == 0
    for name in FIGURES:
        assert figures[f"ff_{name}"] < 1e-6, name
    deck = (tmp_path / fasthot.FOLDER / ngspice.DECK).read_text()
    assert deck.count(" mos_ff\n") == 2 and ".param vdd=1.32\n" in deck
    assert f'.include "{CASES / "dfrtn_stub_ideal.sp"}"' in deck
    assert (tmp_path / "header.spice").read_text() == signoff_header()


@pytest.mark.parametrize("level, above", [(89, True), (91, False)])
def test_toggle_bit_fast_hot_point_at_limit(tmp_path, level, above):
    result, figures = run_fasthot(tmp_path, f"tbit_stub_q_high_{level}.sp", deck=TOGGLE_DECK)
    assert result.returncode == 0
    for name in ("ff_hold_pct", "ff_next_pct"):
        assert figures[name] == pytest.approx(100 - level, abs=1e-3)
        assert (figures[name] > LIMIT) == above


@pytest.mark.parametrize("level, above", [(89, True), (91, False)])
def test_fast_hot_point_at_limit(tmp_path, level, above):
    result, figures = run_fasthot(tmp_path, f"dfrtn_stub_q_high_{level}.sp")
    assert result.returncode == 0
    for name in ("ff_hold_pct", "ff_next_pct"):
        assert figures[name] == pytest.approx(100 - level, abs=1e-3)
        assert (figures[name] > LIMIT) == above


def drop_next_print(folder):
    text = DECK.read_text()
    line = next(line for line in text.splitlines() if line.startswith("print next_"))
    deck = folder / "no_next.sp"
    deck.write_text(text.replace(line + "\n", ""))
    return deck


@pytest.mark.parametrize("case, message", [
    ({"unset": ["SIGNOFF_HEADER"]}, "SIGNOFF_HEADER not set"),
    ({"header": signoff_header(vdd=1.2, temp=25)}, "not 1.32 V, 125 C"),
    ({"header": "* garbled\n.lib x\n"}, "sets vdd 0 times"),
    ({"stub": "dfrtn_stub_q_open.sp"}, "singular matrix"),
    ({"stub": "no_such_stub.sp"}, "ngspice exited with code 1"),
    ({"deck": drop_next_print}, "missing figures: next_pct"),
])
def test_fast_hot_point_fails(tmp_path, case, message):
    if "deck" in case:
        case = dict(case, deck=case["deck"](tmp_path))
    result, figures = run_fasthot(tmp_path / "run", **case)
    assert result.returncode == 1
    assert message in result.stderr
    assert not figures
