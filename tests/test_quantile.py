import dataclasses
import math

import numpy as np
import pytest
from scipy import stats

from vicorner.statistics import quantile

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
    # (9 - 1) / 6 = 4/3 on g
    assert quantile.expansion(3.0, 0.0) == 3.0
    assert quantile.expansion(3.0, 0.3) == pytest.approx(3 + 0.4)
    assert quantile.expansion(3.0, -0.3) == pytest.approx(3 - 0.4)
    assert quantile.expansion(quantile.normal_point(90), 0.0) == pytest.approx(1.281552, abs=1e-6)


@pytest.mark.parametrize("truncation, by_hand", [
    # at z = 3: 4/3 on g, (54 - 15) / 36 = 13/12 on g squared and (27 - 9) / 24 = 3/4 on k; g = 0.3, k = 0.2
    ("first", 3 + 0.4), ("skewness squared", 3 + 0.4 - 0.0975), ("second", 3 + 0.4 - 0.0975 + 0.15)])
def test_each_truncation_at_three_sigma_by_hand(truncation, by_hand):
    assert quantile.truncated(3.0, 0.3, 0.2, truncation) == pytest.approx(by_hand, abs=1e-12)
    assert quantile.truncated(3.0, 0.0, 0.0, truncation) == 3.0
    sample = gamma_sample()
    mean, sd, skew, kurtosis = quantile.shape_moments(sample)
    assert quantile.cornish_fisher(sample, truncation=truncation) == \
        pytest.approx(mean + sd * quantile.truncated(3.0, skew, kurtosis, truncation), abs=1e-12)


def test_the_gate_takes_the_first_truncation_and_the_expansion_is_it():
    assert quantile.TRUNCATION == "first"
    for skew, kurtosis in ((0.3, 0.2), (-0.25, 1.5)):
        assert quantile.expansion(3.0, skew) == quantile.truncated(3.0, skew, kurtosis, quantile.TRUNCATION)
    sample = gamma_sample()
    assert quantile.estimate(sample).quantile_ps == pytest.approx(float(quantile.cornish_fisher(sample)), abs=1e-12)
    with pytest.raises(quantile.QuantileError, match="no truncation of the expansion is called 'third'"):
        quantile.truncated(3.0, 0.3, 0.2, "third")


def test_a_symmetric_sample_gives_exactly_mean_plus_three_sd():
    found = quantile.estimate(symmetric_sample())
    assert found.skew == 0.0 and found.mean_ps == 100.0
    assert found.quantile_ps == found.plain_ps == found.mean_ps + 3 * found.sd_ps
    assert found.low_ps < found.quantile_ps < found.high_ps
    # the hull around 219.89 ps is the second truncation's basic interval, around 217.78 ps
    assert (found.low_ps, found.high_ps) == pytest.approx((186.929, 254.834), abs=1e-3)
    assert (found.low_ps, found.high_ps) == quantile.bootstrap(symmetric_sample(), second, level=0.995)
    assert found.second_ps == pytest.approx(217.781, abs=1e-3)


def test_the_moments_are_the_unbiased_forms():
    sample = gamma_sample()
    mean, sd, skew = quantile.moments(sample)
    assert mean == pytest.approx(np.mean(sample)) and sd == pytest.approx(np.std(sample, ddof=1))
    assert skew == pytest.approx(stats.skew(sample, bias=False))
    assert quantile.shape_moments(sample)[:3] == (mean, sd, skew)
    assert quantile.shape_moments(sample)[3] == pytest.approx(stats.kurtosis(sample, bias=False), abs=1e-12)
    assert quantile.estimate(sample).kurtosis == pytest.approx(quantile.shape_moments(sample)[3], abs=1e-12)


def test_the_skewed_population_by_hand_at_its_own_moments():
    # gamma of shape 44, shifted by 56: mean 100, sd sqrt(44) = 6.6332, skewness 2 / sqrt(44) = 0.30151
    mean, sd, skew = 100.0, math.sqrt(44), 2 / math.sqrt(44)
    true = 56 + stats.gamma(44).ppf(PHI3)
    assert true == pytest.approx(122.584, abs=1e-3)                        # mean + 3.405 sd
    assert mean + 3 * sd == pytest.approx(119.900, abs=1e-3)               # 2.68 ps (0.405 sd) short
    assert mean + sd * quantile.expansion(3.0, skew) == pytest.approx(122.566, abs=1e-3)   # 0.02 ps short


