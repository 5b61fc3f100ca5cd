import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import binom, norm

from vicorner import cli
from vicorner.statistics import sigma

ROOT = Path(__file__).resolve().parent.parent
SIGMAS = [-5.0, -3.0, -1.5, -0.25, 0.0, 0.25, 1.0, 2.0, 3.0, 4.5, 6.0, 8.0]


# yield and tail against scipy

@pytest.mark.parametrize("n", SIGMAS)
def test_yield_and_tail_follow_scipy(n):
    assert sigma.yield_at(n) == pytest.approx(norm.cdf(n), rel=1e-12, abs=0)
    assert sigma.tail_fraction(n) == pytest.approx(norm.sf(n), rel=1e-12, abs=0)


def test_the_two_sides_are_mirrored_and_sum_to_one():
    for n in SIGMAS:
        assert sigma.yield_at(-n) == pytest.approx(sigma.tail_fraction(n), rel=1e-12)
        assert sigma.yield_at(n) + sigma.tail_fraction(n) == pytest.approx(1, rel=1e-15)
    assert sigma.yield_at(0) == 0.5


def test_numpy_scalars_are_taken():
    assert sigma.yield_at(np.float64(3)) == sigma.yield_at(3)
    assert sigma.tail_rank(np.int64(3), np.int64(100_000)) == 135


def test_three_sigma_by_hand():
    # Phi(3) = (1 + erf(3 / sqrt 2)) / 2, with erf(2.12132) = 0.99730020
    assert sigma.yield_at(3) == pytest.approx(0.5 * (1 + 0.99730020393674), rel=1e-12)
    assert f"{100 * sigma.yield_at(3):.3f}" == "99.865"
    assert sigma.scientific(sigma.tail_fraction(3)) == "1.35e-3"

    # the footnote's 99.86% is the same figure cut, not rounded, after two decimals
    assert math.floor(100 * sigma.yield_at(3) * 100) / 100 == 99.86
    assert round(100 * sigma.yield_at(3), 2) == 99.87


# tail rank and its interval

def test_tail_rank_and_interval_at_three_sigma_by_hand():
    # p = 1.349898e-3, N p = 134.9898, sd = sqrt(134.9898 * 0.998650) = 11.6107,
    # 1.959964 sd = 22.7565, so the interval is 112.233 to 157.746, rounded outward
    assert sigma.tail_rank(3, 100_000) == 135
    low, high = sigma.rank_interval(3, 100_000)
    assert (low, high) == (112, 158)
    assert not low <= 111 <= high
    assert not low <= 159 <= high


def test_interval_follows_scipy_normal_quantile():
    for n, population in ((3, 100_000), (3, 10_000), (2, 5_000), (0, 1_000), (-3, 100_000), (4.5, 10_000_000)):
        fraction = norm.sf(n)
        mean = population * fraction
        spread = math.sqrt(population * fraction * (1 - fraction))
        expected = (math.floor(mean - norm.ppf(0.975) * spread), math.ceil(mean + norm.ppf(0.975) * spread))
        assert sigma.rank_interval(n, population) == expected


def test_interval_covers_the_quantile_by_the_exact_binomial():
    # the Phi(3) quantile lies between ranks r and s when r to s - 1 points lie beyond it
    population, fraction = 100_000, norm.sf(3)
    coverage = lambda low, high: binom.cdf(high - 1, population, fraction) - binom.cdf(low - 1, population, fraction)
    assert coverage(112, 158) >= 0.95
    assert coverage(113, 158) < 0.95
    assert coverage(112, 157) < 0.95


def test_interval_is_rounded_outward_about_n_p():
    # 237.797 to 302.162, which rounding to the nearest rank would give as 238 to 302
    assert sigma.rank_interval(3, 200_000) == (237, 303)
    # 6.303 to 20.695 about N p = 13.499, where centring on the rank 14 would give 6 to 22
    assert sigma.tail_rank(3, 10_000) == 14
    assert sigma.rank_interval(3, 10_000) == (6, 21)


def test_negative_and_zero_sigma():
    assert sigma.tail_rank(0, 100_000) == 50_000
    assert sigma.rank_interval(0, 100_000) == (49_690, 50_310)
    assert sigma.tail_rank(-3, 100_000) == 99_866
    assert sigma.rank_interval(-3, 100_000) == (99_842, 99_888)


# small populations, just past each limit

def test_a_population_with_fewer_than_one_point_beyond_has_no_rank():
    # N p is 0.99892 at 740 and 1.00027 at 741
    assert sigma.tail_rank(3, 741) == 2
    with pytest.raises(sigma.SigmaError, match="population of 740 holds 0.999 points beyond 3 sigma"):
        sigma.tail_rank(3, 740)
    with pytest.raises(sigma.SigmaError, match="no tail rank"):
        sigma.rank_interval(3, 740)
    with pytest.raises(sigma.SigmaError, match="no tail rank"):
        sigma.tail_rank(40, 100_000)


def test_interval_below_rank_one_fails():
    # the lower end is 1.00032 at 4,193 and 0.99952 at 4,192
    assert sigma.rank_interval(3, 4_193) == (1, 11)
    with pytest.raises(sigma.SigmaError, match="reaches below rank 1 in a population of 4,192"):
        sigma.rank_interval(3, 4_192)


