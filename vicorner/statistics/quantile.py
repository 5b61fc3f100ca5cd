"""The Cornish-Fisher Phi(n) quantile of a plain sample, its bootstrap interval and its coverage, and the gate."""

import functools
import math
import numbers
import shlex
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SIGMAS = 3.0
LEVEL = 0.95
RESAMPLES = 2000
BOOTSTRAP_SEED = 2002
FIT_PERCENTS = (90.0, 95.0)
# the search's values lie on the 0.25 ps lattice, so this only absorbs rounding of the interval's ends
TOLERANCE_PS = 1e-9


class QuantileError(ValueError):
    """A sample, level or interval that the estimate or the gate cannot take."""


def checked_sample(values):
    """values as a 1-D array of at least three finite numbers that are not all equal."""
    try:
        sample = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise QuantileError(f"the sample is not a list of numbers ({exc})") from None
    if sample.ndim != 1:
        raise QuantileError(f"the sample must be one list of values, not an array of shape {sample.shape}")
    if len(sample) < 3:
        raise QuantileError(f"a skewness needs at least 3 values, and the sample holds {len(sample)}")
    if not np.isfinite(sample).all():
        raise QuantileError(f"value {int(np.flatnonzero(~np.isfinite(sample))[0])} of the sample is not finite")
    if np.ptp(sample) == 0:
        raise QuantileError(f"all {len(sample)} values of the sample are equal, so it has no spread")
    return sample


def normal_point(percent):
    """z at which the standard normal's cumulative probability is percent / 100."""
    from scipy.stats import norm
    return float(norm.ppf(percent / 100))


def moments(sample):
    """(mean, standard deviation, skewness) along the last axis.

    The deviation takes n - 1 and the skewness is the adjusted
    Fisher-Pearson G1, the forms that are unbiased for a normal sample.
    """
    count = sample.shape[-1]
    mean = sample.mean(axis=-1)
    centred = sample - mean[..., None]
    square = centred * centred
    second = square.mean(axis=-1)
    third = (square * centred).mean(axis=-1)
    sd = np.sqrt(second * count / (count - 1))
    with np.errstate(invalid="ignore", divide="ignore"):
        skew = third / second ** 1.5 * math.sqrt(count * (count - 1)) / (count - 2)
    return mean, sd, skew


def shape_moments(sample):
    """(mean, standard deviation, skewness, excess kurtosis) along the last axis.

    The first three are those of moments, and the excess kurtosis is the
    adjusted G2, as scipy's kurtosis with bias=False.
    """
    count = sample.shape[-1]
    mean, sd, skew = moments(sample)
    centred = sample - mean[..., None]
    square = centred * centred
    second = square.mean(axis=-1)
    fourth = (square * square).mean(axis=-1)
    with np.errstate(invalid="ignore", divide="ignore"):
        kurtosis = ((count + 1) * (fourth / second ** 2 - 3) + 6) * (count - 1) / ((count - 2) * (count - 3))
    return mean, sd, skew, kurtosis


# the truncations of the expansion that the coverage run compares
TRUNCATIONS = {
    "first": "z + (z^2 - 1) g / 6",
    "skewness squared": "z + (z^2 - 1) g / 6 - (2 z^3 - 5 z) g^2 / 36",
    "second": "z + (z^2 - 1) g / 6 - (2 z^3 - 5 z) g^2 / 36 + (z^3 - 3 z) k / 24",
}
TRUNCATION = "first"


def truncated(z, skew, kurtosis, truncation):
    """The Cornish-Fisher quantile in sigmas at the normal point z, cut as truncation says."""
    if truncation not in TRUNCATIONS:
        raise QuantileError(f"no truncation of the expansion is called {truncation!r}; there are "
                            f"{', '.join(TRUNCATIONS)}")
    found = expansion(z, skew)
    if truncation != "first":
        found = found - (2 * z ** 3 - 5 * z) * skew ** 2 / 36
    if truncation == "second":
        found = found + (z ** 3 - 3 * z) * kurtosis / 24
    return found


def expansion(z, skew):
    """The Cornish-Fisher quantile in sigmas at the normal point z, to the first skewness term.

    w = z + (z^2 - 1) g / 6. The g^2 and kurtosis terms are left out
    (Method, Plain Monte Carlo).
    """
    return z + (z * z - 1) * skew / 6


def cornish_fisher(sample, sigmas=SIGMAS, truncation=TRUNCATION):
    """The Phi(sigmas) quantile along the last axis: mean plus sd times the expansion, cut as truncation says."""
    mean, sd, skew, kurtosis = shape_moments(np.asarray(sample, dtype=float))
    return mean + sd * truncated(sigmas, skew, kurtosis, truncation)


