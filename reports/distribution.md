# Delay distribution model

The sections below are build/report/distribution.md of the clean run of `bash .ci/run` on commit e3140f9 (an empty HOME, CI=true, JOBS=2 so that two ngspice workers ran, on an 8-core machine that ran another job on six of its cores for the first 18 minutes), written by `ridge-bias --jobs 2 ci`. The model's file itself, build/dist/tt_025C_0v40_fbb.csv, is not committed; doc/distribution.rst shows its first row.

Made by `ridge-bias --jobs 2 ci` from the Monte Carlo blocks kept in the same build (die_mm 80 timed, die 50 timed, mismatch 50 timed).

## Files

| file | rows | block | failed values | cells that its library leaves out |
|---|---|---|---|---|
| tt_025C_0v40_fbb.csv | 8 | 80 | 0 | - |

## Rows at tt_025C_0v40_fbb

Slews and delays in us.

| arc | edge | slew | load (fF) | samples | failed | mean | sigma | die sigma | own sigma |
|---|---|---|---|---|---|---|---|---|---|
| inv_8 A->Y | fall | 1.626 | 52.5 | 80 | 0 | 3.219 | 3.199 | 3.369 | 0.1226 |
| inv_8 A->Y | rise | 0.5945 | 52.5 | 80 | 0 | 5.837 | 6.39 | 3.518 | 0.1355 |
| xor2_1 A->X when B | fall | 1.385 | 3.78 | 80 | 0 | 4.488 | 4.586 | 4.153 | 0.2905 |
| xor2_1 A->X when B | rise | 0.5818 | 3.78 | 80 | 0 | 11.81 | 14.29 | 6.823 | 0.7247 |
| xor2_1 B->X when !A | rise | 1.398 | 3.78 | 80 | 0 | 12.39 | 13.64 | 7.994 | 0.6397 |
| xor2_1 B->X when !A | fall | 0.5823 | 3.78 | 80 | 0 | 10.39 | 10.42 | 6.801 | 0.5975 |
| xor2_1 B->X when A | fall | 1.389 | 3.78 | 80 | 0 | 4.089 | 4.978 | 3.763 | 0.2517 |
| xor2_1 B->X when A | rise | 0.5822 | 3.78 | 80 | 0 | 11.27 | 12.53 | 6.432 | 0.5749 |

Each delay quantile with its distribution-free 95% confidence interval from the order statistics of the block's samples, in us; the 1% and 99% quantiles are not written under 200 samples.

| arc | edge | 1% | 5% | 25% | 50% | 75% | 95% | 99% |
|---|---|---|---|---|---|---|---|---|
| inv_8 A->Y | fall | - | 0.8721 (0.6273 to 0.9355) | 1.237 (0.9966 to 1.462) | 2.259 (1.595 to 2.974) | 3.651 (3.13 to 4.294) | 11.33 (6.738 to 15.1) | - |
| inv_8 A->Y | rise | - | 1.041 (0.6046 to 1.201) | 1.803 (1.395 to 2.173) | 2.836 (2.33 to 3.967) | 7.924 (4.339 to 10.6) | 21.3 (13.28 to 29.6) | - |
| xor2_1 A->X when B | fall | - | 0.8272 (0.6552 to 1.01) | 1.25 (1.111 to 1.795) | 2.992 (1.907 to 4.377) | 6.039 (4.523 to 7.489) | 14.18 (9.217 to 22.96) | - |
| xor2_1 A->X when B | rise | - | 2.032 (1.204 to 2.593) | 3.662 (3.117 to 4.18) | 5.643 (4.374 to 7.387) | 14.54 (7.806 to 21.78) | 42.51 (28.31 to 73.43) | - |
| xor2_1 B->X when !A | rise | - | 2.586 (1.808 to 2.938) | 4.29 (3.343 to 4.941) | 6.967 (5.038 to 8.943) | 15.19 (10.53 to 23.2) | 37.81 (30.89 to 76) | - |
| xor2_1 B->X when !A | fall | - | 2.134 (1.142 to 2.645) | 3.622 (3.115 to 4.208) | 6.631 (4.289 to 8.204) | 13.48 (8.458 to 18.94) | 34.33 (26.37 to 50.35) | - |
| xor2_1 B->X when A | fall | - | 0.689 (0.4038 to 0.8011) | 1.215 (0.8807 to 1.593) | 2.334 (1.633 to 3.58) | 4.503 (3.715 to 6.673) | 13.69 (8.527 to 31.39) | - |
| xor2_1 B->X when A | rise | - | 1.995 (1.262 to 2.39) | 3.558 (2.722 to 3.941) | 5.342 (4.039 to 8.529) | 12.82 (9.406 to 23.05) | 40.15 (25.33 to 55.58) | - |

## Playback

Each path rebuilt from the model's rows as ideal delay lines and run in ngspice, against the same path's quantile over the block's transistor-level samples; the bound is 10%. Delays in us.

| path | start | quantile | rule | raw file | samples' quantile | its 95% interval | samples | error | verdict |
|---|---|---|---|---|---|---|---|---|---|
| path fbb | rise | 5% | 4.093 | 4.093 | 4.155 | 2.56 to 5.026 | 80 | -1.5% | pass |
| path fbb | rise | 50% | 10.89 | 10.89 | 11.22 | 8.467 to 15.5 | 80 | -2.9% | pass |
| path fbb | rise | 95% | 69.55 | 69.55 | 66.15 | 47.05 to 76.75 | 80 | +5.1% | pass |
| path fbb | fall | 5% | 4.093 | 4.093 | 3.978 | 2.455 to 4.527 | 80 | +2.9% | pass |
| path fbb | fall | 50% | 10.89 | 10.89 | 11.2 | 8.283 to 15.29 | 80 | -2.7% | pass |
| path fbb | fall | 95% | 69.56 | 69.56 | 73.13 | 40.4 to 81.16 | 80 | -4.9% | pass |
| path adder | rise | 5% | 32.17 | 32.17 | 32.66 | 20.1 to 36.48 | 80 | -1.5% | pass |
| path adder | rise | 50% | 103.1 | 103.1 | 95.51 | 69.74 to 123 | 80 | +8.0% | pass |
| path adder | rise | 95% | 587.7 | 587.7 | 711.1 | 492 to 762.9 | 80 | -17.4% | miss |
| path adder | fall | 5% | 14.32 | 14.32 | 18.3 | 12.48 to 20.51 | 80 | -21.7% | miss |
| path adder | fall | 50% | 46.85 | 46.85 | 70.61 | 41.46 to 102.3 | 80 | -33.6% | miss |
| path adder | fall | 95% | 312.9 | 312.9 | 276 | 239.2 to 422.8 | 80 | +13.4% | miss |

## Left out

The rows of path adder miss: fall start, 50% quantile, -33.6%. Left out of every file: nand2_1 A->Y fall, nand2_1 A->Y rise, nand2_1 B->Y fall, nand2_1 B->Y rise, xor2_1 A->X when !B fall, xor2_1 A->X when !B rise.
