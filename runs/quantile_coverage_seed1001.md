# Coverage of the Monte Carlo quantile's interval

Samples of 200 values are drawn from populations whose Phi(3) quantile is known in closed form or by an exact inverse. Each sample's Cornish-Fisher quantile is taken with every truncation of the expansion below and given every bootstrap interval on the resamples that `vicorner montecarlo` uses (2,000 of PCG64 seed 2002, 95%). An interval holds when the true quantile lies inside it, both ends included. The gate takes the first truncation's quantile with the 95% truncation hull interval, from the lowest to the highest end of the basic bootstrap intervals at 99.5% of the first and second truncations, on the same resamples (Method, Plain Monte Carlo).

| Item | Value |
| --- | --- |
| Date (UTC) | 2026-12-22 00:17 |
| Commit | 5d3367d |
| Command | `vicorner quantile-coverage --samples 1000 --seed 1001 --markdown runs/quantile_coverage_seed1001.md` |

| Setting | Value |
| --- | --- |
| samples a population | 1,000, drawn by PCG64(seed + i) for the i-th population, seed 1001 |
| values a sample | 200 |
| methods | percentile, basic (reverse percentile), BCa (bias-corrected and accelerated) at 95%, and the truncation hull |
| wall seconds | 132 |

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
| normal | first | 3.000 | -0.018 | 0.290 |
| normal | skewness squared | 3.000 | -0.052 | 0.299 |
| normal | second | 3.000 | -0.063 | 0.387 |
| gamma, shape 44.44 | first | 3.400 | +0.004 | 0.349 |
| gamma, shape 44.44 | skewness squared | 3.302 | -0.137 | 0.290 |
| gamma, shape 44.44 | second | 3.404 | -0.028 | 0.497 |
| gamma, shape 11.11 | first | 3.800 | -0.033 | 0.434 |
| gamma, shape 11.11 | skewness squared | 3.410 | -0.457 | 0.515 |
| gamma, shape 11.11 | second | 3.815 | -0.070 | 0.669 |
| reflected gamma, shape 44.44 | first | 2.600 | -0.011 | 0.253 |
| reflected gamma, shape 44.44 | skewness squared | 2.502 | -0.143 | 0.400 |
| reflected gamma, shape 44.44 | second | 2.604 | -0.044 | 0.293 |
| lognormal, skewness 0.5 | first | 3.667 | -0.107 | 0.423 |
| lognormal, skewness 0.5 | skewness squared | 3.396 | -0.396 | 0.467 |
| lognormal, skewness 0.5 | second | 3.732 | -0.118 | 0.647 |
| quadratic in a normal, skewness 0.3 | first | 3.400 | -0.023 | 0.326 |
| quadratic in a normal, skewness 0.3 | skewness squared | 3.302 | -0.144 | 0.280 |
| quadratic in a normal, skewness 0.3 | second | 3.393 | -0.085 | 0.463 |
| quadratic in a normal, skewness 0.6 | first | 3.800 | -0.004 | 0.423 |
| quadratic in a normal, skewness 0.6 | skewness squared | 3.410 | -0.422 | 0.483 |
| quadratic in a normal, skewness 0.6 | second | 3.771 | -0.097 | 0.604 |
| beta, shapes 4.5 and 4.5 | first | 3.000 | +0.458 | 0.501 |
| beta, shapes 4.5 and 4.5 | skewness squared | 3.000 | +0.441 | 0.486 |
| beta, shapes 4.5 and 4.5 | second | 2.625 | +0.068 | 0.221 |
| beta, shapes 2.57 and 4.09 | first | 3.400 | +0.569 | 0.614 |
| beta, shapes 2.57 and 4.09 | skewness squared | 3.303 | +0.459 | 0.496 |
| beta, shapes 2.57 and 4.09 | second | 2.928 | +0.090 | 0.250 |
| sinh-arcsinh, skewness 0, excess kurtosis -0.5 | first | 3.000 | +0.359 | 0.415 |
| sinh-arcsinh, skewness 0, excess kurtosis -0.5 | skewness squared | 3.000 | +0.341 | 0.401 |
| sinh-arcsinh, skewness 0, excess kurtosis -0.5 | second | 2.625 | -0.023 | 0.236 |
| sinh-arcsinh, skewness 0.3, excess kurtosis -0.5 | first | 3.400 | +0.497 | 0.551 |
| sinh-arcsinh, skewness 0.3, excess kurtosis -0.5 | skewness squared | 3.302 | +0.382 | 0.428 |
| sinh-arcsinh, skewness 0.3, excess kurtosis -0.5 | second | 2.928 | +0.018 | 0.256 |

