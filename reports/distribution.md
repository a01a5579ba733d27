# Delay distribution model

The sections below are build/report/distribution.md of the run of `bash .ci/run` in a clean clone of commit 31622bb (an empty HOME, CI=true, JOBS=6, on an 8-core machine), written by `ridge-bias --jobs 6 ci`; that run then stopped at a built test of the Monte Carlo, which the commit after it lists as a miss (montecarlo:path-wells-load in signoff/pending). The model's file itself, build/dist/tt_025C_0v40_fbb.csv, is not committed; doc/distribution.rst shows its first row.

Made by `ridge-bias --jobs 6 ci` from the Monte Carlo blocks kept in the same build (die_mm 80 timed, die 50 timed, mismatch 50 timed).

## Files

| file | rows | block | failed values | cells that its library leaves out |
|---|---|---|---|---|
| tt_025C_0v40_fbb.csv | 8 | 80 | 0 | - |

## Rows at tt_025C_0v40_fbb

Slews and delays in us.

| arc | edge | slew | load (fF) | samples | failed | mean | sigma | die sigma | own sigma |
|---|---|---|---|---|---|---|---|---|---|
| inv_8 A->Y | fall | 1.599 | 64.4 | 80 | 0 | 3.759 | 3.555 | 3.519 | 0.1344 |
| inv_8 A->Y | rise | 0.6104 | 64.4 | 80 | 0 | 6.713 | 7.566 | 3.956 | 0.1607 |
| xor2_1 A->X when B | fall | 1.372 | 4.43 | 80 | 0 | 4.957 | 4.859 | 4.289 | 0.3348 |
| xor2_1 A->X when B | rise | 0.5944 | 4.43 | 80 | 0 | 13.63 | 17.19 | 7.456 | 0.8393 |
| xor2_1 B->X when !A | rise | 1.382 | 9.17 | 80 | 0 | 20.32 | 23.23 | 12.07 | 1.119 |
| xor2_1 B->X when !A | fall | 0.5949 | 9.17 | 80 | 0 | 12.14 | 12.11 | 7.428 | 0.7003 |
| xor2_1 B->X when A | fall | 1.375 | 9.17 | 80 | 0 | 6.063 | 6.907 | 5.231 | 0.3642 |
| xor2_1 B->X when A | rise | 0.5948 | 9.17 | 80 | 0 | 19.42 | 22.81 | 10.5 | 1.042 |

Each delay quantile with its distribution-free 95% confidence interval from the order statistics of the block's samples, in us; the 1% and 99% quantiles are not written under 200 samples.

| arc | edge | 1% | 5% | 25% | 50% | 75% | 95% | 99% |
|---|---|---|---|---|---|---|---|---|
| inv_8 A->Y | fall | - | 1.011 (0.6793 to 1.089) | 1.401 (1.135 to 1.681) | 2.556 (1.969 to 3.483) | 4.537 (3.581 to 5.284) | 11.94 (8.004 to 15.95) | - |
| inv_8 A->Y | rise | - | 1.203 (0.6865 to 1.366) | 2.05 (1.591 to 2.469) | 3.071 (2.528 to 4.578) | 8.446 (4.624 to 12.25) | 24.47 (15.8 to 35.74) | - |
| xor2_1 A->X when B | fall | - | 0.9595 (0.7424 to 1.081) | 1.419 (1.241 to 1.975) | 3.277 (2.182 to 4.844) | 7.057 (5.224 to 7.938) | 14.66 (9.928 to 25.2) | - |
| xor2_1 A->X when B | rise | - | 2.234 (1.309 to 2.865) | 3.925 (3.453 to 4.621) | 6.042 (4.812 to 8.167) | 17.17 (8.51 to 25.74) | 46.51 (31.92 to 79.36) | - |
| xor2_1 B->X when !A | rise | - | 4.039 (2.822 to 4.855) | 6.38 (5.337 to 7.259) | 9.349 (7.711 to 14.25) | 25.42 (18.99 to 37.53) | 76.21 (53.23 to 120.1) | - |
| xor2_1 B->X when !A | fall | - | 2.375 (1.267 to 3.195) | 4.103 (3.435 to 4.819) | 7.959 (4.896 to 9.554) | 16.76 (9.893 to 22.8) | 37.59 (29.64 to 55.7) | - |
| xor2_1 B->X when A | fall | - | 1.015 (0.5516 to 1.097) | 1.728 (1.361 to 2.256) | 3.37 (2.434 to 5.477) | 6.816 (5.847 to 10.46) | 18.11 (14.14 to 42.62) | - |
| xor2_1 B->X when A | rise | - | 3.277 (2.002 to 3.745) | 5.591 (4.298 to 6.291) | 8.187 (6.398 to 13.84) | 22.18 (16.6 to 40.66) | 77.53 (44.82 to 103.2) | - |

## Playback

Each path rebuilt from the model's rows as ideal delay lines and run in ngspice, against the same path's quantile over the block's transistor-level samples; the bound is 10%. Delays in us.

| path | start | quantile | rule | raw file | samples' quantile | its 95% interval | samples | error | verdict |
|---|---|---|---|---|---|---|---|---|---|
| path fbb | rise | 5% | 4.334 | 4.334 | 4.343 | 2.616 to 5.187 | 80 | -0.2% | pass |
| path fbb | rise | 50% | 11 | 11 | 11.56 | 8.735 to 15.64 | 80 | -4.8% | pass |
| path fbb | rise | 95% | 70.01 | 70.01 | 67.75 | 46.93 to 81.7 | 80 | +3.3% | pass |
| path fbb | fall | 5% | 4.334 | 4.334 | 4.175 | 2.505 to 4.661 | 80 | +3.8% | pass |
| path fbb | fall | 50% | 11 | 11 | 11.48 | 8.262 to 15.26 | 80 | -4.1% | pass |
| path fbb | fall | 95% | 70.01 | 70.01 | 76.1 | 40.3 to 85.9 | 80 | -8.0% | pass |
| path adder | rise | 5% | 33.11 | 33.11 | 33.78 | 20.55 to 37.34 | 80 | -2.0% | pass |
| path adder | rise | 50% | 104.7 | 104.7 | 97.85 | 70.65 to 123.1 | 80 | +7.0% | pass |
| path adder | rise | 95% | 617.7 | 617.7 | 710 | 490.5 to 942.1 | 80 | -13.0% | miss |
| path adder | fall | 5% | 15.4 | 15.4 | 19.91 | 13.19 to 22.56 | 80 | -22.7% | miss |
| path adder | fall | 50% | 49.48 | 49.48 | 73.55 | 44.12 to 107.1 | 80 | -32.7% | miss |
| path adder | fall | 95% | 343.5 | 343.5 | 296 | 238.7 to 422.1 | 80 | +16.1% | miss |

## Left out

The rows of path adder miss: fall start, 50% quantile, -32.7%. Left out of every file: nand2_1 A->Y fall, nand2_1 A->Y rise, nand2_1 B->Y fall, nand2_1 B->Y rise, xor2_1 A->X when !B fall, xor2_1 A->X when !B rise.
