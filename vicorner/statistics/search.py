"""Ordered search of a population's tail: a model of the setup on z picks which points to simulate next."""

import math
import numbers
from dataclasses import dataclass, field

import numpy as np

from . import sigma

SIGMAS = 3.0
START = 200
AUDIT = 50
BATCH = 50
BUDGET = 1000
SPREADS = 3.0
AUDIT_SEED = 1001
BOUND_PS = 2.0
# values on the 0.25 ps lattice and their differences are exact, so this only absorbs rounding of model output
TOLERANCE_PS = 1e-9

BUDGET_EXHAUSTED = "budget exhausted"
TAIL_MOVING = "tail not converged"
NOT_BRACKETED = "bisection not bracketed"
NO_VALUE = "bisection failed"


class SearchError(ValueError):
    """A population, seed or plan that the search cannot take."""


def checked_whole(name, value, least):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < least:
        raise SearchError(f"{name} must be a whole number of at least {least}, not {value!r}")
    return int(value)


def checked_seed(seed):
    return checked_whole("a seed", seed, 0)


def ordinal(number):
    if number % 100 in (11, 12, 13):
        return f"{number}th"
    return f"{number}{ {1: 'st', 2: 'nd', 3: 'rd'}.get(number % 10, 'th')}"


@dataclass(frozen=True)
class Plan:
    """Sizes, seeds and limits of one search; the tail rank and its interval follow from the population."""
    population: int = sigma.POPULATION
    seed: int = 1
    start: int = START
    audit: int = AUDIT
    batch: int = BATCH
    budget: int = BUDGET
    bound_ps: float = BOUND_PS
    sigmas: float = SIGMAS
    audit_seed: int = AUDIT_SEED
    rank: int = field(init=False)
    low: int = field(init=False)
    high: int = field(init=False)
    interval_method: str = field(init=False)

    def __post_init__(self):
        checked_whole("the population", self.population, 1)
        checked_seed(self.seed)
        checked_seed(self.audit_seed)
        checked_whole("the start", self.start, 2)
        checked_whole("the audit", self.audit, 2)
        checked_whole("the batch", self.batch, 1)
        checked_whole("the budget", self.budget, 0)
        if not isinstance(self.bound_ps, numbers.Real) or not self.bound_ps > 0:
            raise SearchError(f"the bound B must be a positive number of ps, not {self.bound_ps!r}")
        if self.start + self.audit > self.population:
            raise SearchError(f"{self.start} start and {self.audit} audit points do not fit a population of "
                              f"{self.population:,}")
        try:
            ranks = sigma.search_ranks(self.sigmas, self.population)
        except sigma.SigmaError as exc:
            raise SearchError(str(exc)) from None
        for name, value in zip(("rank", "low", "high", "interval_method"), ranks):
            object.__setattr__(self, name, value)


def checked_population(z, plan):
    """z as an N by D array of finite numbers, N the plan's population; raises where it is not."""
    try:
        z = np.asarray(z, dtype=float)
    except (TypeError, ValueError) as exc:
        raise SearchError(f"the population is not an array of numbers ({exc})") from None
    if z.ndim != 2 or z.shape[1] < 1:
        raise SearchError(f"the population must hold one row of z a point, not an array of shape {z.shape}")
    if len(z) != plan.population:
        raise SearchError(f"the population holds {len(z):,} points where the plan gives {plan.population:,}")
    if not np.isfinite(z).all():
        raise SearchError(f"the population holds a value that is not finite "
                          f"(point {int(np.flatnonzero(~np.isfinite(z).all(axis=1))[0])})")
    return z


def population(dimensions, size, seed):
    """size points of D standard normals: point i is the i-th run of D normals of numpy's PCG64(seed)."""
    checked_whole("the population", size, 1)
    checked_whole("the dimensions", dimensions, 1)
    return np.random.Generator(np.random.PCG64(checked_seed(seed))).standard_normal((size, dimensions))


# choosing points

def highest(values, open_points, count):
    """Indices of the count open points of largest value, a tie going to the lower index."""
    candidates = np.flatnonzero(open_points)
    order = np.lexsort((candidates, -values[candidates]))
    return candidates[order[:count]]


def audit_points(size, count, seed, taken):
    """count points drawn without replacement, in the order drawn, from those not taken, with PCG64(seed)."""
    candidates = np.setdiff1d(np.arange(size), np.asarray(taken, dtype=int))
    if count > len(candidates):
        raise SearchError(f"{count} audit points do not fit the {len(candidates)} points left")
    return np.random.Generator(np.random.PCG64(seed)).choice(candidates, count, replace=False)


