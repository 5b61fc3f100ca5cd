# Coverage of the Monte Carlo quantile's interval

Samples of 200 values are drawn from populations whose Phi(3) quantile is known in closed form or by an exact inverse. Each sample's Cornish-Fisher quantile is taken with every truncation of the expansion below and given every bootstrap interval on the resamples that `vicorner montecarlo` uses (2,000 of PCG64 seed 2002, 95%). An interval holds when the true quantile lies inside it, both ends included. The gate takes the first truncation's quantile with the 95% truncation hull interval, from the lowest to the highest end of the basic bootstrap intervals at 99.5% of the first and second truncations, on the same resamples (Method, Plain Monte Carlo).

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-22 00:11 |
| Commit | 464118c |
| Command | `vicorner quantile-coverage --samples 1000 --markdown runs/quantile_coverage.md` |

| Setting | Value |
| --- | --- |
| samples a population | 1,000, drawn by PCG64(seed + i) for the i-th population, seed 1 |
| values a sample | 200 |
| methods | percentile, basic (reverse percentile), BCa (bias-corrected and accelerated) at 95%, and the truncation hull |
| wall seconds | 133 |

## Truncations

The quantile is m + s w with the sample's mean m, sd s, skewness g (G1) and excess kurtosis k (G2), and w at the normal point z is:

| Truncation | w |
| --- | --- |
| first | z + (z^2 - 1) g / 6 |
| skewness squared | z + (z^2 - 1) g / 6 - (2 z^3 - 5 z) g^2 / 36 |
| second | z + (z^2 - 1) g / 6 - (2 z^3 - 5 z) g^2 / 36 + (z^3 - 3 z) k / 24 |

## Populations

The quantile is given as the population's mean plus so many of its sd. The quadratic population is x = z + c (z^2 - 1) of a standard normal z, whose Phi(3) quantile is 3 + 8 c. The sinh-arcsinh population is x = sinh((asinh(z) + e) / d), whose Phi(3) quantile is sinh((asinh(3) + e) / d), and the beta's is scipy's inverse of the incomplete beta.

| Population | Skewness | Excess kurtosis | True quantile |
| --- | ---: | ---: | ---: |
| normal | +0.000 | +0.000 | 3.000 |
| gamma, shape 44.44 | +0.300 | +0.135 | 3.403 |
| gamma, shape 11.11 | +0.600 | +0.540 | 3.807 |
| reflected gamma, shape 44.44 | -0.300 | +0.135 | 2.605 |
| lognormal, skewness 0.5 | +0.500 | +0.448 | 3.717 |
| quadratic in a normal, skewness 0.3 | +0.300 | +0.120 | 3.393 |
| quadratic in a normal, skewness 0.6 | +0.600 | +0.482 | 3.775 |
| beta, shapes 4.5 and 4.5 | +0.000 | -0.500 | 2.551 |
| beta, shapes 2.57 and 4.09 | +0.300 | -0.500 | 2.823 |
| sinh-arcsinh, skewness 0, excess kurtosis -0.5 | +0.000 | -0.500 | 2.636 |
| sinh-arcsinh, skewness 0.3, excess kurtosis -0.5 | +0.300 | -0.500 | 2.899 |

## Point estimate

The expansion at the population's own moments, against the true quantile above, is the error that the truncation makes with no sampling. The errors of the samples' quantiles against the true quantile are in the population's sd.

