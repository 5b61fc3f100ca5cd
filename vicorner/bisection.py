"""Bisection on a fixed lattice, pass end high."""

import math
from dataclasses import dataclass, field

LATTICE_PS = 0.25
HALF_WIDTH_PS = 1000.0
DOUBLINGS = 3
SEED_WINDOW_PS = 64.0       # either side of a seeded value

# seed windows, from replaying the bisection on measured tables (runs/bench_tt_025C_1v80.md)
PLANE_WINDOW_PS = 4.0       # predicted from the row before and the value before
ROW_WINDOW_PS = 32.0        # first row, the value before plus its step
COLUMN_WINDOW_PS = 64.0     # first column, the value of the row before
NARROW_WINDOW_PS = 8.0      # a value predicted by a table or a fit
SAMPLE_WINDOW_PS = 0.25     # a value the committed Liberty sample holds at the same point


class NotBracketed(RuntimeError):
    def __init__(self, message="bisection not bracketed", trials=()):
        super().__init__(message)
        self.trials = list(trials)


class EmptyBound(RuntimeError):
    """No lattice value lies within the bound of a value."""


@dataclass
class Result:
    value_ps: float             # the pass end of the last interval
    fail_ps: float              # the fail end of the last interval
    half_width_ps: float        # bracket half width T the runs were timed for
    steps: int                  # runs inside the bracket
    runs: int                   # all runs, bracket ends included
    trials: list = field(default_factory=list)

    @property
    def bracket_ps(self):
        return self.value_ps - self.fail_ps


def steps_for(width_ps, lattice_ps=LATTICE_PS):
    """Runs needed to close a bracket of this width down to one lattice step."""
    return max(0, math.ceil(math.log2(round(width_ps / lattice_ps))))


def bisect(passes, lattice_ps=LATTICE_PS, half_width_ps=HALF_WIDTH_PS, doublings=DOUBLINGS, seed_ps=None,
           offset_ps=0.0, window_ps=SEED_WINDOW_PS):
    """The least lattice value at which passes(value_ps, half_width_ps) is true.

    passes is called with the bracket's half width too, because the stimulus
    is timed for it. The first bracket is [-T, +T]; an end that does not hold
    doubles T, at most doublings times. A seeded bracket starts window_ps
    either side of seed_ps, inside [-T, +T], and widens on the lattice until
    both ends hold.
    offset_ps shifts the whole lattice, which the resolution measurement uses.
    """
    trials = []

    def run(point, half):
        outcome = bool(passes(offset_ps + point * lattice_ps, half * lattice_ps))
        trials.append((offset_ps + point * lattice_ps, half * lattice_ps, outcome))
        return outcome

    half = int(round(half_width_ps / lattice_ps))
    if seed_ps is not None:
        found = seeded(run, int(round((seed_ps - offset_ps) / lattice_ps)), half,
                       max(1, int(round(window_ps / lattice_ps))))
        if found is not None:
            low, high = found
            return close(run, low, high, half, lattice_ps, offset_ps, trials)
    for attempt in range(doublings + 1):
        if run(half, half) and not run(-half, half):
            return close(run, -half, half, half, lattice_ps, offset_ps, trials)
        if attempt < doublings:
            half *= 2
    raise NotBracketed(trials=trials)


def seeded(run, centre, half, width):
    centre = max(-half, min(half, centre))
    high = min(half, centre + width)
    low = max(-half, centre - width)
    low_fails = False
    while not run(high, half):
        if high >= half:
            return None
        low, low_fails = high, True
        width *= 2
        high = min(half, centre + width)
    if not low_fails:
        while run(low, half):
            if low <= -half:
                return None
            high = low
            width *= 2
            low = max(-half, centre - width)
    return low, high


def close(run, low, high, half, lattice_ps, offset_ps, trials):
    bracket_runs = len(trials)
    while high - low > 1:
        middle = (low + high) // 2
        if run(middle, half):
            high = middle
        else:
            low = middle
    return Result(offset_ps + high * lattice_ps, offset_ps + low * lattice_ps, half * lattice_ps,
                  len(trials) - bracket_runs, len(trials), trials)


