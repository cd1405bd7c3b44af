"""Counted bisection tests"""

import pytest

from adtally.characterize.bisect import BisectError, bisect

FAST, SLOW, STEPS = 0.05, 20.0, 8
RESOLUTION = (SLOW / FAST) ** (1 / 2 ** STEPS)


def below(edge):
    return lambda value: value < edge


def above(edge):
    return lambda value: value > edge


@pytest.mark.parametrize("passes, good, bad, edge", [
    (below(19.9), FAST, SLOW, 19.9),
    (above(0.0502), SLOW, FAST, 0.0502),
], ids=["good below bad", "good above bad"])
def test_edge_just_inside(passes, good, bad, edge):
    found = bisect(passes, good, bad, STEPS, log=True)
    print(f"edge {edge} from {good} towards {bad}: {found}")
    assert not found.beyond
    assert found.runs == STEPS + 2
    assert min(found.passing, found.failing) <= edge <= max(found.passing, found.failing)
    assert passes(found.passing) and not passes(found.failing)
    assert max(found.passing, found.failing) / min(found.passing, found.failing) == (
        pytest.approx(RESOLUTION, rel=1e-9))


@pytest.mark.parametrize("passes, good, bad", [
    (below(20.1), FAST, SLOW),
    (above(0.0498), SLOW, FAST),
], ids=["good below bad", "good above bad"])
def test_edge_just_past(passes, good, bad):
    found = bisect(passes, good, bad, STEPS, log=True)
    print(f"edge past {bad}: {found}")
    assert found.beyond
    assert found.passing == found.failing == bad
    assert found.runs == 2


@pytest.mark.parametrize("good, bad", [(FAST, SLOW), (SLOW, FAST)],
                         ids=["good below bad", "good above bad"])
def test_never_passing_raises(good, bad):
    calls = []

    def fails(value):
        calls.append(value)
        return False

    with pytest.raises(BisectError, match="must pass") as raised:
        bisect(fails, good, bad, STEPS, log=True)
    print(raised.value)
    assert calls == [good]


def test_stepped_search_matches_the_callback_form():
    from adtally.characterize.bisect import Search
    search = Search(0.6, -0.3, STEPS)
    while (value := search.value()) is not None:
        search.judge(value > 0.1234)
    assert search.edge() == bisect(lambda value: value > 0.1234, 0.6, -0.3, STEPS)
    assert search.edge().failing < 0.1234 < search.edge().passing


def test_stepped_search_refuses_a_verdict_after_its_end_or_a_non_boolean():
    from adtally.characterize.bisect import Search
    search = Search(0.6, -0.3, 1)
    with pytest.raises(BisectError, match="not a pass or a fail"):
        search.judge(None)
    search.judge(True)
    search.judge(False)
    search.judge(True)
    with pytest.raises(BisectError, match="after it ended"):
        search.judge(True)
    with pytest.raises(BisectError, match="before it ended"):
        Search(0.6, -0.3, 1).edge()


# --- bracketed secant search ---------------------------------------------------

from adtally.characterize.bisect import SATURATED, Secant  # noqa: E402

GOOD, BAD = 0.6, -0.3                       # a setup range at tt, ns
TOLERANCE = (GOOD - BAD) / 2 ** STEPS       # what 8 halvings reach


def trial(edge, slope=4.0, offset=0.0):
    """A stand-in that works at and above `edge`, its margin a clipped line through it"""
    def margin(value):
        return max(-0.5, min(0.5, slope * (edge - value))) - offset
    return margin


def secant(margin, good=GOOD, bad=BAD, tolerance=TOLERANCE, guess=None):
    search = Secant(good, bad, tolerance, guess)
    tried = []
    while (value := search.value()) is not None:
        tried.append(value)
        found = margin(value)
        search.judge(found < 0, found)
    print(f"tried {[round(value, 5) for value in tried]}: {search.edge()}")
    return search.edge(), tried


def test_secant_edge_exactly_on_a_step():
    # both ends sit at the rails, so the first inner value is the midpoint
    edge = (GOOD + BAD) / 2
    found, tried = secant(trial(edge, offset=1e-12))
    assert tried[2] == edge
    assert found.passing == edge
    assert trial(edge, offset=1e-12)(found.failing) > 0
    assert 0 < found.passing - found.failing <= TOLERANCE * (1 + 1e-9)
    assert found.runs < STEPS + 2


def test_secant_edge_just_past_a_step():
    edge = (GOOD + BAD) / 2 + 1e-6
    found, tried = secant(trial(edge))
    assert tried[2] < edge
    assert found.failing <= edge <= found.passing
    assert found.passing - found.failing <= TOLERANCE * (1 + 1e-9)