def test_on_a_skewed_sample_mean_plus_three_sd_misses_and_the_expansion_holds_the_quantile():
    sample = gamma_sample()
    true = 56 + stats.gamma(44).ppf(PHI3)
    found = quantile.estimate(sample, method="basic")
    assert found.skew == pytest.approx(0.2876, abs=1e-4)
    assert found.quantile_ps == pytest.approx(122.421, abs=1e-3)
    assert (found.low_ps, found.high_ps) == pytest.approx((118.250, 126.373), abs=1e-3)
    assert found.low_ps <= true <= found.high_ps

    # the gate's hull: the second truncation's basic interval at 99.5% gives both ends
    gated = quantile.estimate(sample)
    assert gated.method == "hull" and gated.second_ps == pytest.approx(122.023, abs=1e-3)
    assert (gated.low_ps, gated.high_ps) == pytest.approx((116.020, 128.953), abs=1e-3)
    assert gated.low_ps <= true <= gated.high_ps

    # mean + 3 sd, bootstrapped on the same resamples, leaves the quantile above its interval
    low, high = quantile.bootstrap(sample, quantile.plain)
    assert found.plain_ps == pytest.approx(119.879, abs=1e-3)
    assert (low, high) == pytest.approx((117.617, 122.302), abs=1e-3)
    assert high < true


@pytest.mark.parametrize("population, least, most", [(stats.gamma(44), 37, 25), (stats.norm(100, 40), 45, 50)])
def test_over_fifty_drawn_samples_the_expansion_holds_the_quantile_at_least_as_often(population, least, most):
    # measured with the basic interval, expansion and mean + 3 sd: gamma of shape 44 41 and 20 of 50, normal 48
    # and 44 of 50 (the expansion with the percentile interval 42 and 47)
    true = population.ppf(PHI3)
    held = {"expansion": 0, "plain": 0}
    for seed in range(1, 51):
        sample = population.rvs(200, random_state=np.random.Generator(np.random.PCG64(seed)))
        for name, statistic in (("expansion", quantile.cornish_fisher), ("plain", quantile.plain)):
            low, high = quantile.bootstrap(sample, statistic)
            held[name] += low <= true <= high
    assert held["expansion"] >= least and held["plain"] <= most


def test_the_kurtosis_term_does_not_help_on_the_test_populations():
    # 400 samples of 200 each, root mean square error in population sd of the first, skewness squared and second
    # truncations: normal 0.272, 0.273 and 0.366, gamma of shape 44 0.338, 0.281 and 0.490
    generator = np.random.Generator(np.random.PCG64(4))
    for population in (stats.norm(), stats.gamma(44)):
        samples = population.rvs((400, 200), random_state=generator)
        true = population.ppf(PHI3)
        error = {truncation: math.sqrt(np.mean(((quantile.cornish_fisher(samples, truncation=truncation) - true) /
                                                population.std()) ** 2)) for truncation in quantile.TRUNCATIONS}
        assert error["first"] < error["second"] and error["skewness squared"] < error["second"]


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
    assert quantile.estimate(sample, method="basic").low_ps == first[0]
    assert quantile.estimate(sample, seed=2003).low_ps != quantile.estimate(sample).low_ps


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
                                             (dict(level=1.0), "level"),
                                             (dict(method="studentized"), "no bootstrap interval is called")])
def test_a_garbled_bootstrap_setting_is_refused(option, message):
    with pytest.raises(quantile.QuantileError, match=message):
        quantile.bootstrap(gamma_sample(), quantile.cornish_fisher, **option)



# the interval methods

def mean(values):
    return values.mean(axis=-1)


def test_the_resamples_are_pcg64_rows():
    chosen = quantile.resample_indices(3, 4, 2002)
    assert chosen.tolist() == [[2, 2, 0], [2, 2, 1], [0, 0, 1], [2, 0, 0]]
    assert (quantile.resample_indices(200) == quantile.resample_indices(200, 2000, 2002)).all()


def test_the_percentile_and_basic_intervals_by_hand_on_a_tiny_sample():
    # resamples of 1, 2, 4: (4, 4, 1), (4, 4, 2), (1, 1, 2), (4, 1, 1), whose means sorted are 4/3, 2, 3, 10/3;
    # the 2.5% and 97.5% points lie 0.075 and 2.925 of the way along them
    low = 4 / 3 + 0.075 * (2 - 4 / 3)
    high = 3 + 0.925 * (10 / 3 - 3)
    assert quantile.bootstrap([1.0, 2.0, 4.0], mean, resamples=4, method="percentile") == \
        pytest.approx((low, high), abs=1e-12)
    assert quantile.bootstrap([1.0, 2.0, 4.0], mean, resamples=4, method="basic") == \
        pytest.approx((14 / 3 - high, 14 / 3 - low), abs=1e-12)