def seed_for(table, row, column):
    """(seed_ps, window_ps) for table[row][column] from the values found before it, or (None, None).

    Rows are clock slews and columns data slews, both in index order, and a
    value not found is None. Inside the table the seed is the value before plus
    the step that the row before took between the same columns.
    """
    def known(i, j):
        return i >= 0 and j >= 0 and table[i][j] is not None

    if known(row, column - 1) and known(row - 1, column) and known(row - 1, column - 1):
        return table[row][column - 1] + table[row - 1][column] - table[row - 1][column - 1], PLANE_WINDOW_PS
    if known(row - 1, column):
        return table[row - 1][column], COLUMN_WINDOW_PS
    if known(row, column - 1) and known(row, column - 2):
        return 2 * table[row][column - 1] - table[row][column - 2], ROW_WINDOW_PS
    if known(row, column - 1):
        return table[row][column - 1], ROW_WINDOW_PS
    return None, None


def predict(positions, values, at):
    """(seed_ps, window_ps) for the next value of a sequence, from the values before it.

    Two values give a straight-line prediction and a narrow window, one value
    a wide window around it, and none no seed.
    """
    known = [(position, value) for position, value in zip(positions, values) if value is not None]
    if len(known) >= 2:
        (x0, y0), (x1, y1) = known[-2], known[-1]
        if x1 != x0:
            return y1 + (y1 - y0) * (at - x1) / (x1 - x0), NARROW_WINDOW_PS
    if known:
        return known[-1][1], SEED_WINDOW_PS
    return None, SEED_WINDOW_PS


def bounds(verdicts):
    """(lowest, highest) position of the pass boundary that verdicts at decreasing values allow.

    Position p means values[p] < boundary <= values[p - 1], so 0 lies above
    every value and len(verdicts) at or below the last. A verdict is True
    (passed), False or None (not run).
    """
    passed = [position for position, verdict in enumerate(verdicts) if verdict is True]
    failed = [position for position, verdict in enumerate(verdicts) if verdict is False]
    return (max(passed) + 1 if passed else 0), (min(failed) if failed else len(verdicts))


def place(verdicts):
    """The position of the pass boundary (see bounds), or None.

    None stands where two positions remain open, and where a pass lies
    below a fail, which no monotone criterion gives.
    """
    lowest, highest = bounds(verdicts)
    return lowest if lowest == highest else None


def allowed(expected_ns, limit, lattice_ps=LATTICE_PS):
    """(lowest, highest) lattice value in ns whose distance from expected_ns is within limit(value).

    The values inside form one run of lattice points around the expected one.
    """
    def inside(step):
        value = step * lattice_ps / 1e3
        return abs(expected_ns - value) <= limit(value) + 1e-12

    centre = round(expected_ns * 1e3 / lattice_ps)
    if not inside(centre):
        raise EmptyBound(f"no lattice value lies within the bound of {expected_ns:.5f} ns")
    high = low = centre
    while inside(high + 1):
        high += 1
    while inside(low - 1):
        low -= 1
    return round(low * lattice_ps / 1e3, 9), round(high * lattice_ps / 1e3, 9)


ABOVE = "fails at the upper end of its bound"
BELOW = "passes a lattice step below the lower end of its bound"


def end_verdict(found, error):
    """(passed, reason) of one point decided at its ends.

    Only the two ends decide. A run anywhere that could not be simulated
    fails the point.
    """
    if error or found is None:
        return False, error or "no verdict"
    verdicts = found["verdicts"]
    if not verdicts[0]:
        return False, ABOVE
    if verdicts[-1]:
        return False, BELOW
    return True, ""


def among(passes_at, count, first=(), verdicts=None):
    """Verdicts at count decreasing values, enough to place the pass boundary among them.

    passes_at(position) runs the criterion at the value in that position. The
    positions in first run in that order, then the open range is bisected. A
    run whose outcome the verdicts so far imply is skipped. verdicts, if
    given, is filled in place, so the caller keeps those found before a run
    raises.
    """
    verdicts = [None] * count if verdicts is None else verdicts
    waiting = list(first)
    while True:
        lowest, highest = bounds(verdicts)
        if lowest >= highest:
            return verdicts
        waiting = [position for position in waiting if lowest <= position < highest]
        position = waiting.pop(0) if waiting else (lowest + highest) // 2
        verdicts[position] = bool(passes_at(position))