## Intervals

Each method's coverage at 95%, and for the basic (reverse percentile) interval the samples whose interval lies wholly below or wholly above the true quantile. The widths are means over the samples, in the population's sd, and the percentile and basic intervals have the same width.

| Population | Truncation | Percentile | Basic | BCa | Basic below | Basic above | Basic width | BCa width |
| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |
| normal | first | 90.6% | 89.9% | 88.7% | 74 | 27 | 1.016 | 1.040 |
| normal | skewness squared | 90.0% | 91.7% | 87.7% | 31 | 52 | 1.048 | 1.036 |
| normal | second | 79.5% | 83.9% | 84.6% | 128 | 33 | 1.176 | 1.221 |
| gamma, shape 44.44 | first | 91.5% | 90.4% | 90.7% | 78 | 18 | 1.234 | 1.289 |
| gamma, shape 44.44 | skewness squared | 84.1% | 92.2% | 90.6% | 75 | 3 | 0.941 | 0.943 |
| gamma, shape 44.44 | second | 80.2% | 81.4% | 84.1% | 139 | 47 | 1.430 | 1.473 |
| gamma, shape 11.11 | first | 87.6% | 88.5% | 89.5% | 103 | 12 | 1.470 | 1.557 |
| gamma, shape 11.11 | skewness squared | 39.5% | 59.9% | 61.8% | 401 | 0 | 0.924 | 0.931 |
| gamma, shape 11.11 | second | 74.4% | 75.9% | 79.8% | 175 | 66 | 1.679 | 1.706 |
| reflected gamma, shape 44.44 | first | 92.9% | 92.0% | 89.5% | 49 | 31 | 0.913 | 0.925 |
| reflected gamma, shape 44.44 | skewness squared | 91.6% | 93.7% | 88.1% | 23 | 40 | 1.313 | 1.354 |
| reflected gamma, shape 44.44 | second | 87.7% | 88.6% | 88.8% | 79 | 35 | 1.027 | 1.060 |
| lognormal, skewness 0.5 | first | 83.5% | 84.4% | 86.9% | 145 | 11 | 1.382 | 1.455 |
| lognormal, skewness 0.5 | skewness squared | 49.6% | 67.6% | 69.3% | 323 | 1 | 0.929 | 0.931 |
| lognormal, skewness 0.5 | second | 73.3% | 77.1% | 80.6% | 183 | 46 | 1.597 | 1.633 |
| quadratic in a normal, skewness 0.3 | first | 90.0% | 90.9% | 91.3% | 71 | 20 | 1.194 | 1.244 |
| quadratic in a normal, skewness 0.3 | skewness squared | 84.2% | 91.3% | 89.2% | 77 | 10 | 0.934 | 0.933 |
| quadratic in a normal, skewness 0.3 | second | 77.8% | 81.2% | 83.0% | 154 | 34 | 1.379 | 1.425 |
| quadratic in a normal, skewness 0.6 | first | 87.9% | 88.5% | 89.9% | 91 | 24 | 1.429 | 1.512 |
| quadratic in a normal, skewness 0.6 | skewness squared | 46.4% | 62.4% | 66.5% | 375 | 1 | 0.911 | 0.920 |
| quadratic in a normal, skewness 0.6 | second | 72.8% | 76.5% | 80.3% | 190 | 45 | 1.617 | 1.652 |
| beta, shapes 4.5 and 4.5 | first | 39.2% | 34.4% | 31.5% | 0 | 656 | 0.781 | 0.785 |
| beta, shapes 4.5 and 4.5 | skewness squared | 49.1% | 32.4% | 37.3% | 0 | 676 | 0.795 | 0.785 |
| beta, shapes 4.5 and 4.5 | second | 92.8% | 89.0% | 89.1% | 17 | 93 | 0.780 | 0.788 |
| beta, shapes 2.57 and 4.09 | first | 31.4% | 22.9% | 18.8% | 0 | 771 | 0.878 | 0.889 |
| beta, shapes 2.57 and 4.09 | skewness squared | 39.5% | 21.6% | 20.9% | 0 | 784 | 0.733 | 0.735 |
| beta, shapes 2.57 and 4.09 | second | 92.5% | 87.0% | 88.3% | 26 | 104 | 0.840 | 0.851 |
| sinh-arcsinh, skewness 0, excess kurtosis -0.5 | first | 60.1% | 54.6% | 50.3% | 0 | 454 | 0.803 | 0.814 |
| sinh-arcsinh, skewness 0, excess kurtosis -0.5 | skewness squared | 67.8% | 48.9% | 53.8% | 0 | 511 | 0.822 | 0.813 |
| sinh-arcsinh, skewness 0, excess kurtosis -0.5 | second | 87.6% | 90.5% | 91.0% | 67 | 28 | 0.841 | 0.868 |
| sinh-arcsinh, skewness 0.3, excess kurtosis -0.5 | first | 44.1% | 38.4% | 32.4% | 0 | 616 | 0.896 | 0.915 |
| sinh-arcsinh, skewness 0.3, excess kurtosis -0.5 | skewness squared | 54.6% | 37.4% | 36.1% | 0 | 626 | 0.736 | 0.741 |
| sinh-arcsinh, skewness 0.3, excess kurtosis -0.5 | second | 89.5% | 89.6% | 89.8% | 62 | 42 | 0.895 | 0.922 |