| Population | Truncation | Expansion at its moments | Mean error | Root mean square error |
| --- | --- | ---: | ---: | ---: |
| normal | first | 3.000 | -0.012 | 0.278 |
| normal | skewness squared | 3.000 | -0.043 | 0.287 |
| normal | second | 3.000 | -0.020 | 0.365 |
| gamma, shape 44.44 | first | 3.400 | -0.022 | 0.348 |
| gamma, shape 44.44 | skewness squared | 3.302 | -0.150 | 0.295 |
| gamma, shape 44.44 | second | 3.404 | -0.039 | 0.527 |
| gamma, shape 11.11 | first | 3.800 | -0.007 | 0.421 |
| gamma, shape 11.11 | skewness squared | 3.410 | -0.437 | 0.495 |
| gamma, shape 11.11 | second | 3.815 | -0.063 | 0.612 |
| reflected gamma, shape 44.44 | first | 2.600 | -0.004 | 0.249 |
| reflected gamma, shape 44.44 | skewness squared | 2.502 | -0.131 | 0.388 |
| reflected gamma, shape 44.44 | second | 2.604 | -0.047 | 0.299 |
| lognormal, skewness 0.5 | first | 3.667 | -0.055 | 0.421 |
| lognormal, skewness 0.5 | skewness squared | 3.396 | -0.365 | 0.438 |
| lognormal, skewness 0.5 | second | 3.732 | -0.053 | 0.645 |
| quadratic in a normal, skewness 0.3 | first | 3.400 | +0.005 | 0.340 |
| quadratic in a normal, skewness 0.3 | skewness squared | 3.302 | -0.128 | 0.279 |
| quadratic in a normal, skewness 0.3 | second | 3.393 | -0.040 | 0.489 |
| quadratic in a normal, skewness 0.6 | first | 3.800 | -0.002 | 0.418 |
| quadratic in a normal, skewness 0.6 | skewness squared | 3.410 | -0.415 | 0.478 |
| quadratic in a normal, skewness 0.6 | second | 3.771 | -0.085 | 0.607 |
| beta, shapes 4.5 and 4.5 | first | 3.000 | +0.443 | 0.489 |
| beta, shapes 4.5 and 4.5 | skewness squared | 3.000 | +0.425 | 0.474 |
| beta, shapes 4.5 and 4.5 | second | 2.625 | +0.064 | 0.223 |
| beta, shapes 2.57 and 4.09 | first | 3.400 | +0.559 | 0.602 |
| beta, shapes 2.57 and 4.09 | skewness squared | 3.303 | +0.450 | 0.486 |
| beta, shapes 2.57 and 4.09 | second | 2.928 | +0.083 | 0.243 |
| sinh-arcsinh, skewness 0, excess kurtosis -0.5 | first | 3.000 | +0.365 | 0.424 |
| sinh-arcsinh, skewness 0, excess kurtosis -0.5 | skewness squared | 3.000 | +0.346 | 0.409 |
| sinh-arcsinh, skewness 0, excess kurtosis -0.5 | second | 2.625 | -0.021 | 0.233 |
| sinh-arcsinh, skewness 0.3, excess kurtosis -0.5 | first | 3.400 | +0.493 | 0.547 |
| sinh-arcsinh, skewness 0.3, excess kurtosis -0.5 | skewness squared | 3.302 | +0.377 | 0.421 |
| sinh-arcsinh, skewness 0.3, excess kurtosis -0.5 | second | 2.928 | +0.010 | 0.258 |

## Intervals

Each method's coverage at 95%, and for the basic (reverse percentile) interval the samples whose interval lies wholly below or wholly above the true quantile. The widths are means over the samples, in the population's sd, and the percentile and basic intervals have the same width.