def test_the_basic_interval_is_the_percentile_interval_reflected_about_the_estimate():
    sample = gamma_sample()
    point = float(quantile.cornish_fisher(sample))
    low, high = quantile.bootstrap(sample, quantile.cornish_fisher, method="percentile")
    assert quantile.bootstrap(sample, quantile.cornish_fisher) == pytest.approx((2 * point - high, 2 * point - low),
                                                                               abs=1e-9)


def test_the_percentiles_of_sorted_rows_agree_with_numpy():
    rows = np.sort(np.random.Generator(np.random.PCG64(3)).normal(size=(4, 37)), axis=-1)
    levels = np.array([[0.0, 1.0], [0.013, 0.977], [0.5, 0.5001], [0.9999, 0.0001]])
    found = quantile.sorted_percentiles(rows, levels)
    expected = [[np.percentile(row, 100 * level) for level in pair] for row, pair in zip(rows, levels)]
    assert found == pytest.approx(np.array(expected), abs=1e-12)


def test_the_jackknife_leaves_out_each_value_in_turn():
    sample = gamma_sample()[::10]
    expected = [quantile.cornish_fisher(np.delete(sample, index)) for index in range(len(sample))]
    assert quantile.jackknife(sample, quantile.cornish_fisher) == pytest.approx(expected, abs=1e-12)


def test_the_acceleration_by_hand_on_a_tiny_sample():
    # means of 1, 2, 4, 8 with one value left out: 14/3, 13/3, 11/3, 7/3, whose mean is 15/4; the mean less each is
    # -11/12, -7/12, 1/12 and 17/12, so sum d^3 = 3240 / 1728 and sum d^2 = 460 / 144
    jack = quantile.jackknife(np.array([1.0, 2.0, 4.0, 8.0]), mean)
    assert jack == pytest.approx([14 / 3, 13 / 3, 11 / 3, 7 / 3], abs=1e-12)
    assert quantile.acceleration(jack) == pytest.approx((3240 / 1728) / (6 * (460 / 144) ** 1.5), abs=1e-12)
    assert quantile.acceleration(jack) == pytest.approx(0.054733, abs=1e-6)
    # reversed, the sample's skew and the acceleration change sign
    assert quantile.acceleration(quantile.jackknife(np.array([-8.0, -4.0, -2.0, -1.0]), mean)) == \
        pytest.approx(-0.054733, abs=1e-6)


@pytest.mark.parametrize("point, share", [(3.0, 6 / 16), (4.5, 10 / 16), (0.5, 0.0), (8.0, 15 / 16)])
def test_the_bias_correction_by_hand_count(point, share):
    # eight resample values, two of them 3: below 3 lie two, at or below it four, so (2 + 4) / 16
    found = np.array([5.0, 1.0, 3.0, 3.0, 7.0, 2.0, 8.0, 4.0])
    assert quantile.bias_correction(found, point) == stats.norm.ppf(share)


def test_with_no_bias_correction_or_acceleration_the_bca_levels_are_the_percentile_levels():
    assert quantile.interval_levels(0.0, 0.0) == pytest.approx([0.025, 0.975], abs=1e-12)
    # z0 = 0.1, a = 0.05: z0 + (z0 - 1.96) / (1 + 0.05 (1.96 - 0.1)) and the same at +1.96
    z = stats.norm.ppf(0.975)
    low = stats.norm.cdf(0.1 + (0.1 - z) / (1 - 0.05 * (0.1 - z)))
    high = stats.norm.cdf(0.1 + (0.1 + z) / (1 - 0.05 * (0.1 + z)))
    assert quantile.interval_levels(0.1, 0.05) == pytest.approx([low, high], abs=1e-12)
    assert np.isnan(quantile.interval_levels(0.0, 0.6)[1])


def test_on_a_symmetric_sample_the_bca_interval_of_the_mean_is_near_the_percentile_interval():
    sample = symmetric_sample()
    assert quantile.acceleration(quantile.jackknife(sample, mean)) == pytest.approx(0.0, abs=1e-12)
    found = mean(sample[quantile.resample_indices(len(sample))])
    assert abs(quantile.bias_correction(found, mean(sample))) < 0.05
    low, high = quantile.bootstrap(sample, mean, method="percentile")
    assert quantile.bootstrap(sample, mean, method="bca") == pytest.approx((low, high), abs=0.03 * (high - low))