def plain(sample, sigmas=SIGMAS):
    """mean plus sigmas standard deviations along the last axis."""
    mean, sd, _ = moments(np.asarray(sample, dtype=float))
    return mean + sigmas * sd


# the bootstrap intervals of one statistic, then the gate's, which spans two truncations
BOOTSTRAPS = {"percentile": "percentile", "basic": "basic (reverse percentile)",
              "bca": "BCa (bias-corrected and accelerated)"}
METHODS = {**BOOTSTRAPS, "hull": "truncation hull"}
METHOD = "hull"
LABELS = {"percentile": "Percentile", "basic": "Basic", "bca": "BCa", "hull": "Hull"}
HULL_TRUNCATIONS = ("first", "second")
# each basic interval of the hull is taken at 99.5%, because at 95% the bootstrap of 200 values understates the
# spread of the skewness and kurtosis; at 99.5% the hull holds the stated LEVEL on every population of the
# coverage run (runs/quantile_coverage.md)
HULL_LEVEL = 0.995


def label(method=METHOD, level=LEVEL):
    """The interval's name with the level it states, as printouts and reports give it."""
    if method == "hull":
        return f"{level:.0%} {METHODS[method]} interval"
    return f"{level:.0%} {METHODS[method]} bootstrap interval"


def detail(method=METHOD):
    """How the interval is made, in a phrase."""
    if method == "hull":
        return (f"from the lowest to the highest end of the basic bootstrap intervals at {HULL_LEVEL:.1%} of the "
                f"{' and '.join(HULL_TRUNCATIONS)} truncations, on the same resamples")
    return f"on the {TRUNCATION} truncation's quantile alone"


def resample_indices(count, resamples=RESAMPLES, seed=BOOTSTRAP_SEED):
    """The resamples as rows of PCG64(seed)'s integers in [0, count)."""
    return np.random.Generator(np.random.PCG64(seed)).integers(0, count, (resamples, count))


def jackknife(samples, statistic):
    """statistic of each sample with one value left out, the left-out value's index along a new last axis."""
    count = samples.shape[-1]
    kept = np.arange(count - 1)
    kept = kept + (kept >= np.arange(count)[:, None])
    return statistic(samples[..., kept])


def acceleration(jack):
    """The BCa acceleration from the jackknife values along the last axis.

    a = sum(d^3) / (6 sum(d^2)^1.5), d the jackknife mean less each value.
    """
    spread = jack.mean(axis=-1, keepdims=True) - jack
    square = spread * spread
    with np.errstate(invalid="ignore", divide="ignore"):
        return (square * spread).sum(axis=-1) / (6 * square.sum(axis=-1) ** 1.5)


def bias_correction(found, point):
    """z0, the normal point of the share of resample values below the sample's own, a tie counted half."""
    from scipy.stats import norm
    point = np.asarray(point)[..., None]
    share = ((found < point).sum(axis=-1) + (found <= point).sum(axis=-1)) / (2 * found.shape[-1])
    return norm.ppf(share)


def interval_levels(z0, accel, level=LEVEL):
    """The BCa's lower and upper levels (fractions) along a new last axis."""
    from scipy.stats import norm
    tail = norm.ppf((1 - level) / 2)
    ends = np.asarray(z0)[..., None] + np.array([tail, -tail])
    scale = 1 - np.asarray(accel)[..., None] * ends
    # past the pole of the correction the levels turn back, so such an interval has no ends
    with np.errstate(invalid="ignore", divide="ignore"):
        return np.where(scale > 0, norm.cdf(np.asarray(z0)[..., None] + ends / scale), np.nan)


def sorted_percentiles(ordered, levels):
    """The values at levels (fractions, along the last axis) of rows sorted along the last axis.

    Linear between order statistics, as numpy's default percentile.
    """
    place = levels * (ordered.shape[-1] - 1)
    below = np.floor(place).astype(int)
    above = np.minimum(below + 1, ordered.shape[-1] - 1)
    low = np.take_along_axis(ordered, below, axis=-1)
    high = np.take_along_axis(ordered, above, axis=-1)
    return low + (high - low) * (place - below)