@pytest.mark.parametrize("edge", [0.1234, -0.2, 0.55, 0.0, -0.29])
def test_secant_ends_within_the_bisection_resolution(edge):
    found, _ = secant(trial(edge))
    old = bisect(lambda value: trial(edge)(value) < 0, GOOD, BAD, STEPS)
    assert found.failing <= edge <= found.passing
    assert abs(found.passing - old.passing) <= TOLERANCE
    assert found.runs <= old.runs


@pytest.mark.parametrize("good, bad", [(GOOD, BAD), (BAD, GOOD)],
                         ids=["good above bad", "good below bad"])
def test_secant_bad_end_just_past_the_edge(good, bad):
    direction = 1 if bad > good else -1
    edge = bad + direction * 1e-6

    def margin(value):
        return max(-0.5, min(0.5, 4 * direction * (value - edge))) - 1e-12
    found, tried = secant(margin, good, bad)
    assert found.beyond and found.passing == bad and found.runs == 2
    assert tried == [good, bad]


@pytest.mark.parametrize("guess", [0.30, 0.13, 0.1234, 0.05, -0.25])
def test_secant_from_a_guess_on_either_side(guess):
    edge = 0.1234
    found, tried = secant(trial(edge, slope=2.0), guess=guess)
    assert tried[1] == pytest.approx(guess)
    assert found.failing <= edge <= found.passing
    assert found.passing - found.failing <= TOLERANCE * (1 + 1e-9)


def test_secant_from_a_guess_that_passes_to_the_bad_end():
    found, tried = secant(trial(BAD - 0.01), guess=0.0)
    assert found.beyond and tried[-1] == BAD


def test_secant_that_never_settles_fails_at_the_good_end():
    # the output stays between the rails, so even the ample margin fails
    with pytest.raises(BisectError, match="must pass"):
        secant(lambda value: 0.2)


@pytest.mark.parametrize("margin", [float("nan"), float("inf"), None, True, "0.1"])
def test_secant_refuses_a_garbled_margin(margin):
    search = Secant(GOOD, BAD, TOLERANCE)
    with pytest.raises(BisectError, match="margin"):
        search.judge(True, margin)


@pytest.mark.parametrize("passed, margin", [(True, 0.01), (False, -0.01), (True, 0.0)])
def test_secant_refuses_a_verdict_against_its_margin(passed, margin):
    search = Secant(GOOD, BAD, TOLERANCE)
    with pytest.raises(BisectError, match="margin"):
        search.judge(passed, margin)


def test_secant_refuses_a_bad_range_tolerance_or_guess():
    with pytest.raises(BisectError, match="empty"):
        Secant(0.1, 0.1, TOLERANCE)
    with pytest.raises(BisectError, match="tolerance"):
        Secant(GOOD, BAD, GOOD - BAD)
    with pytest.raises(BisectError, match="tolerance"):
        Secant(GOOD, BAD, 0)
    with pytest.raises(BisectError, match="start from"):
        Secant(GOOD, BAD, TOLERANCE, guess=float("nan"))
    search = Secant(GOOD, BAD, TOLERANCE)
    search.judge(True, -0.5)
    with pytest.raises(BisectError, match="aimed after"):
        search.aim(0.1)


def test_secant_on_a_steep_trial_takes_midpoints():
    # a margin that jumps from rail to rail gives the line nothing to go by
    def margin(value):
        return -SATURATED - 0.01 if value >= 0.1234 else SATURATED + 0.01
    found, tried = secant(margin)
    old = bisect(lambda value: margin(value) < 0, GOOD, BAD, STEPS)
    assert tried == [GOOD, BAD] + [value for value in tried[2:]]
    assert found.passing == old.passing and found.failing == old.failing
    assert found.runs == old.runs


def test_secant_run_limit_is_the_midpoint_bound():
    search = Secant(GOOD, BAD, TOLERANCE)
    assert search.limit == 2 + 2 * STEPS
    search.aim(0.1)
    assert search.limit == 2 + 3 * STEPS


def test_secant_refuses_a_verdict_after_its_end_or_a_non_boolean():
    search = Secant(GOOD, BAD, TOLERANCE)
    with pytest.raises(BisectError, match="before it ended"):
        search.edge()
    with pytest.raises(BisectError, match="not a pass or a fail"):
        search.judge(None, -0.1)
    search.judge(True, -0.5)
    search.judge(True, -0.5)        # the bad end passes, so the search ends
    assert search.edge().beyond
    with pytest.raises(BisectError, match="after it ended"):
        search.judge(True, -0.5)
