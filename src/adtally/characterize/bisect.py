"""Counted bisection"""

from dataclasses import dataclass
import math


class BisectError(RuntimeError):
    pass


@dataclass(frozen=True)
class Edge:
    passing: float      # the last value seen to pass
    failing: float      # the nearest value seen to fail, or the far end when beyond
    beyond: bool        # the far end passed too, so the edge lies past the range
    runs: int


class Search:
    """One bisection, stepped from outside so that many can share each simulation round

    The end `good` must pass and is tried first, then `bad`, then `steps` midpoints.
    The ends may be in either order. A search never reports a bound it has not seen
    pass: a failing `good` end is an error, and a passing `bad` end ends the search
    with `beyond` set.
    """

    def __init__(self, good, bad, steps, log=False, name="search"):
        if steps < 1:
            raise BisectError(f"{name}: a bisection needs at least one step, not {steps}")
        if good == bad:
            raise BisectError(f"{name}: the range {good:g} to {bad:g} is empty")
        if log and (good <= 0 or bad <= 0):
            raise BisectError(f"{name}: a geometric bisection needs positive ends, "
                              f"not {good:g} and {bad:g}")
        self.name = name
        self.good = good
        self.bad = bad
        self.log = log
        self.steps_left = steps
        self.runs = 0
        self.stage = "good"
        self.result = None

    def value(self):
        """The value to try next, or None once the search has ended"""
        if self.result is not None:
            return None
        if self.stage == "good":
            return self.good
        if self.stage == "bad":
            return self.bad
        if self.log:
            return math.sqrt(self.good * self.bad)
        return (self.good + self.bad) / 2

    def judge(self, passed):
        value = self.value()
        if value is None:
            raise BisectError(f"{self.name}: judged after it ended")
        if passed not in (True, False):
            raise BisectError(f"{self.name}: the test at {value:g} gave {passed!r}, "
                              "not a pass or a fail")
        self.runs += 1

        # ends first
        if self.stage == "good":
            if not passed:
                raise BisectError(f"{self.name}: fails at {value:g}, "
                                  "the end of the range that must pass")
            self.stage = "bad"
            return
        if self.stage == "bad":
            if passed:
                self.result = Edge(self.bad, self.bad, True, self.runs)
                return
            self.stage = "middle"
            return

        # then halve the bracket
        if passed:
            self.good = value
        else:
            self.bad = value
        self.steps_left -= 1
        if self.steps_left == 0:
            self.result = Edge(self.good, self.bad, False, self.runs)

    def edge(self):
        if self.result is None:
            raise BisectError(f"{self.name}: asked for its edge before it ended")
        return self.result


def bisect(passes, good, bad, steps, log=False, name="search"):
    """The edge between `good` (must pass) and `bad`, in at most `steps` + 2 calls"""
    search = Search(good, bad, steps, log, name)
    while (value := search.value()) is not None:
        search.judge(passes(value))
    return search.edge()
