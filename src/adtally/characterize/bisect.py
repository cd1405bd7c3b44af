"""Counted bisection"""

from dataclasses import dataclass
import math


class BisectError(RuntimeError):
    pass


def _tried(search, passed):
    """The value a verdict is for, refusing a verdict after the end or one that is no boolean"""
    value = search.value()
    if value is None:
        raise BisectError(f"{search.name}: judged after it ended")
    if passed not in (True, False):
        raise BisectError(f"{search.name}: the test at {value:g} gave {passed!r}, "
                          "not a pass or a fail")
    return value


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
        value = _tried(self, passed)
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



# a margin this close to a full swing is an output at its rail, which says nothing of the edge
SATURATED = 0.45


class Secant:
    """A bracketed search on a trial's margin, stepped from outside like `Search`

    Each trial gives a verdict and a margin, normalised to the supply, that is below zero
    exactly when the trial works. `good` is tried first and must pass, then `bad`, or
    `guess` when one is given, from which the search steps outward, one tolerance and then
    in doubling steps, until it has a failing and a passing value besides the good end.
    A guess that lies within one tolerance on the passing side of the edge thus ends the
    search in three runs. Each further value is the
    root of the straight line through the margins of the bracket's ends, kept at least
    `tolerance` from either end. The midpoint is taken instead when an end's margin sits
    at a rail, or when the root before did not halve the bracket. The search ends once its
    bracket is no wider than `tolerance`; a passing `bad` ends it with `beyond` set. Past
    the run count that these rules allow on a monotonic trial it fails.
    """

    def __init__(self, good, bad, tolerance, guess=None, name="search"):
        if good == bad:
            raise BisectError(f"{name}: the range {good:g} to {bad:g} is empty")
        if not 0 < tolerance < abs(bad - good):
            raise BisectError(f"{name}: a tolerance of {tolerance:g} does not fit the range "
                              f"{good:g} to {bad:g}")
        self.name = name
        self.good, self.bad = good, bad
        self.toward = 1 if bad > good else -1
        self.tolerance = tolerance
        self.passing = None         # (value, margin) nearest the edge
        self.failing = None
        self.step = tolerance       # outward from the guess, doubled each time
        self.last = "end"
        self.trials = []
        self.runs = 0
        self.result = None
        self.next = good
        self.guess = None
        self.aim(guess)

    def aim(self, guess):
        """Start from `guess` after the good end; None searches from the bad end"""
        if self.runs:
            raise BisectError(f"{self.name}: aimed after its first run")
        if guess is not None and (isinstance(guess, bool) or not math.isfinite(guess)):
            raise BisectError(f"{self.name}: cannot start from {guess!r}")
        self.guess = None if guess is None else self._inside(guess, self.good, self.bad)
        halvings = math.ceil(math.log2(abs(self.bad - self.good) / self.tolerance))
        self.limit = 2 + 2 * halvings + (halvings if guess is not None else 0)

    def _inside(self, value, one_end, other_end):
        """`value` kept at least one tolerance inside the span between two values"""
        low, high = sorted((one_end, other_end))
        if high - low <= 2 * self.tolerance:
            return (low + high) / 2
        return min(max(value, low + self.tolerance), high - self.tolerance)

    def value(self):
        """The value to try next, or None once the search has ended"""
        return None if self.result is not None else self.next

    def judge(self, passed, margin):
        value = _tried(self, passed)
        if isinstance(margin, bool) or not isinstance(margin, (int, float)) or \
                not math.isfinite(margin):
            raise BisectError(f"{self.name}: the test at {value:g} gave the margin {margin!r}")
        if (margin < 0) != passed:
            raise BisectError(f"{self.name}: the test at {value:g} "
                              f"{'passed' if passed else 'failed'} with a margin of {margin:g}")
        self.runs += 1
        self.trials.append((value, margin))
        if self.runs > self.limit:
            raise BisectError(f"{self.name}: no edge within {self.tolerance:g} "
                              f"after {self.limit} runs")

        # the good end first
        if self.runs == 1:
            if not passed:
                raise BisectError(f"{self.name}: fails at {value:g}, the end of the range "
                                  "that must pass")
            self.passing = (value, margin)
            self.next = self.bad if self.guess is None else self.guess
            return
        if passed and value == self.bad:
            self.result = Edge(self.bad, self.bad, True, self.runs)
            return

        # narrow the bracket
        before = self.width()
        if passed:
            self.passing = (value, margin)
        else:
            self.failing = (value, margin)
        self.next = self._choose(before)

    def width(self):
        if self.passing is None or self.failing is None:
            return None
        return abs(self.failing[0] - self.passing[0])

    def _outward(self, start, direction, stop):
        """The next outward step from `start`, never past `stop`

        The step doubles each time. Where the last two trials lie on one side of the edge
        with margins off the rails, the line through them is followed instead, to one
        tolerance past its root. The good end is never one of them, because its margin is
        that of a trial far from the edge.
        """
        step = self.step
        self.step *= 2
        (x_0, m_0), (x_1, m_1) = self.trials[-2:]
        if len(self.trials) > 2 and x_0 != x_1 and abs(m_0) < SATURATED and \
                abs(m_1) < SATURATED:
            root = x_1 - m_1 * (x_1 - x_0) / (m_1 - m_0) if m_1 != m_0 else None
            if root is not None and direction * (root - start) > 0:
                step = direction * (root - start) + self.tolerance
        value = start + direction * step
        return stop if direction * (value - stop) >= 0 else value

    def _choose(self, before):
        # step away from a passing guess until a trial fails
        if self.failing is None:
            return self._outward(self.passing[0], self.toward, self.bad)

        width = self.width()
        if width <= self.tolerance * (1 + 1e-9):
            self.result = Edge(self.passing[0], self.failing[0], False, self.runs)
            return None
        (x_pass, m_pass), (x_fail, m_fail) = self.passing, self.failing
        middle = (x_pass + x_fail) / 2

        # step back from a failing guess until a trial passes
        if self.guess is not None and x_pass == self.good:
            value = self._outward(x_fail, -self.toward, middle)
            return middle if -self.toward * (value - middle) >= 0 else value

        # take the root of the line, or the midpoint where the line says little
        halved = before is None or width <= before / 2
        rails = abs(m_pass) >= SATURATED or abs(m_fail) >= SATURATED
        if rails or (self.last == "root" and not halved):
            self.last = "middle"
            return middle
        self.last = "root"
        root = x_pass + (x_fail - x_pass) * m_pass / (m_pass - m_fail)
        return self._inside(root, x_pass, x_fail)

    def edge(self):
        if self.result is None:
            raise BisectError(f"{self.name}: asked for its edge before it ended")
        return self.result
