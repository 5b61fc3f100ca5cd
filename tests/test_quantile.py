import math

import numpy as np
import pytest
from scipy import stats

from vicorner import quantile

PHI3 = stats.norm.cdf(3.0)


def symmetric_sample():
    """200 normal plotting positions, 40 ps a sigma about 100 ps, on the 0.25 ps lattice and mirrored.

    Every sum of the moments is exact in binary, so the skewness is exactly zero.
    """
    upper = np.round(stats.norm.ppf((np.arange(101, 201) - 0.5) / 200) * 40 / 0.25) * 0.25
    return np.concatenate([100 - upper[::-1], 100 + upper])


def gamma_sample(shape=44, shift=56.0):
    """200 plotting positions of a gamma of the shape, shifted; its skewness is 2 / sqrt(shape)."""
    return shift + stats.gamma(shape).ppf((np.arange(1, 201) - 0.5) / 200)


# the expansion

def test_the_expansion_at_three_sigma_by_hand():
    # (9 - 1) / 6 = 4/3 on g and (54 - 15) / 36 = 13/12 on g squared
    assert quantile.expansion(3.0, 0.0) == 3.0
    assert quantile.expansion(3.0, 0.3) == pytest.approx(3 + 0.4 - 0.0975)
    assert quantile.expansion(3.0, -0.3) == pytest.approx(3 - 0.4 - 0.0975)
    assert quantile.expansion(quantile.normal_point(90), 0.0) == pytest.approx(1.281552, abs=1e-6)


def test_a_symmetric_sample_gives_exactly_mean_plus_three_sd():
    found = quantile.estimate(symmetric_sample())
    assert found.skew == 0.0 and found.mean_ps == 100.0
    assert found.quantile_ps == found.plain_ps == found.mean_ps + 3 * found.sd_ps
    assert found.low_ps < found.quantile_ps < found.high_ps


def test_the_moments_are_the_unbiased_forms():
    sample = gamma_sample()
    mean, sd, skew = quantile.moments(sample)
    assert mean == pytest.approx(np.mean(sample)) and sd == pytest.approx(np.std(sample, ddof=1))
    assert skew == pytest.approx(stats.skew(sample, bias=False))


def test_the_skewed_population_by_hand_at_its_own_moments():
    # gamma of shape 44, shifted by 56: mean 100, sd sqrt(44) = 6.6332, skewness 2 / sqrt(44) = 0.30151
    mean, sd, skew = 100.0, math.sqrt(44), 2 / math.sqrt(44)
    true = 56 + stats.gamma(44).ppf(PHI3)
    assert true == pytest.approx(122.584, abs=1e-3)                        # mean + 3.405 sd
    assert mean + 3 * sd == pytest.approx(119.900, abs=1e-3)               # 2.68 ps (0.405 sd) short
    assert mean + sd * quantile.expansion(3.0, skew) == pytest.approx(121.913, abs=1e-3)   # 0.67 ps short


def test_on_a_skewed_sample_mean_plus_three_sd_misses_and_the_expansion_holds_the_quantile():
    sample = gamma_sample()
    true = 56 + stats.gamma(44).ppf(PHI3)
    found = quantile.estimate(sample)
    assert found.skew == pytest.approx(0.2876, abs=1e-4)
    assert found.quantile_ps == pytest.approx(121.827, abs=1e-3)
    assert (found.low_ps, found.high_ps) == pytest.approx((118.362, 124.650), abs=1e-3)
    assert found.low_ps <= true <= found.high_ps

    # mean + 3 sd, bootstrapped on the same resamples, leaves the quantile above its interval
    low, high = quantile.bootstrap(sample, quantile.plain)
    assert found.plain_ps == pytest.approx(119.879, abs=1e-3)
    assert (low, high) == pytest.approx((117.456, 122.142), abs=1e-3)
    assert high < true


@pytest.mark.parametrize("population, least, most", [(stats.gamma(44), 35, 25), (stats.norm(100, 40), 43, 50)])
def test_over_fifty_drawn_samples_the_expansion_holds_the_quantile_at_least_as_often(population, least, most):
    # measured, expansion and mean + 3 sd: gamma of shape 44 40 and 20 of 50, normal 47 and 44 of 50
    true = population.ppf(PHI3)
    held = {"expansion": 0, "plain": 0}
    for seed in range(1, 51):
        sample = population.rvs(200, random_state=np.random.Generator(np.random.PCG64(seed)))
        for name, statistic in (("expansion", quantile.cornish_fisher), ("plain", quantile.plain)):
            low, high = quantile.bootstrap(sample, statistic)
            held[name] += low <= true <= high
    assert held["expansion"] >= least and held["plain"] <= most