def interval_ends(point, found, jack, level=LEVEL, methods=tuple(BOOTSTRAPS)):
    """{method: (low, high)} of the bootstrap intervals from the samples' values and their resamples'.

    found holds the resamples' values sorted along the last axis, and jack
    gives the jackknife values, which only BCa asks for.
    """
    tail = (1 - level) / 2
    plain = sorted_percentiles(found, np.broadcast_to([tail, 1 - tail], np.shape(point) + (2,)))
    ends = {}
    for method in methods:
        if method == "percentile":
            pair = plain
        elif method == "basic":
            pair = 2 * np.asarray(point)[..., None] - plain[..., ::-1]
        elif method == "bca":
            levels = interval_levels(bias_correction(found, point), acceleration(jack()), level)
            valid = np.isfinite(levels).all(axis=-1, keepdims=True)
            pair = np.where(valid, sorted_percentiles(found, np.where(valid, levels, 0.0)), np.nan)
        else:
            raise QuantileError(f"no bootstrap interval is called {method!r}; there are {', '.join(BOOTSTRAPS)}")
        ends[method] = (pair[..., 0], pair[..., 1])
    return ends


def hull_of(ends):
    """(low, high) spanning every (low, high) of ends, element by element."""
    lows, highs = zip(*ends)
    return functools.reduce(np.minimum, lows), functools.reduce(np.maximum, highs)


def intervals(samples, statistic, chosen, level=LEVEL, methods=tuple(BOOTSTRAPS)):
    """{method: (low, high)} of the bootstrap intervals of every sample along the leading axes.

    chosen holds the resamples' indices, one row a resample, the same for every sample.
    """
    point = statistic(samples)
    found = np.sort(statistic(samples[..., chosen]), axis=-1)
    return found, interval_ends(point, found, lambda: jackknife(samples, statistic), level, methods)


def bootstrap(sample, statistic, resamples=RESAMPLES, seed=BOOTSTRAP_SEED, level=LEVEL, method="basic"):
    """(low, high) of the bootstrap interval of statistic over resamples drawn with replacement.

    The resamples are the rows of PCG64(seed)'s integers in [0, n), so a
    seed gives one interval and the sample's order matters.
    """
    sample = checked_sample(sample)
    if isinstance(resamples, bool) or not isinstance(resamples, numbers.Integral) or resamples < 2:
        raise QuantileError(f"the resamples must be a whole number of at least 2, not {resamples!r}")
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral) or seed < 0:
        raise QuantileError(f"the bootstrap seed must be a whole number of at least 0, not {seed!r}")
    if not 0 < level < 1:
        raise QuantileError(f"the level must lie between 0 and 1, not {level!r}")
    if method not in BOOTSTRAPS:
        raise QuantileError(f"no bootstrap interval is called {method!r}; there are {', '.join(BOOTSTRAPS)}")
    found, ends = intervals(sample, statistic, resample_indices(len(sample), resamples, seed), level, (method,))
    if not np.isfinite(found).all():
        raise QuantileError(f"{int(np.sum(~np.isfinite(found)))} of the {resamples} resamples give no value, "
                            "because their values are all equal")
    low, high = ends[method]
    if not (np.isfinite(low) and np.isfinite(high)):
        raise QuantileError(f"the {METHODS[method]} interval has no ends on this sample, because its bias "
                            "correction or acceleration is not finite")
    return float(low), float(high)


def hull(sample, sigmas=SIGMAS, resamples=RESAMPLES, seed=BOOTSTRAP_SEED, level=HULL_LEVEL):
    """(low, high) of the truncation hull: the lowest low end and the highest high end of the basic intervals
    of the first and second truncations at level, on the same resamples."""
    sample = checked_sample(sample)
    if len(sample) < 4:
        raise QuantileError(f"the kurtosis of the second truncation needs at least 4 values, and the sample holds "
                            f"{len(sample)}")
    low, high = hull_of([bootstrap(sample, functools.partial(cornish_fisher, sigmas=sigmas, truncation=truncation),
                                   resamples, seed, level, "basic") for truncation in HULL_TRUNCATIONS])
    return float(low), float(high)


@dataclass(frozen=True)
class Fit:
    """The expansion at a percentile against the sample's own percentile."""
    percent: float
    sample_ps: float
    expansion_ps: float

    @property
    def error_ps(self):
        return self.expansion_ps - self.sample_ps


@dataclass(frozen=True)
class Estimate:
    count: int
    mean_ps: float
    sd_ps: float
    skew: float
    kurtosis: float
    sigmas: float
    quantile_ps: float
    low_ps: float
    high_ps: float
    plain_ps: float
    resamples: int
    seed: int
    level: float
    fits: tuple
    method: str = METHOD
    second_ps: float = None

    @property
    def label(self):
        return label(self.method, self.level)

    @property
    def width_ps(self):
        return self.high_ps - self.low_ps

    @property
    def width_sigma(self):
        return self.width_ps / self.sd_ps