| Population | Truncation | Percentile | Basic | BCa | Basic below | Basic above | Basic width | BCa width |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| normal | first | 91.8% | 91.3% | 91.3% | 58 | 29 | 1.054 | 1.083 |
| normal | skewness squared | 91.4% | 94.1% | 89.7% | 20 | 39 | 1.081 | 1.070 |
| normal | second | 85.1% | 87.9% | 89.3% | 96 | 25 | 1.244 | 1.301 |
| gamma, shape 44.44 | first | 90.3% | 90.5% | 91.9% | 79 | 16 | 1.240 | 1.301 |
| gamma, shape 44.44 | skewness squared | 82.7% | 90.8% | 88.5% | 83 | 9 | 0.953 | 0.952 |
| gamma, shape 44.44 | second | 79.0% | 80.5% | 83.3% | 152 | 43 | 1.467 | 1.521 |
| gamma, shape 11.11 | first | 89.1% | 89.5% | 89.4% | 87 | 18 | 1.464 | 1.547 |
| gamma, shape 11.11 | skewness squared | 44.6% | 62.8% | 66.3% | 372 | 0 | 0.926 | 0.934 |
| gamma, shape 11.11 | second | 76.7% | 77.5% | 80.6% | 170 | 55 | 1.656 | 1.685 |
| reflected gamma, shape 44.44 | first | 92.9% | 91.6% | 91.0% | 55 | 29 | 0.904 | 0.915 |
| reflected gamma, shape 44.44 | skewness squared | 91.4% | 94.2% | 87.7% | 24 | 34 | 1.287 | 1.322 |
| reflected gamma, shape 44.44 | second | 86.8% | 88.4% | 88.2% | 85 | 31 | 1.021 | 1.053 |
| lognormal, skewness 0.5 | first | 85.8% | 86.9% | 89.0% | 118 | 13 | 1.425 | 1.504 |
| lognormal, skewness 0.5 | skewness squared | 56.3% | 72.7% | 74.6% | 273 | 0 | 0.940 | 0.944 |
| lognormal, skewness 0.5 | second | 76.1% | 78.0% | 83.0% | 165 | 55 | 1.661 | 1.698 |
| quadratic in a normal, skewness 0.3 | first | 91.0% | 91.1% | 90.9% | 75 | 14 | 1.224 | 1.278 |
| quadratic in a normal, skewness 0.3 | skewness squared | 83.5% | 91.6% | 89.1% | 76 | 8 | 0.942 | 0.944 |
| quadratic in a normal, skewness 0.3 | second | 79.3% | 81.1% | 83.2% | 142 | 47 | 1.423 | 1.468 |
| quadratic in a normal, skewness 0.6 | first | 89.1% | 89.4% | 89.1% | 88 | 18 | 1.432 | 1.513 |
| quadratic in a normal, skewness 0.6 | skewness squared | 47.6% | 65.6% | 69.6% | 344 | 0 | 0.906 | 0.917 |
| quadratic in a normal, skewness 0.6 | second | 74.5% | 76.4% | 79.8% | 184 | 52 | 1.619 | 1.646 |
| beta, shapes 4.5 and 4.5 | first | 40.9% | 34.7% | 32.4% | 0 | 653 | 0.783 | 0.788 |
| beta, shapes 4.5 and 4.5 | skewness squared | 52.1% | 33.0% | 39.4% | 0 | 670 | 0.799 | 0.789 |
| beta, shapes 4.5 and 4.5 | second | 91.9% | 89.3% | 89.4% | 28 | 79 | 0.782 | 0.790 |
| beta, shapes 2.57 and 4.09 | first | 32.4% | 25.3% | 21.7% | 0 | 747 | 0.877 | 0.889 |
| beta, shapes 2.57 and 4.09 | skewness squared | 41.1% | 24.5% | 23.5% | 0 | 755 | 0.734 | 0.735 |
| beta, shapes 2.57 and 4.09 | second | 91.6% | 87.2% | 88.6% | 29 | 99 | 0.843 | 0.855 |
| sinh-arcsinh, skewness 0, excess kurtosis -0.5 | first | 60.4% | 55.0% | 50.3% | 0 | 450 | 0.804 | 0.814 |
| sinh-arcsinh, skewness 0, excess kurtosis -0.5 | skewness squared | 67.6% | 48.4% | 53.5% | 0 | 516 | 0.822 | 0.814 |
| sinh-arcsinh, skewness 0, excess kurtosis -0.5 | second | 89.5% | 89.9% | 90.5% | 71 | 30 | 0.842 | 0.868 |
| sinh-arcsinh, skewness 0.3, excess kurtosis -0.5 | first | 44.7% | 38.6% | 33.1% | 0 | 614 | 0.891 | 0.909 |
| sinh-arcsinh, skewness 0.3, excess kurtosis -0.5 | skewness squared | 55.7% | 39.3% | 38.1% | 0 | 607 | 0.733 | 0.738 |
| sinh-arcsinh, skewness 0.3, excess kurtosis -0.5 | second | 89.6% | 90.0% | 90.0% | 56 | 44 | 0.884 | 0.909 |

## The gate's interval

The 95% truncation hull interval runs from the lowest to the highest end of the basic bootstrap intervals at 99.5% of the first and second truncations, on the same resamples. It states 95% on a population when it holds the true quantile in at least 936 of the 1,000 samples, the binomial's 2.5% point at 95%, so an interval that holds 95% exactly shows fewer one time in forty or less. Below and above count the samples whose interval lies wholly below or wholly above the true quantile, and the width is the mean over the samples in the population's sd.

| Population | Skewness | Excess kurtosis | Held | Below | Above | Width | Holds 95% |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| normal | +0.000 | +0.000 | 99.3% | 7 | 0 | 1.835 | yes |
| gamma, shape 44.44 | +0.300 | +0.135 | 97.6% | 23 | 1 | 2.124 | yes |
| gamma, shape 11.11 | +0.600 | +0.540 | 96.5% | 35 | 0 | 2.421 | yes |
| reflected gamma, shape 44.44 | -0.300 | +0.135 | 99.5% | 5 | 0 | 1.581 | yes |
| lognormal, skewness 0.5 | +0.500 | +0.448 | 95.7% | 42 | 1 | 2.422 | yes |
| quadratic in a normal, skewness 0.3 | +0.300 | +0.120 | 97.9% | 20 | 1 | 2.080 | yes |
| quadratic in a normal, skewness 0.6 | +0.600 | +0.482 | 96.0% | 40 | 0 | 2.380 | yes |
| beta, shapes 4.5 and 4.5 | +0.000 | -0.500 | 97.9% | 0 | 21 | 1.451 | yes |
| beta, shapes 2.57 and 4.09 | +0.300 | -0.500 | 97.0% | 0 | 30 | 1.643 | yes |
| sinh-arcsinh, skewness 0, excess kurtosis -0.5 | +0.000 | -0.500 | 99.3% | 0 | 7 | 1.517 | yes |
| sinh-arcsinh, skewness 0.3, excess kurtosis -0.5 | +0.300 | -0.500 | 98.8% | 0 | 12 | 1.689 | yes |

The truncation hull held 95.7% to 99.5%, and 11 of 11 populations hold 95% by the rule above.