@pytest.mark.parametrize("method, theirs", [("bca", "BCa"), ("basic", "basic"), ("percentile", "percentile")])
def test_each_interval_agrees_with_scipys_on_resamples_of_its_own(method, theirs):
    # 20,000 resamples each, drawn differently, so the ends agree to the resampling noise only (under 0.8% of the
    # width here, where the three methods lie 2.7% or more apart)
    sample = stats.gamma(400 / 9).rvs(200, random_state=np.random.Generator(np.random.PCG64(3)))
    ours = quantile.bootstrap(sample, quantile.cornish_fisher, resamples=20000, method=method)
    found = stats.bootstrap((sample,), lambda values, axis: quantile.cornish_fisher(np.moveaxis(values, axis, -1)),
                            vectorized=True, n_resamples=20000, method=theirs,
                            random_state=np.random.Generator(np.random.PCG64(5)))
    width = ours[1] - ours[0]
    assert ours == pytest.approx(tuple(found.confidence_interval), abs=0.015 * width)


def second(values):
    return quantile.cornish_fisher(values, truncation="second")


def test_the_gate_takes_the_hull_at_the_level_its_coverage_run_measured():
    assert (quantile.METHOD, quantile.LEVEL, quantile.HULL_LEVEL) == ("hull", 0.95, 0.995)
    assert quantile.HULL_TRUNCATIONS == ("first", "second")
    assert quantile.label() == "95% truncation hull interval"
    assert quantile.label("basic") == "95% basic (reverse percentile) bootstrap interval"
    assert quantile.estimate(gamma_sample()).label == "95% truncation hull interval"
    assert quantile.detail() == ("from the lowest to the highest end of the basic bootstrap intervals at 99.5% of "
                                 "the first and second truncations, on the same resamples")


def test_the_hull_spans_the_basic_intervals_of_both_truncations_on_one_set_of_resamples():
    sample = gamma_sample()
    first = quantile.bootstrap(sample, quantile.cornish_fisher, level=0.995)
    kurtosis = quantile.bootstrap(sample, second, level=0.995)
    assert quantile.hull(sample) == (min(first[0], kurtosis[0]), max(first[1], kurtosis[1]))
    assert quantile.hull(sample) == (kurtosis[0], kurtosis[1])
    found = quantile.estimate(sample)
    assert (found.low_ps, found.high_ps) == quantile.hull(sample)

    # on plotting positions of the skewed beta, skewness 0.298 and excess kurtosis -0.501 as dlxtp_1's sample, the
    # second truncation gives the low end and the first the high: 180.45 and 209.58 ps
    sample = 100 + 100 * stats.beta(*quantile.beta_shapes(0.3, -0.5)).ppf((np.arange(1, 201) - 0.5) / 200)
    first = quantile.bootstrap(sample, quantile.cornish_fisher, level=0.995)
    kurtosis = quantile.bootstrap(sample, second, level=0.995)
    assert quantile.hull(sample) == (kurtosis[0], first[1])
    assert quantile.hull(sample) == pytest.approx((180.447, 209.582), abs=1e-3)


def test_the_hull_agrees_with_scipys_basic_intervals_on_resamples_of_its_own():
    # 20,000 resamples each, drawn differently; at 99.5% the ends sit on the 50th value from either end, so they
    # agree to the resampling noise only, about 1% of the width
    sample = stats.gamma(400 / 9).rvs(200, random_state=np.random.Generator(np.random.PCG64(3)))
    ours = quantile.hull(sample, resamples=20000)
    ends = []
    for truncation in quantile.HULL_TRUNCATIONS:
        found = stats.bootstrap((sample,), lambda values, axis, truncation=truncation: quantile.cornish_fisher(
                                    np.moveaxis(values, axis, -1), truncation=truncation),
                                vectorized=True, n_resamples=20000, method="basic", confidence_level=0.995,
                                random_state=np.random.Generator(np.random.PCG64(5)))
        ends.append(tuple(found.confidence_interval))
    theirs = (min(low for low, _ in ends), max(high for _, high in ends))
    assert ours == pytest.approx(theirs, abs=0.02 * (ours[1] - ours[0]))


@pytest.mark.parametrize("values, option, message", [
    ([1.0, 2.0, 4.0], {}, "needs at least 4 values"),
    (["a", "b", "c", "d"], {}, "not a list of numbers"),
    ([1.0, 2.0, float("inf"), 4.0], {}, "value 2 of the sample is not finite"),
    (None, dict(resamples=0), "the resamples must be"),
    (None, dict(seed=-2), "the bootstrap seed must be"),
])
def test_a_garbled_sample_or_setting_of_the_hull_is_refused(values, option, message):
    with pytest.raises(quantile.QuantileError, match=message):
        quantile.hull(gamma_sample() if values is None else values, **option)