def ranked(values):
    """(index, value) pairs, worst first: the largest value first, a tie going to the lower index."""
    return sorted(values.items(), key=lambda pair: (-pair[1], pair[0]))


def worst(values, rank):
    """(index, value) of the rank-th worst, rank 1 the largest; None where fewer values are known."""
    if len(values) < rank:
        return None
    return ranked(values)[rank - 1]


# the stopping rule

def rule(values, open_predicted, spread, high, spreads=SPREADS):
    """(met, the high-th worst simulated setup, the largest open prediction plus the spreads).

    The rule is met when at least high setups are simulated and no open point
    has a prediction plus spreads times the residual spread above the high-th
    worst simulated one. An open point exactly there does not stop it.
    """
    top = float(np.max(open_predicted)) + spreads * spread if len(open_predicted) else -math.inf
    found = worst(values, high)
    if found is None or not math.isfinite(spread):
        return False, None if found is None else found[1], top
    return top <= found[1] + TOLERANCE_PS, found[1], top


def tail_moved(history):
    """How far the tail rank's setup moved over the last two batches, None where it was not known throughout."""
    last = history[-3:]
    if len(last) < 3 or any(value is None for value in last):
        return None
    return max(last) - min(last)


def squares(z):
    return np.hstack([z, z ** 2 - 1.0])


def default_regressor():
    """A sparse model, linear in each term of z and in its square.

    The setup of dfxtp_4 hangs on a few of its terms, which automatic
    relevance determination finds from a few dozen points, where least
    squares needs more points than terms. The squares carry a tail that
    stretches along one term.
    """
    from sklearn.linear_model import ARDRegression
    from sklearn.pipeline import make_pipeline
    from sklearn.preprocessing import FunctionTransformer
    return make_pipeline(FunctionTransformer(squares), ARDRegression())


def audit_figures(predicted, values, audit):
    """(residual spread, rank correlation, residuals) on the audit points that have a value.

    The spread is the root mean square of simulated less predicted, so an
    offset of the model counts in it.
    """
    chosen = [int(index) for index in audit if int(index) in values]
    residuals = [(index, values[index] - float(predicted[index])) for index in chosen]
    if len(chosen) < 2:
        return math.inf, math.nan, residuals
    spread = math.sqrt(sum(residual ** 2 for _, residual in residuals) / len(residuals))
    from scipy.stats import spearmanr
    simulated = [values[index] for index in chosen]
    guessed = [float(predicted[index]) for index in chosen]
    if len(set(simulated)) < 2 or len(set(guessed)) < 2:
        return spread, math.nan, residuals
    return spread, float(spearmanr(guessed, simulated).statistic), residuals


@dataclass
class Step:
    """The state after one batch and the model refitted on it."""
    batch: int
    points: int
    simulated: int
    tail_ps: float
    upper_ps: float
    top_ps: float
    spread_ps: float
    correlation: float
    above: int
    met: bool
    moved_ps: float


@dataclass
class Result:
    plan: Plan
    values: dict                                    # index: setup in ps, points that have one
    failed: dict                                    # index: reason, points whose bisection failed
    order: list                                     # (index, batch) in the order run, start batch 0, audit 1
    start: list
    audit: list
    steps: list
    residuals: list                                 # (index, simulated less predicted) on the audit points
    failures: list = field(default_factory=list)    # (kind, line)
    converged: bool = False

    @property
    def simulated(self):
        return len(self.order)

    @property
    def ordered(self):
        return sum(1 for _, batch in self.order if batch >= 2)

    @property
    def tail(self):
        """(index, setup) of the rank-th worst, or None."""
        return worst(self.values, self.plan.rank)

    @property
    def interval(self):
        """Setups at the upper and the lower rank of the interval, the smaller first; None where not simulated."""
        found = [worst(self.values, rank) for rank in (self.plan.high, self.plan.low)]
        return tuple(None if pair is None else pair[1] for pair in found)

    @property
    def passed(self):
        return self.converged and not self.failures