def test_the_kurtosis_term_does_not_help_on_the_test_populations():
    # 400 samples of 200 each, root mean square error in population sd: normal 0.273 without the term and 0.366
    # with it, gamma of shape 44 0.281 and 0.490
    generator = np.random.Generator(np.random.PCG64(4))
    z = quantile.SIGMAS
    for population in (stats.norm(), stats.gamma(44)):
        samples = population.rvs((400, 200), random_state=generator)
        mean, sd, skew = quantile.moments(samples)
        kurtosis = stats.kurtosis(samples, axis=1, bias=False)
        true = population.ppf(PHI3)
        without = mean + sd * quantile.expansion(z, skew)
        with_kurtosis = without + sd * (z ** 3 - 3 * z) * kurtosis / 24
        error = [math.sqrt(np.mean(((found - true) / population.std()) ** 2)) for found in (without, with_kurtosis)]
        assert error[0] < error[1]


def test_the_fits_compare_the_expansion_with_the_samples_own_percentiles():
    sample = symmetric_sample()
    found = quantile.estimate(sample)
    ninety, ninety_five = found.fits
    assert (ninety.percent, ninety_five.percent) == (90.0, 95.0)
    assert ninety.sample_ps == np.percentile(sample, 90)
    assert ninety.expansion_ps == pytest.approx(found.mean_ps + 1.281552 * found.sd_ps, abs=1e-4)
    assert ninety_five.expansion_ps == pytest.approx(found.mean_ps + 1.644854 * found.sd_ps, abs=1e-4)
    assert ninety.error_ps == ninety.expansion_ps - ninety.sample_ps


def test_the_width_is_given_in_ps_and_in_sd():
    found = quantile.estimate(gamma_sample())
    assert found.width_ps == found.high_ps - found.low_ps
    assert found.width_sigma == pytest.approx(found.width_ps / found.sd_ps)


# the bootstrap

def test_one_seed_gives_one_interval_and_another_seed_another():
    sample = gamma_sample()
    first = quantile.bootstrap(sample, quantile.cornish_fisher, seed=2002)
    assert quantile.bootstrap(sample, quantile.cornish_fisher, seed=2002) == first
    assert quantile.bootstrap(sample, quantile.cornish_fisher, seed=2003) != first
    assert quantile.estimate(sample).low_ps == first[0]


@pytest.mark.parametrize("values, message", [
    ([1.0, 2.0], "at least 3 values"),
    ([1.0, float("nan"), 2.0], "value 1 of the sample is not finite"),
    ([5.0] * 10, "all 10 values of the sample are equal"),
    ([[1.0, 2.0, 3.0]], "one list of values"),
    (["a", "b", "c"], "not a list of numbers"),
])
def test_a_sample_that_cannot_be_estimated_is_refused(values, message):
    with pytest.raises(quantile.QuantileError, match=message):
        quantile.estimate(values)


def test_resamples_without_spread_give_no_interval():
    with pytest.raises(quantile.QuantileError, match="resamples give no value"):
        quantile.bootstrap([1.0, 1.0, 2.0], quantile.cornish_fisher)


@pytest.mark.parametrize("option, message", [(dict(resamples=1), "resamples"), (dict(seed=-1), "seed"),
                                             (dict(level=1.0), "level")])
def test_a_garbled_bootstrap_setting_is_refused(option, message):
    with pytest.raises(quantile.QuantileError, match=message):
        quantile.bootstrap(gamma_sample(), quantile.cornish_fisher, **option)


# the gate

@pytest.mark.parametrize("value, passed, where", [
    (210.0, True, "inside"), (210.25, True, "inside"), (209.75, False, "below"),
    (220.0, True, "inside"), (219.75, True, "inside"), (220.25, False, "above"),
])
def test_the_gate_holds_both_ends_and_fails_just_past_each(value, passed, where):
    verdict = quantile.gate(value, 210.0, 220.0)
    assert verdict.passed == passed
    assert verdict.line == f"search {value:.2f} ps {where} the Monte Carlo interval 210.00 to 220.00 ps"


@pytest.mark.parametrize("value, passed", [(150.0, False), (250.0, False), (215.25, True)])
def test_the_gate_takes_the_search_above_or_below_the_monte_carlo(value, passed):
    # the Monte Carlo's estimate is 215 ps: a search past it on either side fails, one beside it passes
    assert quantile.gate(value, 205.0, 225.0).passed == passed


def test_an_interval_whose_ends_are_out_of_order_is_refused():
    with pytest.raises(quantile.QuantileError, match="low end 220.00 ps lies above its high end 210.00 ps"):
        quantile.gate(215.0, 220.0, 210.0)


@pytest.mark.parametrize("figures", [(float("nan"), 1.0, 2.0), (1.0, float("-inf"), 2.0), (1.0, 1.0, None)])
def test_a_figure_that_is_not_a_number_fails_the_gate(figures):
    with pytest.raises(quantile.QuantileError, match="must be a finite number"):
        quantile.gate(*figures)
