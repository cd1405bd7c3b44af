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