def test_the_hull_states_no_level_but_its_own():
    with pytest.raises(quantile.QuantileError, match="truncation hull interval states 95%, the level its coverage "
                                                     "run measured, not 0.9"):
        quantile.estimate(gamma_sample(), level=0.9)
    assert quantile.estimate(gamma_sample(), level=0.9, method="basic").level == 0.9


def test_the_coverage_floor_is_the_binomials_two_and_a_half_percent_point():
    assert quantile.coverage_floor(1000) == 936
    assert stats.binom.cdf(935, 1000, 0.95) < 0.025 <= stats.binom.cdf(936, 1000, 0.95)
    assert quantile.coverage_floor(1000, 0.9) == 881
    assert quantile.coverage_floor(20) == 17


@pytest.mark.parametrize("method", ["basic", "bca"])
def test_each_method_gives_one_interval_a_seed(method):
    sample = gamma_sample()
    first = quantile.bootstrap(sample, quantile.cornish_fisher, method=method)
    assert quantile.bootstrap(sample, quantile.cornish_fisher, method=method) == first
    assert quantile.bootstrap(sample, quantile.cornish_fisher, seed=2003, method=method) != first


def test_a_bca_interval_without_a_finite_acceleration_is_refused():
    def left_out_fails(values):
        return values.mean(axis=-1) if values.shape[-1] == 5 else np.full(values.shape[:-1], np.nan)

    with pytest.raises(quantile.QuantileError, match="BCa .* interval has no ends"):
        quantile.bootstrap([1.0, 2.0, 3.0, 4.0, 6.0], left_out_fails, method="bca")
    assert quantile.bootstrap([1.0, 2.0, 3.0, 4.0, 6.0], left_out_fails, method="basic")


# the coverage of the interval

def test_the_coverage_populations_have_their_skewness_and_closed_form_quantiles():
    normal, gamma, wide, reflected, lognormal, quadratic, steeper = quantile.coverage_populations()[:7]
    assert [round(population.skew, 9) for population in quantile.coverage_populations()] == \
        [0.0, 0.3, 0.6, -0.3, 0.5, 0.3, 0.6, 0.0, 0.3, 0.0, 0.3]
    assert [round(population.kurtosis, 9) for population in quantile.coverage_populations()[7:]] == [-0.5] * 4
    assert (gamma.kurtosis, reflected.kurtosis) == (pytest.approx(1.5 * 0.09), pytest.approx(1.5 * 0.09))
    assert normal.quantile() == pytest.approx(3.0, abs=1e-12)
    assert gamma.quantile() == pytest.approx(stats.gamma(400 / 9).ppf(PHI3), abs=1e-12)
    # the reflected gamma's Phi(3) quantile is minus the gamma's Phi(-3) quantile
    assert reflected.quantile() == pytest.approx(-stats.gamma(400 / 9).ppf(stats.norm.cdf(-3.0)), abs=1e-12)
    assert reflected.mean == -gamma.mean and reflected.sd == gamma.sd
    drawn = reflected.draw(100_000, np.random.Generator(np.random.PCG64(5)))
    assert np.mean(drawn <= reflected.quantile()) == pytest.approx(PHI3, abs=0.001)


def quadratic_cdf(curve, x):
    """P(z + c (z^2 - 1) <= x): the normal's share between the two roots of c z^2 + z - c - x = 0."""
    root = math.sqrt(1 + 4 * curve * (curve + x))
    return stats.norm.cdf((root - 1) / (2 * curve)) - stats.norm.cdf((-root - 1) / (2 * curve))


@pytest.mark.parametrize("position, skew, curve", [(5, 0.3, 0.0502099), (6, 0.6, 0.1017167)])
def test_the_quadratic_populations_quantile_is_the_map_of_three(position, skew, curve):
    population = quantile.coverage_populations()[position]
    assert population.curve == pytest.approx(curve, abs=1e-7) and population.skew == pytest.approx(skew, abs=1e-9)
    # 3 + 8 c; the second root lies near -1 / c - 3, where the normal holds nothing that a double can show
    assert population.quantile() == pytest.approx(3 + 8 * curve, abs=1e-6)
    assert quadratic_cdf(population.curve, population.quantile()) == pytest.approx(PHI3, abs=1e-15)
    assert stats.norm.cdf(-1 / (2 * population.curve)) < 1e-6
    assert quadratic_cdf(population.curve, population.quantile() - 0.01) < PHI3

    # mean 0, variance 1 + 2 c^2, third moment 6 c + 8 c^3 and fourth 3 + 60 c^2 + 60 c^4 against a large draw
    drawn = population.draw(1_000_000, np.random.Generator(np.random.PCG64(6)))
    assert (np.mean(drawn), np.std(drawn)) == (pytest.approx(0.0, abs=0.003), pytest.approx(population.sd, abs=0.003))
    assert stats.skew(drawn) == pytest.approx(population.skew, abs=0.01)
    assert stats.kurtosis(drawn) == pytest.approx(population.kurtosis, abs=0.03)
    assert population.kurtosis == pytest.approx(4 / 3 * skew ** 2, rel=0.02)
    assert np.mean(drawn <= population.quantile()) == pytest.approx(PHI3, abs=0.0002)