def test_interval_past_the_population_fails():
    # the upper end is 2841.99993 at 2,842 and 2841.00061 at 2,841
    assert sigma.rank_interval(-3, 2_842) == (2_834, 2_842)
    with pytest.raises(sigma.SigmaError, match="reaches past rank 2,841"):
        sigma.rank_interval(-3, 2_841)


@pytest.mark.parametrize("n", [math.nan, math.inf, -math.inf, "3", None, True])
def test_garbled_sigma_fails(n):
    for function in (sigma.yield_at, sigma.tail_fraction):
        with pytest.raises(sigma.SigmaError, match="sigma must be a finite number"):
            function(n)
    with pytest.raises(sigma.SigmaError, match="sigma must be a finite number"):
        sigma.rank_interval(n, 100_000)


@pytest.mark.parametrize("population", [0, -100_000, 100_000.0, "100000", None, True])
def test_garbled_population_fails(population):
    for function in (sigma.tail_rank, sigma.rank_interval):
        with pytest.raises(sigma.SigmaError, match="population must be a positive integer"):
            function(3, population)


# the command

def test_command_at_three_sigma(capsys):
    assert cli.main(["sigma", "3"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "3 sigma, one-sided",
        "  yield          99.865%",
        "  the paper's footnote gives 99.86%, which is this yield cut after two decimals",
        "  tail fraction  1.35e-3",
        "  tail rank      135 of 100,000 (95% normal approximation interval 112 to 158)",
    ]


def test_command_elsewhere_leaves_out_the_footnote(capsys):
    # N p = 9986.501 and sd = 3.6716, so 9979.305 to 9993.697
    assert cli.main(["sigma", "-3", "--population", "10000"]) == 0
    out = capsys.readouterr().out
    assert "footnote" not in out
    assert "  yield          0.135%" in out
    assert "  tail rank      9,987 of 10,000 (95% normal approximation interval 9,979 to 9,994)" in out


@pytest.mark.parametrize("args, message", [
    (["nan"], "sigma must be a finite number, not nan"),
    (["inf"], "sigma must be a finite number, not inf"),
    (["3", "--population", "0"], "population must be a positive integer, not 0"),
    (["3", "--population", "740"], "fewer than one, so it has no tail rank"),
    (["6"], "holds 9.87e-05 points beyond 6 sigma"),
])
def test_command_fails_with_the_message(capsys, args, message):
    assert cli.main(["sigma", *args]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("vicorner: error: SigmaError: ") and message in err[0]


@pytest.mark.parametrize("args, message", [
    (["three"], "argument N: invalid float value: 'three'"),
    (["3", "--population", "1e5"], "argument --population: invalid int value: '1e5'"),
    ([], "the following arguments are required: N"),
])
def test_command_refuses_unparsed_arguments(capsys, args, message):
    with pytest.raises(SystemExit) as stop:
        cli.main(["sigma", *args])
    assert stop.value.code == 2
    assert message in capsys.readouterr().err


def test_command_exits_non_zero_from_the_shell():
    done = subprocess.run([sys.executable, "-m", "vicorner", "sigma", "nan"], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 1
    assert done.stderr.strip().splitlines() == ["vicorner: error: SigmaError: sigma must be a finite number, not nan"]


# the ranks of an ordered search, where a small population needs the exact binomial

def test_search_ranks_take_the_normal_interval_where_it_holds():
    assert sigma.search_ranks(3, 100_000) == (135, 112, 158, "normal")
    assert sigma.search_ranks(3, 4_193) == (6, 1, 11, "normal")


def test_search_ranks_of_the_small_case_by_the_exact_binomial():
    # N p = 2.69980; P(X = 0) = 0.0671 > 2.5%, so the lower end is held at rank 1. P(X >= 7) = 0.0205 and
    # P(X >= 6) = 0.0566, so 7 is the least upper rank with at most 2.5% of populations at or beyond it
    population, fraction = 2_000, norm.sf(3)
    assert sigma.search_ranks(3, population) == (3, 1, 7, "binomial")
    assert binom.sf(6, population, fraction) == pytest.approx(0.0205, abs=1e-4)
    assert binom.sf(5, population, fraction) == pytest.approx(0.0566, abs=1e-4)
    assert binom.pmf(0, population, fraction) == pytest.approx(0.0671, abs=1e-4)


def test_search_ranks_just_below_the_normal_limit_are_binomial():
    assert sigma.search_ranks(3, 4_192) == (6, 2, 12, "binomial")
    population, fraction = 4_192, norm.sf(3)
    assert binom.cdf(1, population, fraction) <= 0.025 < binom.cdf(2, population, fraction)
    assert binom.sf(11, population, fraction) <= 0.025 < binom.sf(10, population, fraction)


def test_the_binomial_interval_matches_the_normal_one_at_its_upper_end_for_a_large_population():
    assert sigma.binomial_rank_interval(3, 100_000) == (113, 159)
    with pytest.raises(sigma.SigmaError, match="no tail rank"):
        sigma.search_ranks(3, 740)