## The gate's interval

The 95% truncation hull interval runs from the lowest to the highest end of the basic bootstrap intervals at 99.5% of the first and second truncations, on the same resamples. It states 95% on a population when it holds the true quantile in at least 936 of the 1,000 samples, the binomial's 2.5% point at 95%, so an interval that holds 95% exactly shows fewer one time in forty or less. Below and above count the samples whose interval lies wholly below or wholly above the true quantile, and the width is the mean over the samples in the population's sd.

| Population | Skewness | Excess kurtosis | Held | Below | Above | Width | Holds 95% |
| --- | ---: | ---: | ---: | ---: | ---: | ---: | --- |
| normal | +0.000 | +0.000 | 98.3% | 17 | 0 | 1.757 | yes |
| gamma, shape 44.44 | +0.300 | +0.135 | 97.0% | 29 | 1 | 2.088 | yes |
| gamma, shape 11.11 | +0.600 | +0.540 | 96.6% | 34 | 0 | 2.476 | yes |
| reflected gamma, shape 44.44 | -0.300 | +0.135 | 99.4% | 4 | 2 | 1.600 | yes |
| lognormal, skewness 0.5 | +0.500 | +0.448 | 95.1% | 49 | 0 | 2.330 | yes |
| quadratic in a normal, skewness 0.3 | +0.300 | +0.120 | 97.2% | 26 | 2 | 2.033 | yes |
| quadratic in a normal, skewness 0.6 | +0.600 | +0.482 | 96.2% | 38 | 0 | 2.384 | yes |
| beta, shapes 4.5 and 4.5 | +0.000 | -0.500 | 97.8% | 0 | 22 | 1.459 | yes |
| beta, shapes 2.57 and 4.09 | +0.300 | -0.500 | 96.8% | 0 | 32 | 1.645 | yes |
| sinh-arcsinh, skewness 0, excess kurtosis -0.5 | +0.000 | -0.500 | 99.7% | 0 | 3 | 1.515 | yes |
| sinh-arcsinh, skewness 0.3, excess kurtosis -0.5 | +0.300 | -0.500 | 99.4% | 0 | 6 | 1.694 | yes |

The truncation hull held 95.1% to 99.7%, and 11 of 11 populations hold 95% by the rule above.