@pytest.mark.parametrize("skew, kurtosis, shapes", [(0.0, -0.5, (4.5, 4.5)), (0.3, -0.5, None),
                                                    (-0.3, -0.5, None), (0.6, 0.5, None)])
def test_the_beta_shapes_give_the_moments_asked_for(skew, kurtosis, shapes):
    # symmetric: a + b = 3 (2 - 0.5) / 0.5 = 9 and a b = 81 / 4, so a = b = 4.5
    found = quantile.beta_shapes(skew, kurtosis)
    if shapes:
        assert found == pytest.approx(shapes, abs=1e-12)
    assert [float(value) for value in stats.beta(*found).stats(moments="sk")] == \
        pytest.approx([skew, kurtosis], abs=1e-12)


@pytest.mark.parametrize("skew, kurtosis", [(0.3, 0.2), (0.0, -2.0), (0.0, 0.0)])
def test_a_skewness_and_kurtosis_that_no_beta_has_is_refused(skew, kurtosis):
    with pytest.raises(quantile.QuantileError, match="no beta has skewness"):
        quantile.beta_shapes(skew, kurtosis)


@pytest.mark.parametrize("position, shapes", [(7, (4.5, 4.5)), (8, (2.5697, 4.0917))])
def test_the_beta_populations_quantile_and_moments_agree_with_scipy(position, shapes):
    from scipy import integrate, special
    population = quantile.coverage_populations()[position]
    first, second = population.distribution.args
    assert (first, second) == pytest.approx(shapes, abs=1e-4)

    # the quantile is scipy's inverse of the incomplete beta; the integral of the density up to it is Phi(3)
    true = population.quantile()
    assert special.betainc(first, second, true) == pytest.approx(PHI3, abs=1e-14)
    area, _ = integrate.quad(population.distribution.pdf, 0.0, true, epsabs=1e-14, epsrel=1e-13)
    assert area == pytest.approx(PHI3, abs=1e-12)

    # moments from the density against the population's own
    raw = [integrate.quad(lambda x, power=power: x ** power * population.distribution.pdf(x), 0.0, 1.0,
                          epsabs=1e-14, epsrel=1e-13)[0] for power in range(1, 5)]
    variance = raw[1] - raw[0] ** 2
    third = raw[2] - 3 * raw[0] * raw[1] + 2 * raw[0] ** 3
    fourth = raw[3] - 4 * raw[0] * raw[2] + 6 * raw[0] ** 2 * raw[1] - 3 * raw[0] ** 4
    assert (population.mean, population.sd) == (pytest.approx(raw[0], abs=1e-12),
                                                pytest.approx(math.sqrt(variance), abs=1e-12))
    assert population.skew == pytest.approx(third / variance ** 1.5, abs=1e-9)
    assert population.kurtosis == pytest.approx(fourth / variance ** 2 - 3, abs=1e-9)
    assert (true - population.mean) / population.sd == pytest.approx(2.551 if position == 7 else 2.823, abs=1e-3)

    drawn = population.draw(1_000_000, np.random.Generator(np.random.PCG64(6)))
    assert stats.skew(drawn) == pytest.approx(population.skew, abs=0.01)
    assert stats.kurtosis(drawn) == pytest.approx(population.kurtosis, abs=0.01)
    assert np.mean(drawn <= true) == pytest.approx(PHI3, abs=0.0002)


def test_the_sinh_arcsinh_moments_by_hand():
    # delta 1 is z itself; delta 0.5 is x = 2 z sqrt(1 + z^2), so E x^2 = 4 (1 + 3) = 16 and
    # E x^4 = 16 E (z^4 + 2 z^6 + z^8) = 16 (3 + 30 + 105)
    assert quantile.SinhArcsinh("", 0.0, 1.0).raw_moments() == pytest.approx((0.0, 1.0, 0.0, 3.0), abs=1e-12)
    assert quantile.SinhArcsinh("", 0.0, 0.5).raw_moments() == pytest.approx((0.0, 16.0, 0.0, 2208.0), abs=1e-9)
    assert quantile.SinhArcsinh("", 0.0, 1.0).quantile() == pytest.approx(3.0, abs=1e-12)