def estimate(values, sigmas=SIGMAS, resamples=RESAMPLES, seed=BOOTSTRAP_SEED, level=LEVEL, method=METHOD):
    """The Phi(sigmas) quantile of the sample with its interval, mean plus sigmas sd, and the fits.

    The quantile is the first truncation's, and second_ps the second's. The
    fits compare the expansion at the 90th and 95th percentiles with the
    sample's own, interpolated linearly between order statistics.
    """
    from scipy.stats import kurtosis

    sample = checked_sample(values)
    mean, sd, skew = (float(value) for value in moments(sample))
    if method == "hull":
        # the hull's level is the one its coverage run measured, so it takes no other
        if level != LEVEL:
            raise QuantileError(f"the {METHODS[method]} interval states {LEVEL:.0%}, the level its coverage run "
                                f"measured, not {level!r}")
        low, high = hull(sample, sigmas, resamples, seed)
    else:
        low, high = bootstrap(sample, lambda chosen: cornish_fisher(chosen, sigmas), resamples, seed, level, method)
    fits = tuple(Fit(percent, float(np.percentile(sample, percent)),
                     mean + sd * float(expansion(normal_point(percent), skew))) for percent in FIT_PERCENTS)
    return Estimate(len(sample), mean, sd, skew, float(kurtosis(sample, bias=False)), sigmas,
                    mean + sd * float(expansion(sigmas, skew)), low, high, mean + sigmas * sd, resamples, seed,
                    level, fits, method, float(cornish_fisher(sample, sigmas, "second")) if len(sample) > 3 else None)


# the gate

@dataclass(frozen=True)
class Verdict:
    passed: bool
    value_ps: float
    low_ps: float
    high_ps: float

    @property
    def line(self):
        where = ("inside" if self.passed else
                 "below" if self.value_ps < self.low_ps else "above")
        return (f"search {self.value_ps:.2f} ps {where} the Monte Carlo interval {self.low_ps:.2f} to "
                f"{self.high_ps:.2f} ps")


def gate(value_ps, low_ps, high_ps):
    """Whether the search's value lies inside the interval, both ends included."""
    for name, number in (("the search's value", value_ps), ("the interval's low end", low_ps),
                         ("the interval's high end", high_ps)):
        if isinstance(number, bool) or not isinstance(number, numbers.Real) or not math.isfinite(number):
            raise QuantileError(f"{name} must be a finite number of ps, not {number!r}")
    if low_ps > high_ps:
        raise QuantileError(f"the interval's low end {low_ps:.2f} ps lies above its high end {high_ps:.2f} ps")
    passed = low_ps - TOLERANCE_PS <= value_ps <= high_ps + TOLERANCE_PS
    return Verdict(passed, float(value_ps), float(low_ps), float(high_ps))


# coverage of the interval

COVERAGE_SAMPLES = 1000
COVERAGE_SEED = 1
COVERAGE_COUNT = 200
# values held at once in the resamples of one chunk of samples
CHUNK_VALUES = 4_000_000


@dataclass(frozen=True)
class Population:
    name: str
    distribution: object
    sign: float = 1.0

    def draw(self, shape, generator):
        return self.sign * self.distribution.rvs(shape, random_state=generator)

    @property
    def mean(self):
        return self.sign * float(self.distribution.mean())

    @property
    def sd(self):
        return float(self.distribution.std())

    @property
    def skew(self):
        return self.sign * float(self.distribution.stats(moments="s"))

    @property
    def kurtosis(self):
        return float(self.distribution.stats(moments="k"))

    def quantile(self, sigmas=SIGMAS):
        from scipy.stats import norm
        if self.sign > 0:
            return float(self.distribution.ppf(norm.cdf(sigmas)))
        return -float(self.distribution.ppf(norm.cdf(-sigmas)))


@dataclass(frozen=True)
class QuadraticNormal:
    """x = z + c (z^2 - 1) of a standard normal z, with c at least 0."""
    name: str
    curve: float

    def draw(self, shape, generator):
        z = generator.standard_normal(shape)
        return z + self.curve * (z * z - 1)

    @property
    def mean(self):
        return 0.0

    @property
    def sd(self):
        return math.sqrt(1 + 2 * self.curve ** 2)

    @property
    def skew(self):
        return (6 * self.curve + 8 * self.curve ** 3) / self.sd ** 3

    @property
    def kurtosis(self):
        return (3 + 60 * self.curve ** 2 + 60 * self.curve ** 4) / self.sd ** 4 - 3

    def quantile(self, sigmas=SIGMAS):
        # x rises with z above z = -1 / (2 c), and the normal's share below the other root that gives the same x
        # is negligible (about Phi(-23) at c = 0.05), so the quantile is the map of sigmas
        return sigmas + self.curve * (sigmas * sigmas - 1)


