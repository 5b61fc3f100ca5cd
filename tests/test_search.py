import math

import numpy as np
import pytest

from vicorner.statistics import search
from vicorner.statistics.search import BUDGET_EXHAUSTED, NO_VALUE, NOT_BRACKETED, TAIL_MOVING

LATTICE_PS = 0.25
SMALL = dict(population=2000, seed=7, start=20, audit=10, batch=10, budget=60)


def analytic(function, lattice=None):
    """A stand-in for the bisections: the setup of each point from a function of its z."""
    def simulate(z):
        def run(indices, predicted):
            found = function(z[indices])
            if lattice:
                found = np.round(found / lattice) * lattice
            return [(float(value), None) for value in found]
        return run
    return simulate


def linear(z):
    weights = np.zeros(z.shape[1])
    weights[:4] = (27.7, -27.5, 2.1, 1.9)
    weights[4:] = 0.3
    return 100.0 + z @ weights


def skewed(z):
    # a setup whose upper tail stretches, 5 ps a sigma squared along the first term, with a product of two
    # terms that the model cannot follow
    return 100.0 + 25.0 * z[:, 0] + 5.0 * z[:, 0] ** 2 + 2.0 * z[:, 1] + 1.5 * z[:, 1] * z[:, 2] \
        + 0.5 * z[:, 3:].sum(axis=1)


def exact_tail(values, rank):
    return np.sort(values)[::-1][rank - 1]


def even_population(size, dimensions=4, seed=3):
    """z whose first term takes the values -4 + 8 j / N, j = 0 to N - 1, in shuffled order."""
    generator = np.random.Generator(np.random.PCG64(seed))
    z = generator.standard_normal((size, dimensions))
    z[:, 0] = -4.0 + 8.0 * generator.permutation(size) / size
    return z


# hand calculations on the linear setup 100 ps + 40 ps z0

@pytest.mark.parametrize("settings, rank, low, high", [
    (SMALL, 3, 1, 7),
    (dict(population=100_000, seed=1), 135, 112, 158),
])
def test_the_linear_setup_gives_the_exact_tail_rank_by_hand(settings, rank, low, high):
    plan = search.Plan(**settings)
    assert (plan.rank, plan.low, plan.high) == (rank, low, high)
    z = even_population(plan.population)
    result = search.search(z, analytic(lambda points: 100.0 + 40.0 * points[:, 0])(z), plan)
    assert result.passed and not result.failures

    # the r-th worst point has z0 = -4 + 8 (N - r) / N, 3.988 at rank 3 of 2,000 and 3.9892 at 135 of 100,000
    def by_hand(r):
        return 100.0 + 40.0 * (-4.0 + 8.0 * (plan.population - r) / plan.population)

    index, value = result.tail
    assert value == pytest.approx(by_hand(rank), abs=1e-9)
    assert z[index, 0] == pytest.approx(-4.0 + 8.0 * (plan.population - rank) / plan.population, abs=1e-12)
    assert result.interval == pytest.approx((by_hand(high), by_hand(low)), abs=1e-9)
    assert by_hand(3) == pytest.approx(259.52) if plan.population == 2000 else by_hand(135) == pytest.approx(259.568)


def test_a_gaussian_population_with_a_linear_setup_gives_its_exact_tail():
    plan = search.Plan(population=100_000, seed=1)
    z = search.population(38, plan.population, plan.seed)
    truth = np.round(linear(z) / LATTICE_PS) * LATTICE_PS
    result = search.search(z, analytic(linear, LATTICE_PS)(z), plan)
    assert result.passed
    assert result.tail[1] == exact_tail(truth, plan.rank)
    # every point of the population above the upper rank's setup was simulated
    assert set(np.flatnonzero(truth > exact_tail(truth, plan.high))) <= set(result.values)
    assert result.simulated <= plan.start + plan.audit + plan.budget
    assert result.steps[-1].correlation > 0.99


def test_a_skewed_tail_is_found_exactly():
    plan = search.Plan(population=100_000, seed=2)
    z = search.population(38, plan.population, plan.seed)
    truth = np.round(skewed(z) / LATTICE_PS) * LATTICE_PS
    result = search.search(z, analytic(skewed, LATTICE_PS)(z), plan)
    assert result.passed
    assert result.tail[1] == exact_tail(truth, plan.rank)
    assert set(np.flatnonzero(truth > exact_tail(truth, plan.high))) <= set(result.values)
    # the model misses the product, which the audit's spread carries
    assert result.steps[-1].spread_ps > 1.0


