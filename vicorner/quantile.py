"""The Phi(n) quantile of a plain sample by the Cornish-Fisher expansion, its bootstrap interval, and the gate."""

import math
import numbers
from dataclasses import dataclass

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


def expansion(z, skew):
    """The Cornish-Fisher quantile in sigmas at the normal point z, to the skewness term.

    w = z + (z^2 - 1) g / 6 - (2 z^3 - 5 z) g^2 / 36. The kurtosis term
    (z^3 - 3 z) k / 24 is left out (Method, Plain Monte Carlo).
    """
    return z + (z * z - 1) * skew / 6 - (2 * z ** 3 - 5 * z) * skew ** 2 / 36


def cornish_fisher(sample, sigmas=SIGMAS):
    """The Phi(sigmas) quantile along the last axis: mean plus sd times the expansion."""
    mean, sd, skew = moments(np.asarray(sample, dtype=float))
    return mean + sd * expansion(sigmas, skew)


def plain(sample, sigmas=SIGMAS):
    """mean plus sigmas standard deviations along the last axis."""
    mean, sd, _ = moments(np.asarray(sample, dtype=float))
    return mean + sigmas * sd


def bootstrap(sample, statistic, resamples=RESAMPLES, seed=BOOTSTRAP_SEED, level=LEVEL):
    """(low, high) of the percentile interval of statistic over resamples drawn with replacement.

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
    chosen = np.random.Generator(np.random.PCG64(seed)).integers(0, len(sample), (resamples, len(sample)))
    found = statistic(sample[chosen])
    if not np.isfinite(found).all():
        raise QuantileError(f"{int(np.sum(~np.isfinite(found)))} of the {resamples} resamples give no value, "
                            "because their values are all equal")
    tail = (1 - level) / 2 * 100
    low, high = np.percentile(found, [tail, 100 - tail])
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

    @property
    def width_ps(self):
        return self.high_ps - self.low_ps

    @property
    def width_sigma(self):
        return self.width_ps / self.sd_ps


def estimate(values, sigmas=SIGMAS, resamples=RESAMPLES, seed=BOOTSTRAP_SEED, level=LEVEL):
    """The Phi(sigmas) quantile of the sample with its bootstrap interval, mean plus sigmas sd, and the fits.

    The fits compare the expansion at the 90th and 95th percentiles with
    the sample's own, interpolated linearly between order statistics.
    """
    from scipy.stats import kurtosis

    sample = checked_sample(values)
    mean, sd, skew = (float(value) for value in moments(sample))
    low, high = bootstrap(sample, lambda chosen: cornish_fisher(chosen, sigmas), resamples, seed, level)
    fits = tuple(Fit(percent, float(np.percentile(sample, percent)),
                     mean + sd * float(expansion(normal_point(percent), skew))) for percent in FIT_PERCENTS)
    return Estimate(len(sample), mean, sd, skew, float(kurtosis(sample, bias=False)), sigmas,
                    mean + sd * float(expansion(sigmas, skew)), low, high, mean + sigmas * sd, resamples, seed,
                    level, fits)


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