@pytest.mark.parametrize("position, skew, epsilon, delta, sigmas", [(9, 0.0, 0.0, 1.44271, 2.636),
                                                                    (10, 0.3, 0.57522, 1.64678, 2.899)])
def test_the_sinh_arcsinh_populations_quantile_and_moments_agree_with_scipy(position, skew, epsilon, delta, sigmas):
    from scipy import integrate
    population = quantile.coverage_populations()[position]
    assert (population.epsilon, population.delta) == (pytest.approx(epsilon, abs=1e-5),
                                                      pytest.approx(delta, abs=1e-5))

    # the map rises everywhere, so the normal point of the quantile, sinh(delta asinh(q) - epsilon), is 3
    true = population.quantile()
    assert math.sinh(population.delta * math.asinh(true) - population.epsilon) == pytest.approx(3.0, abs=1e-12)

    # moments by integrating the map against the normal density
    raw = [integrate.quad(lambda z, power=power: population.map(z) ** power * stats.norm.pdf(z), -np.inf, np.inf,
                          epsabs=1e-13, epsrel=1e-12)[0] for power in range(1, 5)]
    assert population.raw_moments() == pytest.approx(raw, abs=1e-9)
    assert population.skew == pytest.approx(skew, abs=1e-9)
    assert population.kurtosis == pytest.approx(-0.5, abs=1e-9)
    assert (true - population.mean) / population.sd == pytest.approx(sigmas, abs=1e-3)

    drawn = population.draw(1_000_000, np.random.Generator(np.random.PCG64(6)))
    assert (np.mean(drawn), np.std(drawn)) == (pytest.approx(population.mean, abs=0.003),
                                               pytest.approx(population.sd, abs=0.003))
    assert stats.skew(drawn) == pytest.approx(population.skew, abs=0.01)
    assert stats.kurtosis(drawn) == pytest.approx(population.kurtosis, abs=0.01)
    assert np.mean(drawn <= true) == pytest.approx(PHI3, abs=0.0002)


def test_on_the_platykurtic_populations_the_first_truncation_lies_above_the_quantile():
    # with no sampling, w = 3 + 4 g / 3 lies 0.36 to 0.58 sd above each true quantile, and the kurtosis term
    # (3/4 k = -0.375 at k = -0.5) brings the second truncation within 0.11 sd of it
    for population in quantile.coverage_populations()[7:]:
        true = (population.quantile() - population.mean) / population.sd
        first = quantile.truncated(3.0, population.skew, population.kurtosis, "first")
        second = quantile.truncated(3.0, population.skew, population.kurtosis, "second")
        assert 0.36 < first - true < 0.58 and abs(second - true) < 0.11


def test_the_coverage_counts_agree_with_each_samples_own_interval():
    normal, gamma = quantile.coverage_populations()[:2]
    quadratic = quantile.coverage_populations()[5]
    rows = quantile.coverage((normal, gamma, quadratic), samples=6, seed=11)
    assert [(row.population, row.truncation) for row in rows] == \
        [(population.name, truncation) for population in (normal, gamma, quadratic)
         for truncation in quantile.TRUNCATIONS]
    for number, row in enumerate(rows):
        position = number // len(quantile.TRUNCATIONS)
        population = (normal, gamma, quadratic)[position]
        drawn = population.draw((6, 200), np.random.Generator(np.random.PCG64(11 + position)))
        true = population.quantile()

        def statistic(values):
            return quantile.cornish_fisher(values, truncation=row.truncation)

        assert row.population == population.name and row.samples == 6
        assert list(row.held) == ["percentile", "basic", "bca"] + (["hull"] if row.truncation == "first" else [])
        for method in row.held:
            if method == "hull":
                ends = [quantile.hull(sample) for sample in drawn]
            else:
                ends = [quantile.bootstrap(sample, statistic, method=method) for sample in drawn]
            assert row.held[method] == sum(low <= true <= high for low, high in ends)
            assert row.under[method] == sum(high < true for _, high in ends)
            assert row.over[method] == sum(true < low for low, _ in ends)
            assert row.held[method] + row.under[method] + row.over[method] == 6
            assert row.width_sigma[method] == pytest.approx(np.mean([high - low for low, high in ends]) /
                                                            population.sd, rel=1e-9)
        error = (statistic(drawn) - true) / population.sd
        assert row.bias_sigma == pytest.approx(error.mean(), abs=1e-12)
        assert row.rms_sigma == pytest.approx(math.sqrt(np.mean(error ** 2)), abs=1e-12)
    # the gamma at its own moments, g = 0.3 and k = 0.135: 3 + 0.4, less 0.0975, plus 0.10125
    assert [row.expansion_sigmas for row in rows[:3]] == [3.0, 3.0, 3.0]
    assert [row.expansion_sigmas for row in rows[3:6]] == pytest.approx([3.4, 3.3025, 3.40375], abs=1e-12)
    assert rows[3].true_sigmas == pytest.approx(3.403, abs=1e-3)
    assert rows[6].true_sigmas == pytest.approx(3.393, abs=1e-3) and rows[6].kurtosis == pytest.approx(0.120, abs=1e-3)