@dataclass(frozen=True)
class SinhArcsinh:
    """x = sinh((asinh(z) + epsilon) / delta) of a standard normal z; a delta above 1 thins both tails."""
    name: str
    epsilon: float
    delta: float

    def map(self, z):
        return np.sinh((np.arcsinh(z) + self.epsilon) / self.delta)

    def draw(self, shape, generator):
        return self.map(generator.standard_normal(shape))

    def raw_moments(self):
        """E x, E x^2, E x^3 and E x^4 by Jones and Pewsey (2009), from E cosh(q asinh z) = P(q)."""
        from scipy.special import kv

        def expected_cosh(order):
            return math.exp(0.25) / math.sqrt(8 * math.pi) * (kv((order + 1) / 2, 0.25) + kv((order - 1) / 2, 0.25))

        shift = self.epsilon / self.delta
        one, two, three, four = (expected_cosh(power / self.delta) for power in (1, 2, 3, 4))
        return (math.sinh(shift) * one,
                (math.cosh(2 * shift) * two - 1) / 2,
                (math.sinh(3 * shift) * three - 3 * math.sinh(shift) * one) / 4,
                (math.cosh(4 * shift) * four - 4 * math.cosh(2 * shift) * two + 3) / 8)

    def central_moments(self):
        first, second, third, fourth = self.raw_moments()
        variance = second - first ** 2
        return (variance, third - 3 * first * second + 2 * first ** 3,
                fourth - 4 * first * third + 6 * first ** 2 * second - 3 * first ** 4)

    @property
    def mean(self):
        return self.raw_moments()[0]

    @property
    def sd(self):
        return math.sqrt(self.central_moments()[0])

    @property
    def skew(self):
        variance, third, _ = self.central_moments()
        return third / variance ** 1.5

    @property
    def kurtosis(self):
        variance, _, fourth = self.central_moments()
        return fourth / variance ** 2 - 3

    def quantile(self, sigmas=SIGMAS):
        # the map rises with z everywhere, so the quantile is the map of sigmas
        return float(self.map(sigmas))


def beta_shapes(skew, kurtosis):
    """(a, b) of the beta with this skewness and excess kurtosis, by the method of moments.

    a + b = 3 (2 + k - g^2) / (1.5 g^2 - k), which needs g^2 - 2 < k < 1.5 g^2.
    """
    square = skew * skew
    if not square - 2 < kurtosis < 1.5 * square:
        raise QuantileError(f"no beta has skewness {skew:g} and excess kurtosis {kurtosis:g}")
    total = 3 * (2 + kurtosis - square) / (1.5 * square - kurtosis)
    product = total ** 2 / (4 + square * (total + 2) ** 2 / (4 * (total + 1)))
    spread = math.sqrt(max(total ** 2 - 4 * product, 0.0))
    low, high = (total - spread) / 2, (total + spread) / 2
    return (low, high) if skew >= 0 else (high, low)


@functools.cache
def coverage_populations():
    """The populations the interval is measured on: skewness 0, 0.3, 0.6, -0.3, 0.5, 0.3 and 0.6 with excess
    kurtosis 0 to 0.54, then skewness 0 and 0.3 with excess kurtosis -0.5, bounded (beta) and not."""
    from scipy import optimize, stats

    def lognormal_skew(shape):
        return float(stats.lognorm(shape).stats(moments="s")) - 0.5

    def quadratic(skew):
        curve = optimize.brentq(lambda value: QuadraticNormal("", value).skew - skew, 0.0, 0.5)
        return QuadraticNormal(f"quadratic in a normal, skewness {skew:g}", curve)

    def beta(skew, kurtosis):
        shapes = beta_shapes(skew, kurtosis)
        return Population(f"beta, shapes {shapes[0]:.3g} and {shapes[1]:.3g}", stats.beta(*shapes))

    def sinh_arcsinh(skew, kurtosis):
        def epsilon(delta):
            if skew == 0:
                return 0.0
            return optimize.brentq(lambda value: SinhArcsinh("", value, delta).skew - skew, 0.0, 5.0)

        delta = optimize.brentq(lambda value: SinhArcsinh("", epsilon(value), value).kurtosis - kurtosis, 1.0, 3.0)
        return SinhArcsinh(f"sinh-arcsinh, skewness {skew:g}, excess kurtosis {kurtosis:g}", epsilon(delta), delta)

    return (Population("normal", stats.norm()),
            Population("gamma, shape 44.44", stats.gamma(400 / 9)),
            Population("gamma, shape 11.11", stats.gamma(100 / 9)),
            Population("reflected gamma, shape 44.44", stats.gamma(400 / 9), -1.0),
            Population("lognormal, skewness 0.5", stats.lognorm(optimize.brentq(lognormal_skew, 0.05, 0.5))),
            quadratic(0.3), quadratic(0.6),
            beta(0.0, -0.5), beta(0.3, -0.5), sinh_arcsinh(0.0, -0.5), sinh_arcsinh(0.3, -0.5))