def test_the_small_case_converges_inside_its_budget():
    plan = search.Plan(**SMALL)
    z = search.population(38, plan.population, plan.seed)
    truth = np.round(linear(z) / LATTICE_PS) * LATTICE_PS
    result = search.search(z, analytic(linear, LATTICE_PS)(z), plan)
    assert result.passed and result.ordered <= plan.budget
    assert result.tail[1] == exact_tail(truth, 3)


# the order of the runs

def test_start_audit_and_batches_run_in_that_order():
    plan = search.Plan(**SMALL)
    z = search.population(38, plan.population, plan.seed)
    calls = []

    def simulate(indices, predicted):
        calls.append((list(indices), predicted))
        return [(float(value), None) for value in linear(z[indices])]

    result = search.search(z, simulate, plan)
    norms = np.linalg.norm(z, axis=1)
    start, audit = calls[0][0][:plan.start], calls[0][0][plan.start:]
    assert calls[0][1] is None and len(calls[0][0]) == plan.start + plan.audit
    assert set(start) == set(np.argsort(-norms)[:plan.start]) and not set(audit) & set(start)
    assert list(audit) == list(search.audit_points(plan.population, plan.audit, search.AUDIT_SEED, start))
    assert [batch for _, batch in result.order[:plan.start + plan.audit]] == [0] * plan.start + [1] * plan.audit
    # each batch runs the open points of largest prediction, worst first, and nothing runs twice
    for indices, predicted in calls[1:]:
        assert len(indices) <= plan.batch and predicted == sorted(predicted, reverse=True)
    assert len({index for index, _ in result.order}) == len(result.order)


def test_the_audit_draw_is_fixed_and_leaves_out_the_start():
    first = search.audit_points(2000, 10, search.AUDIT_SEED, [5, 6, 7])
    assert list(first) == list(search.audit_points(2000, 10, search.AUDIT_SEED, [5, 6, 7]))
    assert not {5, 6, 7} & set(first)
    assert list(first) != list(search.audit_points(2000, 10, search.AUDIT_SEED + 1, [5, 6, 7]))
    with pytest.raises(search.SearchError, match="do not fit the 3 points left"):
        search.audit_points(5, 4, 1, [0, 1])


@pytest.mark.parametrize("values, open_points, expected", [
    ([1.0, 3.0, 3.0, 2.0], [True] * 4, [1, 2]),
    ([3.0, 1.0, 2.0, 3.0], [True] * 4, [0, 3]),
    ([3.0, 1.0, 2.0, 3.0], [False, True, True, True], [3, 2]),
])
def test_the_highest_open_points_come_first_and_a_tie_goes_to_the_lower_index(values, open_points, expected):
    assert list(search.highest(np.array(values), np.array(open_points), 2)) == expected


# picking the k-th worst

@pytest.mark.parametrize("values", [{1: 5.0, 2: 7.0, 3: 7.0}, {3: 7.0, 2: 7.0, 1: 5.0}])
def test_a_tie_at_the_tail_rank_goes_to_the_lower_index_in_either_order(values):
    assert search.worst(values, 1) == (2, 7.0)
    assert search.worst(values, 2) == (3, 7.0)
    assert search.worst(values, 3) == (1, 5.0)
    assert search.worst(values, 4) is None


@pytest.mark.parametrize("values", [{1: 5.0, 2: 6.0}, {1: 6.0, 2: 5.0}])
def test_the_worst_is_the_largest_in_either_order(values):
    index = max(values, key=values.get)
    assert search.worst(values, 1) == (index, 6.0)
    assert search.worst(values, 2) == (3 - index, 5.0)


# the rule just inside and just past each limit

def seven_values():
    return {index: 200.0 - index for index in range(7)}


def test_the_rule_needs_the_upper_rank_simulated():
    values = seven_values()
    assert search.rule(values, np.array([180.0]), 1.0, 7) == (True, 194.0, 183.0)
    del values[6]
    met, upper, _ = search.rule(values, np.array([180.0]), 1.0, 7)
    assert not met and upper is None


@pytest.mark.parametrize("predicted, met", [(191.0, True), (191.0 + 0.01, False), (190.99, True)])
def test_the_rule_stops_at_a_prediction_three_spreads_below_the_upper_rank(predicted, met):
    # the 7th worst is 194 ps, and a spread of 1 ps puts an open point of 191 ps exactly there
    found, upper, top = search.rule(seven_values(), np.array([150.0, predicted]), 1.0, 7)
    assert (found, upper) == (met, 194.0)
    assert top == pytest.approx(predicted + 3.0)