@dataclasses.dataclass(frozen=True)
class Elsewhere(quantile.Population):
    """A standard normal whose quantile is put at value."""
    value: float = 0.0

    def quantile(self, sigmas=quantile.SIGMAS):
        return self.value


@pytest.mark.parametrize("value, under, over", [(10.0, 3, 0), (-10.0, 0, 3)])
def test_a_quantile_far_above_or_below_every_sample_is_never_held(value, under, over):
    rows = quantile.coverage((Elsewhere("normal", stats.norm(), 1.0, value),), samples=3)
    assert len(rows) == len(quantile.TRUNCATIONS)
    assert "hull" in rows[0].held
    for row in rows:
        for method in row.held:
            assert (row.held[method], row.under[method], row.over[method]) == (0, under, over)


@pytest.mark.parametrize("option, message", [(dict(samples=0), "samples"), (dict(count=2), "count"),
                                             (dict(resamples=True), "resamples"), (dict(seed=-1), "seed"),
                                             (dict(methods=("percentile", "nokit")), "called 'nokit'"),
                                             (dict(methods=()), "called 'nothing'"),
                                             (dict(count=3), "count"),
                                             (dict(truncations=("first", "third")), "expansion is called 'third'"),
                                             (dict(truncations=()), "expansion is called 'nothing'"),
                                             (dict(truncations=("second",)), "must hold 'first'")])
def test_a_garbled_coverage_setting_is_refused(option, message):
    with pytest.raises(quantile.QuantileError, match=message):
        quantile.coverage(samples=option.pop("samples", 2), **option)


def test_the_coverage_report_and_its_command(tmp_path, capsys):
    from vicorner import cli
    report = tmp_path / "coverage.md"
    assert cli.main(["quantile-coverage", "--samples", "2", "--markdown", str(report)]) == 0
    out = capsys.readouterr().out
    assert "gamma, shape 44.44: skewness +0.300, excess kurtosis +0.135, quantile mean + 3.403 sd" in out
    assert "  skewness squared expansion: 3.302 at its moments" in out
    assert out.rstrip().endswith("s") and "quantile-coverage: 11 populations of 2 samples, 3 truncations" in out
    text = report.read_text()
    assert f"| Command | `vicorner quantile-coverage --samples 2 --markdown {report}` |" in text
    assert "| reflected gamma, shape 44.44 | -0.300 | +0.135 | 2.605 |" in text
    assert "| reflected gamma, shape 44.44 | skewness squared | 2.502 |" in text
    assert "| quadratic in a normal, skewness 0.3 | second | 3.393 |" in text
    # once in the table of truncations, then a row a population in the point estimate and the intervals
    assert text.count("| first |") == text.count("| second |") == 1 + 11 * 2
    assert ("The gate takes the first truncation's quantile with the 95% truncation hull interval, from the lowest "
            "to the highest end of the basic bootstrap intervals at 99.5% of the first and second truncations") in text
    assert "| beta, shapes 2.57 and 4.09 | +0.300 | -0.500 | 2.823 |" in text
    assert "in at least 1 of the 2 samples, the binomial's 2.5% point at 95%" in text
    assert text.count("| yes |") + text.count("| no |") == 11
    assert "95% truncation hull interval: " in out and "populations hold 95%, at least 1 of 2 samples each" in out
    assert cli.main(["quantile-coverage", "--samples", "2", "--seed", "1001", "--markdown", str(report)]) == 0
    capsys.readouterr()
    text = report.read_text()
    assert f"| Command | `vicorner quantile-coverage --samples 2 --seed 1001 --markdown {report}` |" in text
    assert "drawn by PCG64(seed + i) for the i-th population, seed 1001 |" in text
    assert cli.main(["quantile-coverage", "--samples", "2", "--seed", "-1"]) == 1
    assert "quantile-coverage: FAIL, the seed must be a whole number of at least 0, not -1" in capsys.readouterr().out
    assert cli.main(["quantile-coverage", "--samples", "0"]) == 1
    assert "quantile-coverage: FAIL, the samples must be a whole number of at least 1, not 0" in \
        capsys.readouterr().out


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
