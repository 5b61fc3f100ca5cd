import math
import numbers
from statistics import NormalDist

POPULATION = 100_000
LEVEL = 0.95


class SigmaError(ValueError):
    pass


def checked_sigma(n):
    if isinstance(n, bool) or not isinstance(n, numbers.Real) or not math.isfinite(n):
        raise SigmaError(f"sigma must be a finite number, not {n!r}")
    return float(n)


def checked_population(population):
    if isinstance(population, bool) or not isinstance(population, numbers.Integral) or population < 1:
        raise SigmaError(f"population must be a positive integer, not {population!r}")
    return int(population)


def yield_at(n):
    """One-sided normal probability Phi(n)."""
    return 0.5 * math.erfc(-checked_sigma(n) / math.sqrt(2))


def tail_fraction(n):
    """1 - Phi(n), from erfc so that the far tail keeps its digits."""
    return 0.5 * math.erfc(checked_sigma(n) / math.sqrt(2))


def expected_count(n, population):
    count = checked_population(population) * tail_fraction(n)
    if count < 1:
        raise SigmaError(f"a population of {population:,} holds {count:.3g} points beyond {n:g} sigma on average, "
                         f"fewer than one, so it has no tail rank")
    return count


def tail_rank(n, population=POPULATION):
    return math.ceil(expected_count(n, population))


def rank_interval(n, population=POPULATION):
    """Ranks, counted from the worst, that hold the Phi(n) quantile with 95% confidence.

    The count of points beyond the quantile is binomial. Its normal
    approximation, mean N p and sd sqrt(N p (1 - p)), is cut at the 2.5% and
    97.5% points and rounded outward to whole ranks.
    """
    count = expected_count(n, population)
    fraction = tail_fraction(n)
    spread = math.sqrt(population * fraction * (1 - fraction))
    z = NormalDist().inv_cdf(0.5 + LEVEL / 2)
    low = math.floor(count - z * spread)
    high = math.ceil(count + z * spread)

    # a rank outside 1..N would mean the approximation no longer holds at this size
    if low < 1:
        raise SigmaError(f"the {LEVEL:.0%} interval of the tail rank at {n:g} sigma reaches below rank 1 "
                         f"in a population of {population:,}")
    if high > population:
        raise SigmaError(f"the {LEVEL:.0%} interval of the tail rank at {n:g} sigma reaches past rank "
                         f"{population:,}, the size of the population")
    return low, high


def binomial_rank_interval(n, population=POPULATION):
    """Ranks from the exact binomial, for populations too small for the normal approximation.

    The quantile lies between ranks r and s when r to s - 1 points lie
    beyond it. r is the largest rank with at most 2.5% of the count below it
    and s the smallest with at most 2.5% at or above it. Where more than 2.5%
    of populations hold no point beyond, r is held at rank 1.
    """
    from scipy.stats import binom

    expected_count(n, population)
    fraction = tail_fraction(n)
    tail = (1 - LEVEL) / 2
    low = max(1, int(binom.ppf(tail, population, fraction)))
    high = int(binom.ppf(1 - tail, population, fraction)) + 1
    return low, min(high, population)


def search_ranks(n, population=POPULATION):
    """(tail rank, low, high, method) for an ordered search.

    The normal approximation gives the interval wherever it stays inside
    ranks 1 to N, and the exact binomial where it would reach below rank 1.
    """
    rank = tail_rank(n, population)
    try:
        return (rank, *rank_interval(n, population), "normal")
    except SigmaError as exc:
        if "below rank 1" not in str(exc):
            raise
    return (rank, *binomial_rank_interval(n, population), "binomial")


def scientific(value):
    mantissa, exponent = f"{value:.2e}".split("e")
    return f"{mantissa}e{int(exponent)}"


def command_sigma(args):
    checked_sigma(args.n)
    checked_population(args.population)
    print(f"{args.n:g} sigma, one-sided")
    print(f"  yield          {100 * yield_at(args.n):.3f}%")
    if args.n == 3:
        print("  the paper's footnote gives 99.86%, which is this yield cut after two decimals")
    print(f"  tail fraction  {scientific(tail_fraction(args.n))}")

    rank = tail_rank(args.n, args.population)
    low, high = rank_interval(args.n, args.population)
    print(f"  tail rank      {rank:,} of {args.population:,} ({LEVEL:.0%} normal approximation interval "
          f"{low:,} to {high:,})")
    return 0