def test_the_rule_with_no_open_point_or_no_spread():
    assert search.rule(seven_values(), np.array([]), 1.0, 7)[0]
    assert not search.rule(seven_values(), np.array([100.0]), math.inf, 7)[0]


@pytest.mark.parametrize("history, moved", [
    ([100.0, 102.0, 101.0], 2.0),
    ([100.0, 102.25, 101.0], 2.25),
    ([None, 100.0, 100.0], None),
    ([100.0, 100.0], None),
])
def test_the_tail_moves_by_its_range_over_the_last_two_batches(history, moved):
    assert search.tail_moved([50.0] + history) == moved if len(history) == 3 else search.tail_moved(history) is None


@pytest.mark.parametrize("drift, moved", [(1.0, 2.0), (1.25, 2.5)])
def test_a_tail_that_moves_more_than_b_is_not_converged(drift, moved):
    # every call gives each of its points the same setup, drift above the call before, so the tail rank's
    # setup moves by twice the drift over the last two batches
    plan = search.Plan(**{**SMALL, "budget": 40})
    z = even_population(plan.population)
    calls = []

    def simulate(indices, predicted):
        calls.append(1)
        return [(100.0 + drift * len(calls), None)] * len(indices)

    result = search.search(z, simulate, plan)
    assert result.steps[-1].moved_ps == moved
    kinds = [kind for kind, _ in result.failures]
    assert (TAIL_MOVING in kinds) == (moved > plan.bound_ps) and not result.passed
    if moved > plan.bound_ps:
        assert dict(result.failures)[TAIL_MOVING] == \
            "tail not converged: the 3rd worst setup moved 2.50 ps over the last two batches, more than B = 2 ps"


# the budget

class Reversed:
    """A model that puts the best points first."""

    def __init__(self):
        from sklearn.linear_model import LinearRegression
        self.model = LinearRegression()

    def fit(self, z, y):
        self.model.fit(z, y)
        return self

    def predict(self, z):
        return -self.model.predict(z)


def test_a_wrong_ordering_ends_with_the_budget_exhausted():
    plan = search.Plan(**SMALL)
    z = search.population(38, plan.population, plan.seed)
    result = search.search(z, analytic(linear, LATTICE_PS)(z), plan, regressor=Reversed)
    kinds = [kind for kind, _ in result.failures]
    assert BUDGET_EXHAUSTED in kinds and not result.passed
    assert result.ordered == plan.budget
    assert "still predicted" in dict(result.failures)[BUDGET_EXHAUSTED]


def test_the_budget_that_converged_passes_and_one_batch_less_does_not():
    plan = search.Plan(**{**SMALL, "budget": 1000})
    z = search.population(38, plan.population, plan.seed)
    spent = search.search(z, analytic(linear, LATTICE_PS)(z), plan).ordered
    assert spent >= 2 * plan.batch
    enough = search.search(z, analytic(linear, LATTICE_PS)(z), search.Plan(**{**SMALL, "budget": spent}))
    short = search.search(z, analytic(linear, LATTICE_PS)(z), search.Plan(**{**SMALL, "budget": spent - plan.batch}))
    assert enough.passed and enough.ordered == spent
    assert not short.passed and short.ordered == spent - plan.batch
    assert {kind for kind, _ in short.failures} <= {BUDGET_EXHAUSTED, TAIL_MOVING} and short.failures


def test_a_budget_of_nothing_stops_after_the_start_and_audit():
    plan = search.Plan(**{**SMALL, "budget": 0})
    z = search.population(38, plan.population, plan.seed)
    result = search.search(z, analytic(linear, LATTICE_PS)(z), plan)
    assert result.simulated == plan.start + plan.audit and result.ordered == 0
    assert BUDGET_EXHAUSTED in dict(result.failures)


# failed bisections

