# Delay distribution model

The sections below are build/report/distribution.md of `ridge-bias --jobs 8 ci` on the working tree that followed commit ccc13bd, with the NBB gated by the PBB and buffer 2 at 64 copies a side, on an 8-core machine. The model's file itself, build/dist/tt_025C_0v40_fbb.csv, is not committed; doc/distribution.rst shows its first row.

Made by `ridge-bias --jobs 8 ci` from the Monte Carlo blocks kept in the same build (die_mm 80 timed, die 50 timed, mismatch 50 timed).

## Files

| file | rows | block | failed values | cells that its library leaves out |
|---|---|---|---|---|
| tt_025C_0v40_fbb.csv | 6 | 80 | 0 | - |

## Rows at tt_025C_0v40_fbb

Slews and delays in us.

| arc | edge | slew | load (fF) | samples | failed | mean | sigma | die sigma | own sigma |
|---|---|---|---|---|---|---|---|---|---|
| xor2_1 A->X when B | fall | 1.385 | 3.78 | 80 | 0 | 8.125 | 13.34 | 5.096 | 0.2905 |
| xor2_1 A->X when B | rise | 0.5818 | 3.78 | 80 | 0 | 14.29 | 19.82 | 7.541 | 0.7247 |
| xor2_1 B->X when !A | rise | 1.398 | 3.78 | 80 | 0 | 16.28 | 20.04 | 9.09 | 0.6397 |
| xor2_1 B->X when !A | fall | 0.5824 | 3.78 | 80 | 0 | 13.89 | 16.73 | 7.838 | 0.5975 |
| xor2_1 B->X when A | fall | 1.389 | 3.78 | 80 | 0 | 7.21 | 8.979 | 4.612 | 0.2517 |
| xor2_1 B->X when A | rise | 0.5822 | 3.78 | 80 | 0 | 13.48 | 17.25 | 7.133 | 0.5749 |

Each delay quantile with its distribution-free 95% confidence interval from the order statistics of the block's samples, in us; the 1% and 99% quantiles are not written under 200 samples.

| arc | edge | 1% | 5% | 25% | 50% | 75% | 95% | 99% |
|---|---|---|---|---|---|---|---|---|
| xor2_1 A->X when B | fall | - | 0.8225 (0.6545 to 1.015) | 1.267 (1.112 to 1.886) | 3.331 (1.923 to 7.001) | 9.57 (7.285 to 15.27) | 20.69 (18.67 to 105.3) | - |
| xor2_1 A->X when B | rise | - | 2.036 (1.209 to 2.604) | 3.662 (3.131 to 4.182) | 5.614 (4.375 to 7.704) | 19.81 (7.819 to 29.66) | 49.09 (31.99 to 98.2) | - |
| xor2_1 B->X when !A | rise | - | 2.592 (1.815 to 2.937) | 4.296 (3.374 to 4.925) | 6.967 (5.038 to 8.942) | 22.59 (10.95 to 31.54) | 58.12 (44.51 to 97.15) | - |
| xor2_1 B->X when !A | fall | - | 2.131 (1.146 to 2.645) | 3.628 (3.124 to 4.272) | 6.617 (4.283 to 8.343) | 22.47 (8.714 to 28.79) | 50.36 (33.08 to 94.13) | - |
| xor2_1 B->X when A | fall | - | 0.6976 (0.4058 to 0.7927) | 1.24 (0.8879 to 1.621) | 2.93 (1.688 to 5.153) | 11.55 (5.39 to 14.47) | 24.92 (20.33 to 39.65) | - |
| xor2_1 B->X when A | rise | - | 1.99 (1.267 to 2.387) | 3.562 (2.722 to 3.94) | 5.35 (4.041 to 8.72) | 16.94 (9.903 to 25.58) | 50.24 (34.47 to 96.88) | - |

## Playback

Each path rebuilt from the model's rows as ideal delay lines and run in ngspice, against the same path's quantile over the block's transistor-level samples; the bound is 10%. Delays in us.

| path | start | quantile | rule | raw file | samples' quantile | its 95% interval | samples | error | verdict |
|---|---|---|---|---|---|---|---|---|---|
| path fbb | rise | 5% | 4.081 | 4.081 | 4.15 | 2.567 to 5.025 | 80 | -1.7% | pass |
| path fbb | rise | 50% | 11.22 | 11.22 | 11.23 | 8.465 to 15.68 | 80 | -0.1% | pass |
| path fbb | rise | 95% | 78.29 | 78.29 | 70.53 | 60.6 to 144.7 | 80 | +11.0% | miss |
| path fbb | fall | 5% | 4.081 | 4.081 | 3.969 | 2.465 to 4.527 | 80 | +2.8% | pass |
| path fbb | fall | 50% | 11.22 | 11.22 | 11.24 | 8.284 to 15.71 | 80 | -0.2% | pass |
| path fbb | fall | 95% | 78.29 | 78.29 | 81.54 | 56.74 to 146.8 | 80 | -4.0% | pass |
| path adder | rise | 5% | 32.11 | 32.11 | 32.73 | 20.19 to 36.38 | 80 | -1.9% | pass |
| path adder | rise | 50% | 106.4 | 106.4 | 95.64 | 69.73 to 125.4 | 80 | +11.2% | miss |
| path adder | rise | 95% | 799.1 | 799.1 | 735.3 | 528.5 to 1303 | 80 | +8.7% | pass |
| path adder | fall | 5% | 14.33 | 14.33 | 18.49 | 12.51 to 20.49 | 80 | -22.5% | miss |
| path adder | fall | 50% | 53.28 | 53.28 | 82.18 | 41.36 to 150 | 80 | -35.2% | miss |
| path adder | fall | 95% | 414.3 | 414.3 | 395.7 | 326.5 to 1056 | 80 | +4.7% | pass |

## Left out

The rows of path adder miss: fall start, 50% quantile, -35.2%. Left out of every file: nand2_1 A->Y fall, nand2_1 A->Y rise, nand2_1 B->Y fall, nand2_1 B->Y rise, xor2_1 A->X when !B fall, xor2_1 A->X when !B rise.
The rows of path fbb miss: rise start, 95% quantile, +11.0%. Left out of every file: inv_8 A->Y fall, inv_8 A->Y rise.
