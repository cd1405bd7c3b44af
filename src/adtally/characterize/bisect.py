"""Bisection over a fixed count of steps

The search keeps a bracket whose one end passes and whose other end fails. It
never returns a bound it has not seen pass: an end that fails where it must pass
is an error, and an edge beyond the far end is returned as that end with
`beyond = True`, so a caller can say "at least".
"""

from dataclasses import dataclass
import math


class BisectError(RuntimeError):
    pass


@dataclass(frozen=True)
class Edge:
    passing: float      # the last value seen to pass
    failing: float      # the nearest value seen to fail (the far end when beyond)
    beyond: bool        # every value up to the far end passed
    runs: int           # calls of the pass/fail function


def bisect(passes, good, bad, steps, log=False, name="search"):
    """The edge between `good` (must pass) and `bad`, in at most `steps` + 2 calls

    `good` and `bad` may be in either order. With log=True the midpoints are
    geometric, for a range of slews over decades; both ends must then be positive.
    """
    if steps < 1:
        raise BisectError(f"{name}: a bisection needs at least one step, not {steps}")
    if good == bad:
        raise BisectError(f"{name}: the range {good} to {bad} is empty")
    if log and (good <= 0 or bad <= 0):
        raise BisectError(f"{name}: a geometric bisection needs positive ends, not {good} and {bad}")
    runs = 0

    def judge(value):
        nonlocal runs
        runs += 1
        verdict = passes(value)
        if verdict not in (True, False):
            raise BisectError(f"{name}: the test at {value:g} gave {verdict!r}, not a pass or a fail")
        return verdict

    if not judge(good):
        raise BisectError(f"{name}: fails at {good:g}, the end of the range that must pass")
    if judge(bad):
        return Edge(bad, bad, True, runs)
    for _ in range(steps):
        middle = math.sqrt(good * bad) if log else (good + bad) / 2
        if judge(middle):
            good = middle
        else:
            bad = middle
    return Edge(good, bad, False, runs)