@dataclass(frozen=True)
class Coverage:
    population: str
    truncation: str
    skew: float
    kurtosis: float
    samples: int
    true_sigmas: float
    expansion_sigmas: float
    bias_sigma: float
    rms_sigma: float
    held: dict
    under: dict
    over: dict
    width_sigma: dict

    def share(self, method):
        return self.held[method] / self.samples


def coverage_floor(samples, level=LEVEL):
    """The fewest samples of samples that an interval must hold to state level: the binomial's 2.5% point.

    An interval that holds level exactly shows fewer one time in forty or
    less (936 of 1,000 at 95%, shown fewer 2.1% of the time).
    """
    from scipy.stats import binom
    return int(binom.ppf(0.025, samples, level))


def coverage(populations=None, samples=COVERAGE_SAMPLES, count=COVERAGE_COUNT, resamples=RESAMPLES,
             seed=COVERAGE_SEED, level=LEVEL, sigmas=SIGMAS, methods=tuple(METHODS),
             truncations=tuple(TRUNCATIONS)):
    """How often each interval method holds every population's true quantile, for each truncation of the
    expansion, over samples drawn from the population; one row a population and truncation.

    The i-th population's samples are drawn by PCG64(seed + i), and every
    sample takes the same resamples, those of estimate, as a measured
    setup does. The hull spans truncations, so it is counted on the first
    truncation's row only, whose quantile the gate reports.
    """
    for name, number, least in (("samples", samples, 1), ("count", count, 4), ("resamples", resamples, 2),
                                ("seed", seed, 0)):
        if isinstance(number, bool) or not isinstance(number, numbers.Integral) or number < least:
            raise QuantileError(f"the {name} must be a whole number of at least {least}, not {number!r}")
    unknown = [method for method in methods if method not in METHODS]
    if unknown or not methods:
        raise QuantileError(f"no bootstrap interval is called {unknown[0] if unknown else 'nothing'!r}; "
                            f"there are {', '.join(METHODS)}")
    unknown = [truncation for truncation in truncations if truncation not in TRUNCATIONS]
    if unknown or not truncations:
        raise QuantileError(f"no truncation of the expansion is called {unknown[0] if unknown else 'nothing'!r}; "
                            f"there are {', '.join(TRUNCATIONS)}")
    spans = "hull" in methods
    if spans and TRUNCATION not in truncations:
        raise QuantileError(f"the hull is counted on the {TRUNCATION} truncation's rows, so the truncations must "
                            f"hold {TRUNCATION!r}")
    single = tuple(method for method in methods if method in BOOTSTRAPS)
    needed = tuple(dict.fromkeys(tuple(truncations) + (HULL_TRUNCATIONS if spans else ())))
    counted = {truncation: single + (("hull",) if spans and truncation == TRUNCATION else ())
               for truncation in truncations}
    chosen = resample_indices(count, resamples, BOOTSTRAP_SEED)
    chunk = max(1, CHUNK_VALUES // (resamples * count))
    rows = []
    for position, population in enumerate(populations or coverage_populations()):
        drawn = population.draw((samples, count), np.random.Generator(np.random.PCG64(seed + position)))
        true = population.quantile(sigmas)
        sd = population.sd
        whole = shape_moments(drawn)
        held = {truncation: {method: 0 for method in counted[truncation]} for truncation in truncations}
        under = {truncation: dict(held[truncation]) for truncation in truncations}
        over = {truncation: dict(held[truncation]) for truncation in truncations}
        width = {truncation: {method: 0.0 for method in counted[truncation]} for truncation in truncations}
        for start in range(0, samples, chunk):
            part = drawn[start:start + chunk]
            sample_moments = shape_moments(part)
            resample_moments = shape_moments(part[..., chosen])
            jack_moments = jackknife(part, shape_moments) if "bca" in methods else None
            found = {truncation: {} for truncation in truncations}
            inner = []
            for truncation in needed:
                def value(moments_found):
                    return moments_found[0] + moments_found[1] * truncated(sigmas, moments_found[2],
                                                                           moments_found[3], truncation)

                point = value(sample_moments)
                ordered = np.sort(value(resample_moments), axis=-1)
                if truncation in truncations:
                    found[truncation] = interval_ends(point, ordered, lambda: value(jack_moments), level, single)
                if spans and truncation in HULL_TRUNCATIONS:
                    inner.append(interval_ends(point, ordered, None, HULL_LEVEL, ("basic",))["basic"])
            if spans:
                found[TRUNCATION]["hull"] = hull_of(inner)
            for truncation in truncations:
                for method, (low, high) in found[truncation].items():
                    if not (np.isfinite(low).all() and np.isfinite(high).all()):
                        raise QuantileError(f"a sample of {population.name} has no {METHODS[method]} interval "
                                            f"with the {truncation} expansion")
                    held[truncation][method] += int(np.sum((low <= true) & (true <= high)))
                    under[truncation][method] += int(np.sum(high < true))
                    over[truncation][method] += int(np.sum(true < low))
                    width[truncation][method] += float(np.sum(high - low))
        for truncation in truncations:
            error = (whole[0] + whole[1] * truncated(sigmas, whole[2], whole[3], truncation) - true) / sd
            rows.append(Coverage(population.name, truncation, population.skew, population.kurtosis, samples,
                                 (true - population.mean) / sd,
                                 float(truncated(sigmas, population.skew, population.kurtosis, truncation)),
                                 float(error.mean()), float(np.sqrt(np.mean(error * error))), held[truncation],
                                 under[truncation], over[truncation],
                                 {method: width[truncation][method] / samples / sd for method in counted[truncation]}))
    return rows


def coverage_markdown(rows, command, root, seconds=None, seed=COVERAGE_SEED):
    """The coverage report: each truncation's error and each method's coverage and width, by population, then the
    gate's interval against its stated level."""
    from .. import reporting

    samples = rows[0].samples if rows else 0
    methods = [method for method in BOOTSTRAPS if rows and method in rows[0].held]
    truncations = list(dict.fromkeys(row.truncation for row in rows))
    populations = list({row.population: row for row in rows}.values())
    spanned = [row for row in rows if "hull" in row.held]
    floor = coverage_floor(samples)
    lines = ["# Coverage of the Monte Carlo quantile's interval", "",
             f"Samples of {COVERAGE_COUNT} values are drawn from populations whose Phi(3) quantile is known in "
             "closed form or by an exact inverse. Each sample's Cornish-Fisher quantile is taken with every "
             "truncation of the expansion below and given every bootstrap interval on the resamples that "
             f"`vicorner montecarlo` uses ({RESAMPLES:,} of PCG64 seed {BOOTSTRAP_SEED}, {LEVEL:.0%}). An interval "
             "holds when the true quantile lies inside it, both ends included. The gate takes the "
             f"{TRUNCATION} truncation's quantile with the {label()}, {detail()} (Method, Plain Monte Carlo).", "",
             *reporting.run_table(root, command), "",
             "| Setting | Value |", "| --- | --- |",
             f"| samples a population | {samples:,}, drawn by PCG64(seed + i) for the i-th population, seed "
             f"{seed} |",
             f"| values a sample | {COVERAGE_COUNT} |",
             f"| methods | {', '.join(METHODS[method] for method in methods)} at {LEVEL:.0%}"
             f"{f', and the {METHODS[METHOD]}' if spanned else ''} |"]
    if seconds is not None:
        lines.append(f"| wall seconds | {seconds:.0f} |")
    lines += ["", "## Truncations", "",
              "The quantile is m + s w with the sample's mean m, sd s, skewness g (G1) and excess kurtosis k "
              "(G2), and w at the normal point z is:", "",
              "| Truncation | w |", "| --- | --- |"]
    lines += [f"| {truncation} | {TRUNCATIONS[truncation]} |" for truncation in truncations]
    lines += ["", "## Populations", "",
              "The quantile is given as the population's mean plus so many of its sd. The quadratic population "
              "is x = z + c (z^2 - 1) of a standard normal z, whose Phi(3) quantile is 3 + 8 c. The sinh-arcsinh "
              "population is x = sinh((asinh(z) + e) / d), whose Phi(3) quantile is sinh((asinh(3) + e) / d), and "
              "the beta's is scipy's inverse of the incomplete beta.", "",
              "| Population | Skewness | Excess kurtosis | True quantile |", "| --- | ---: | ---: | ---: |"]
    lines += [f"| {row.population} | {row.skew:+.3f} | {row.kurtosis:+.3f} | {row.true_sigmas:.3f} |"
              for row in populations]
    lines += ["", "## Point estimate", "",
              "The expansion at the population's own moments, against the true quantile above, is the error "
              "that the truncation makes with no sampling. The errors of the samples' quantiles against the true "
              "quantile are in the population's sd.", "",
              "| Population | Truncation | Expansion at its moments | Mean error | Root mean square error |",
              "| --- | --- | ---: | ---: | ---: |"]
    lines += [f"| {row.population} | {row.truncation} | {row.expansion_sigmas:.3f} | {row.bias_sigma:+.3f} | "
              f"{row.rms_sigma:.3f} |" for row in rows]
    if methods:
        shown = "basic" if "basic" in methods else methods[0]
        lines += ["", "## Intervals", "",
                  f"Each method's coverage at {LEVEL:.0%}, and for the {METHODS[shown]} interval the samples whose "
                  "interval lies wholly below or wholly above the true quantile. The widths are means over the "
                  "samples, in the population's sd, and the percentile and basic intervals have the same width.",
                  "",
                  "| Population | Truncation | " + " | ".join(LABELS[method] for method in methods) +
                  f" | {LABELS[shown]} below | {LABELS[shown]} above | " +
                  " | ".join(f"{LABELS[method]} width" for method in methods if method != "percentile") + " |",
                  "| --- | --- | " + " | ".join("---:" for _ in methods) + " | ---: | ---: | " +
                  " | ".join("---:" for method in methods if method != "percentile") + " |"]
        for row in rows:
            lines.append(f"| {row.population} | {row.truncation} | " +
                         " | ".join(f"{row.share(method):.1%}" for method in methods) +
                         f" | {row.under[shown]} | {row.over[shown]} | " +
                         " | ".join(f"{row.width_sigma[method]:.3f}" for method in methods if method != "percentile")
                         + " |")
    if spanned:
        kept = sum(row.held["hull"] >= floor for row in spanned)
        shares = [row.share("hull") for row in spanned]
        lines += ["", "## The gate's interval", "",
                  f"The {label()} runs {detail()}. It states {LEVEL:.0%} on a population when it holds the true "
                  f"quantile in at least {floor:,} of the {samples:,} samples, the binomial's 2.5% point at "
                  f"{LEVEL:.0%}, so an interval that holds {LEVEL:.0%} exactly shows fewer one time in forty or "
                  "less. Below and above count the samples whose interval lies wholly below or wholly above the "
                  "true quantile, and the width is the mean over the samples in the population's sd.", "",
                  f"| Population | Skewness | Excess kurtosis | Held | Below | Above | Width | Holds {LEVEL:.0%} |",
                  "| --- | ---: | ---: | ---: | ---: | ---: | ---: | --- |"]
        lines += [f"| {row.population} | {row.skew:+.3f} | {row.kurtosis:+.3f} | {row.share('hull'):.1%} | "
                  f"{row.under['hull']} | {row.over['hull']} | {row.width_sigma['hull']:.3f} | "
                  f"{'yes' if row.held['hull'] >= floor else 'no'} |" for row in spanned]
        lines += ["", f"The {METHODS[METHOD]} held {min(shares):.1%} to {max(shares):.1%}, and {kept} of "
                  f"{len(spanned)} populations hold {LEVEL:.0%} by the rule above."]
    lines.append("")
    return "\n".join(lines)


def command_quantile_coverage(args, root):
    started = time.monotonic()
    try:
        rows = coverage(samples=args.samples, seed=args.seed)
    except QuantileError as exc:
        print(f"quantile-coverage: FAIL, {exc}")
        return 1
    seconds = time.monotonic() - started
    shown = None
    for row in rows:
        if row.population != shown:
            shown = row.population
            print(f"{row.population}: skewness {row.skew:+.3f}, excess kurtosis {row.kurtosis:+.3f}, quantile mean + "
                  f"{row.true_sigmas:.3f} sd")
        print(f"  {row.truncation} expansion: {row.expansion_sigmas:.3f} at its moments, sample error "
              f"{row.bias_sigma:+.3f} sd mean and {row.rms_sigma:.3f} sd root mean square")
        for method in row.held:
            print(f"    {METHODS[method]}: held {row.held[method]} of {row.samples} "
                  f"({row.share(method):.1%}), below {row.under[method]}, above {row.over[method]}, width "
                  f"{row.width_sigma[method]:.3f} sd")
    spanned = [row for row in rows if METHOD in row.held]
    if spanned:
        floor = coverage_floor(args.samples)
        kept = sum(row.held[METHOD] >= floor for row in spanned)
        print(f"{label()}: {kept} of {len(spanned)} populations hold {LEVEL:.0%}, at least {floor:,} "
              f"of {args.samples:,} samples each")
    if args.markdown:
        command = ["vicorner", "quantile-coverage", "--samples", str(args.samples)] + \
            (["--seed", str(args.seed)] if args.seed != COVERAGE_SEED else []) + ["--markdown", args.markdown]
        Path(args.markdown).write_text(coverage_markdown(rows, shlex.join(command), root, seconds, args.seed))
        print(f"wrote {args.markdown}")
    print(f"quantile-coverage: {len({row.population for row in rows})} populations of {args.samples} samples, "
          f"{len({row.truncation for row in rows})} truncations, in {seconds:.0f} s")
    return 0