def test_a_failed_bisection_keeps_no_value_and_is_named_by_its_index():
    plan = search.Plan(**SMALL)
    z = search.population(38, plan.population, plan.seed)
    truth = linear(z)
    worst_point = int(np.argmax(truth))
    failing = {worst_point: "no side pins: bisection not bracketed"}

    def simulate(indices, predicted):
        return [(None, failing[index]) if index in failing else (float(truth[index]), None) for index in indices]

    result = search.search(z, simulate, plan)
    assert worst_point not in result.values and result.failed == failing
    assert not result.passed
    line = dict(result.failures)[NOT_BRACKETED]
    assert line.startswith(f"bisection not bracketed: 1 of {result.simulated} simulated points have no value: "
                           f"point {worst_point} (no side pins")
    # the worst point is missing, so the tail the search reports is not the population's
    assert result.tail[1] < exact_tail(truth, plan.rank)


def test_a_bisection_that_fails_otherwise_is_named_apart():
    plan = search.Plan(**SMALL)
    z = search.population(38, plan.population, plan.seed)
    truth = linear(z)

    def simulate(indices, predicted):
        return [(None, "d_ref: Q did not change in the d_ref run") if index == indices[0] else
                (float(truth[index]), None) for index in indices]

    result = search.search(z, simulate, plan)
    kinds = [kind for kind, _ in result.failures]
    assert NO_VALUE in kinds and NOT_BRACKETED not in kinds and not result.passed


def test_a_simulation_that_returns_too_few_results_stops_the_search():
    plan = search.Plan(**SMALL)
    z = search.population(38, plan.population, plan.seed)
    with pytest.raises(search.SearchError, match="30 points were simulated and 29 results came back"):
        search.search(z, lambda indices, predicted: [(1.0, None)] * (len(indices) - 1), plan)


# garbled inputs

@pytest.mark.parametrize("seed", [-1, 1.5, "7", True, None])
def test_a_garbled_seed_is_refused(seed):
    with pytest.raises(search.SearchError, match="a seed must be a whole number"):
        search.Plan(**{**SMALL, "seed": seed})
    with pytest.raises(search.SearchError, match="a seed must be a whole number"):
        search.population(38, 10, seed)


@pytest.mark.parametrize("change, message", [
    (lambda z: z[:, 0], "one row of z a point"),
    (lambda z: z[:-1], "holds 1,999 points where the plan gives 2,000"),
    (lambda z: np.where(np.arange(len(z))[:, None] == 17, np.nan, z), "not finite \\(point 17\\)"),
    (lambda z: z.astype(str).astype(object) + "x", "not an array of numbers"),
])
def test_a_garbled_population_is_refused(change, message):
    plan = search.Plan(**SMALL)
    z = search.population(38, plan.population, plan.seed)
    with pytest.raises(search.SearchError, match=message):
        search.search(change(z), analytic(linear)(z), plan)


@pytest.mark.parametrize("settings, message", [
    (dict(population=740), "no tail rank"),
    (dict(population=2000, start=1995, audit=10), "do not fit a population"),
    (dict(population=2000, start=1), "the start must be a whole number of at least 2"),
    (dict(population=2000, batch=0), "the batch must be a whole number of at least 1"),
    (dict(population=2000, budget=-1), "the budget must be a whole number of at least 0"),
    (dict(population=2000, bound_ps=0.0), "bound B must be a positive number"),
])
def test_a_plan_that_cannot_run_is_refused(settings, message):
    with pytest.raises(search.SearchError, match=message):
        search.Plan(**settings)


def test_ordinals():
    assert [search.ordinal(n) for n in (1, 2, 3, 4, 11, 12, 13, 21, 112, 135, 158)] == \
        ["1st", "2nd", "3rd", "4th", "11th", "12th", "13th", "21st", "112th", "135th", "158th"]


def test_a_tail_that_the_audit_never_sees_can_be_missed_in_part():
    # 100 ps a sigma past 3 sigma of the second term: about 135 points of 100,000 and none of the audit's 50 lie
    # there, so the spread does not warn of them. The rule stops with 11 of the 158 worst never simulated, and
    # the tail rank's setup 0.70 ps below the population's, inside B here but not bounded by it in general
    plan = search.Plan(population=100_000, seed=4)
    z = search.population(38, plan.population, plan.seed)

    def hinge(points):
        return 100.0 + 25.0 * points[:, 0] + 100.0 * np.maximum(0.0, points[:, 1] - 3.0)

    truth = hinge(z)
    result = search.search(z, analytic(hinge)(z), plan)
    assert result.passed
    missed = set(np.flatnonzero(truth > exact_tail(truth, plan.high))) - set(result.values)
    assert len(missed) == 11
    assert exact_tail(truth, plan.rank) - result.tail[1] == pytest.approx(0.6985, abs=1e-4)