def search(z, simulate, plan, regressor=default_regressor, progress=None):
    """The rank-th worst setup of a population, simulating its points worst first by a model's prediction.

    simulate(indices, predicted) returns one (setup ps or None, error) pair
    for each index, predicted giving the model's setup at each, or None for
    the start and audit points. The start points (largest norm) and the
    audit points (drawn with a fixed seed from the rest) run first, in one
    call. A model of setup on z is then fitted to every point with a value
    except the audit ones, whose residuals measure its spread, and the open
    points of largest prediction run in batches until the rule is met with
    the tail rank's setup settled within B over the last two batches, or the
    budget of ordered points is spent. A point whose bisection fails keeps no
    value and fails the search, which still runs to its end.
    """
    z = checked_population(z, plan)
    size = len(z)
    values, failed, order = {}, {}, []
    open_points = np.ones(size, dtype=bool)
    history = []

    def run(groups, predicted):
        indices = [int(index) for chosen, _ in groups for index in chosen]
        found = list(simulate(indices, None if predicted is None else [float(predicted[i]) for i in indices]))
        if len(found) != len(indices):
            raise SearchError(f"{len(indices)} points were simulated and {len(found)} results came back")
        results = iter(found)
        for chosen, batch in groups:
            for index in chosen:
                value, error = next(results)
                index = int(index)
                open_points[index] = False
                order.append((index, batch))
                if value is None or not math.isfinite(value):
                    failed[index] = error or "no value"
                else:
                    values[index] = float(value)
            found_tail = worst(values, plan.rank)
            history.append(None if found_tail is None else found_tail[1])

    norms = np.linalg.norm(z, axis=1)
    start = highest(norms, open_points, plan.start)
    audit = audit_points(size, plan.audit, plan.audit_seed, start)
    audit_set = {int(index) for index in audit}
    run([(start, 0), (audit, 1)], None)

    steps, failures = [], []
    ordered, batch = 0, 2
    while True:
        train = [index for index in values if index not in audit_set]
        if len(train) < 2:
            raise SearchError(f"{len(train)} points outside the audit have a value, too few to fit a model")
        model = regressor().fit(z[train], np.array([values[index] for index in train]))
        predicted = np.asarray(model.predict(z), dtype=float)
        spread, correlation, residuals = audit_figures(predicted, values, audit)
        open_predicted = predicted[open_points]
        met, upper, top = rule(values, open_predicted, spread, plan.high)
        above = None if upper is None else int(np.sum(open_predicted + SPREADS * spread > upper + TOLERANCE_PS))
        moved = tail_moved(history)
        settled = moved is not None and moved <= plan.bound_ps + TOLERANCE_PS
        step = Step(batch - 1, sum(1 for _, number in order if number == batch - 1), len(order), history[-1], upper,
                    top, spread, correlation, above, met, moved)
        steps.append(step)
        if progress:
            progress(step)
        if met and settled:
            break
        if ordered >= plan.budget or not open_points.any():
            if not met:
                failures.append((BUDGET_EXHAUSTED, exhausted_line(plan, ordered, step)))
            if not settled:
                failures.append((TAIL_MOVING, moving_line(plan, moved)))
            break
        chosen = highest(predicted, open_points, min(plan.batch, plan.budget - ordered))
        run([(chosen, batch)], predicted)
        ordered += len(chosen)
        batch += 1

    failures += failed_lines(failed, len(order))
    return Result(plan, values, failed, order, [int(index) for index in start], [int(index) for index in audit],
                  steps, residuals, failures, converged=not any(kind in (BUDGET_EXHAUSTED, TAIL_MOVING)
                                                                 for kind, _ in failures))


def exhausted_line(plan, ordered, step):
    if step.upper_ps is None:
        return (f"{BUDGET_EXHAUSTED}: {ordered} of {plan.budget} points simulated in predicted order, and only "
                f"{step.simulated} setups known where the rule needs the {ordinal(plan.high)} worst")
    return (f"{BUDGET_EXHAUSTED}: {ordered} of {plan.budget} points simulated in predicted order, and "
            f"{step.above} unsimulated points are still predicted, plus {SPREADS:g} residual spreads of "
            f"{step.spread_ps:.2f} ps, above the {ordinal(plan.high)} worst simulated setup, {step.upper_ps:.2f} ps")


def moving_line(plan, moved):
    if moved is None:
        return (f"{TAIL_MOVING}: the {ordinal(plan.rank)} worst setup was not known after each of the last two "
                "batches")
    return (f"{TAIL_MOVING}: the {ordinal(plan.rank)} worst setup moved {moved:.2f} ps over the last two batches, "
            f"more than B = {plan.bound_ps:g} ps")


def failed_lines(failed, simulated):
    """One line for the points that were not bracketed and one for those that failed otherwise."""
    lines = []
    for kind, chosen in ((NOT_BRACKETED, {index: reason for index, reason in failed.items()
                                          if NOT_BRACKETED in reason}),
                         (NO_VALUE, {index: reason for index, reason in failed.items()
                                     if NOT_BRACKETED not in reason})):
        if chosen:
            where = "; ".join(f"point {index} ({reason})" for index, reason in sorted(chosen.items()))
            lines.append((kind, f"{kind}: {len(chosen)} of {simulated} simulated points have no value: {where}"))
    return lines
