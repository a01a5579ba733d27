# Adder proof at the corners of make run

The sections below are build/report/proof.md as `ridge-bias --jobs 4 proof` wrote it in a clone of commit 215192f, on the nine-cell libraries that `ridge-bias --jobs 6 cells` wrote at tt_025C_0v40_zbb, tt_025C_0v40_fbb, tt_025C_0v50_zbb and tt_025C_0v80_zbb in a clone of commit 5f194ae, whose cell study is the same. These are the corners that `make run` proves, because the generator withdraws the bias at 0.50 and 0.80 V at 25 C and no fbb library is written there, and tt_025C_0v40_fbb takes the bias that signoff/ridge_low.toml holds, which `ridge-bias ci` checks against the loaded generator within 0.5 mV. `make run` itself was not run whole. ABC used three of the nine cells (inv_8, nand2_1 and xor2_1) at every corner, and the figures at 0.40 V equal, to the last printed digit, those that the proof gave on the four-cell libraries of the clean CI run of commit 5f194ae. The four transistor-level decks took 241.7 CPU-seconds.

Made by `ridge-bias --jobs 4 proof`. rtl/ks8.v is mapped by Yosys and ABC onto each library, OpenSTA times it, and the worst path that a vector of the other inputs sensitises is run at transistor level with every cell of the mapped adder present, its wells at the library's bias. Delays are in us. The error is OpenSTA's delay with the side inputs set by case analysis against the transistor-level delay, and the bound is 10%. Every point is at 25 C, inside the kit's model range.

| corner | cells | start | end | start edge | OpenSTA unconditional | OpenSTA case analysis | transistor level | error | verdict |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_0v40_fbb | 118 | a[4] | sum[7] | rise | 40.13 | 39.82 | 39.72 | +0.25% | pass |
| tt_025C_0v40_fbb | 118 | a[4] | sum[7] | fall | 14.39 | 14.39 | 14.63 | -1.65% | pass |
| tt_025C_0v40_zbb | 118 | a[2] | sum[5] | rise | 577.3 | 564.7 | 564.3 | +0.07% | pass |
| tt_025C_0v40_zbb | 118 | a[2] | sum[5] | fall | 217.3 | 217.3 | 224.1 | -3.02% | pass |
| tt_025C_0v50_zbb | 118 | a[4] | sum[7] | rise | 50.49 | 49.43 | 49.88 | -0.91% | pass |
| tt_025C_0v50_zbb | 118 | a[4] | sum[7] | fall | 18.86 | 18.86 | 19.39 | -2.74% | pass |
| tt_025C_0v80_zbb | 118 | a[2] | sum[5] | rise | 0.3052 | 0.296 | 0.2981 | -0.69% | pass |
| tt_025C_0v80_zbb | 118 | a[2] | sum[5] | fall | 0.09396 | 0.09396 | 0.09627 | -2.41% | pass |

## tt_025C_0v40_fbb

This is OpenSTA's longest path. The start is driven at 1.739 us, the slew of inv_8 at a fanout of 4, and every output carries 61.71 fF. The mapped adder holds inv_8 41, nand2_1 61, xor2_1 16. The other inputs are held at a[0]=0 a[1]=0 a[2]=0 a[3]=1 a[5]=1 a[6]=1 a[7]=0 b[0]=0 b[1]=0 b[2]=0 b[3]=1 b[4]=0 b[5]=0 b[6]=0 b[7]=0 carry_in=0.

| stage | cell | arc | edges | side inputs | OpenSTA | transistor level |
|---|---|---|---|---|---|---|
| 1 | xor2_1 _138_ | A->X | rise to rise | B=0 | 5.206 | 4.839 |
| 2 | nand2_1 _84_ | A->Y | rise to fall | B=1 | 1.943 | 1.885 |
| 3 | nand2_1 _169_ | B->Y | fall to rise | A=1 | 3.773 | 3.285 |
| 4 | nand2_1 _118_ | B->Y | rise to fall | A=1 | 1.973 | 2.559 |
| 5 | nand2_1 _161_ | B->Y | fall to rise | A=1 | 3.04 | 2.766 |
| 6 | inv_8 _112_ | A->Y | rise to fall | - | 0.9289 | 1.056 |
| 7 | nand2_1 _174_ | A->Y | fall to rise | B=1 | 1.365 | 1.477 |
| 8 | xor2_1 _160_ | A->X | rise to rise | B=0 | 21.6 | 21.86 |

## tt_025C_0v40_zbb

This is OpenSTA's longest path. The start is driven at 22.84 us, the slew of inv_8 at a fanout of 4, and every output carries 55.34 fF. The mapped adder holds inv_8 41, nand2_1 61, xor2_1 16. The other inputs are held at a[0]=0 a[1]=1 a[3]=1 a[4]=1 a[5]=0 a[6]=0 a[7]=0 b[0]=0 b[1]=1 b[2]=0 b[3]=0 b[4]=0 b[5]=0 b[6]=0 b[7]=0 carry_in=0.

| stage | cell | arc | edges | side inputs | OpenSTA | transistor level |
|---|---|---|---|---|---|---|
| 1 | xor2_1 _146_ | A->X | rise to rise | B=0 | 74.88 | 69.23 |
| 2 | nand2_1 _94_ | A->Y | rise to fall | B=1 | 34.69 | 33.49 |
| 3 | nand2_1 _171_ | B->Y | fall to rise | A=1 | 49.06 | 41.7 |
| 4 | nand2_1 _68_ | B->Y | rise to fall | A=1 | 32.08 | 43.05 |
| 5 | nand2_1 _163_ | B->Y | fall to rise | A=1 | 39.47 | 34.81 |
| 6 | inv_8 _122_ | A->Y | rise to fall | - | 18.15 | 20.43 |
| 7 | nand2_1 _176_ | A->Y | fall to rise | B=1 | 17.4 | 20.68 |
| 8 | xor2_1 _135_ | A->X | rise to rise | B=0 | 299 | 301 |

## tt_025C_0v50_zbb

This is OpenSTA's longest path. The start is driven at 1.988 us, the slew of inv_8 at a fanout of 4, and every output carries 55.74 fF. The mapped adder holds inv_8 41, nand2_1 61, xor2_1 16. The other inputs are held at a[0]=0 a[1]=0 a[2]=0 a[3]=1 a[5]=1 a[6]=1 a[7]=0 b[0]=0 b[1]=0 b[2]=0 b[3]=1 b[4]=0 b[5]=0 b[6]=0 b[7]=0 carry_in=0.

| stage | cell | arc | edges | side inputs | OpenSTA | transistor level |
|---|---|---|---|---|---|---|
| 1 | xor2_1 _138_ | A->X | rise to rise | B=0 | 6.517 | 5.999 |
| 2 | nand2_1 _84_ | A->Y | rise to fall | B=1 | 3.517 | 3.416 |
| 3 | nand2_1 _169_ | B->Y | fall to rise | A=1 | 3.998 | 3.398 |
| 4 | nand2_1 _118_ | B->Y | rise to fall | A=1 | 3.078 | 4.276 |
| 5 | nand2_1 _161_ | B->Y | fall to rise | A=1 | 3.265 | 2.855 |
| 6 | inv_8 _112_ | A->Y | rise to fall | - | 1.96 | 2.214 |
| 7 | nand2_1 _174_ | A->Y | fall to rise | B=1 | 1.381 | 1.786 |
| 8 | xor2_1 _160_ | A->X | rise to rise | B=0 | 25.71 | 25.93 |

## tt_025C_0v80_zbb

This is OpenSTA's longest path. The start is driven at 0.01244 us, the slew of inv_8 at a fanout of 4, and every output carries 60.23 fF. The mapped adder holds inv_8 41, nand2_1 61, xor2_1 16. The other inputs are held at a[0]=0 a[1]=1 a[3]=1 a[4]=1 a[5]=0 a[6]=0 a[7]=0 b[0]=0 b[1]=1 b[2]=0 b[3]=0 b[4]=0 b[5]=0 b[6]=0 b[7]=0 carry_in=0.

| stage | cell | arc | edges | side inputs | OpenSTA | transistor level |
|---|---|---|---|---|---|---|
| 1 | xor2_1 _146_ | A->X | rise to rise | B=0 | 0.03876 | 0.03554 |
| 2 | nand2_1 _94_ | A->Y | rise to fall | B=1 | 0.01977 | 0.01878 |
| 3 | nand2_1 _171_ | B->Y | fall to rise | A=1 | 0.02336 | 0.01996 |
| 4 | nand2_1 _68_ | B->Y | rise to fall | A=1 | 0.01725 | 0.02444 |
| 5 | nand2_1 _163_ | B->Y | fall to rise | A=1 | 0.01967 | 0.01701 |
| 6 | inv_8 _122_ | A->Y | rise to fall | - | 0.0115 | 0.01298 |
| 7 | nand2_1 _176_ | A->Y | fall to rise | B=1 | 0.007685 | 0.01036 |
| 8 | xor2_1 _135_ | A->X | rise to rise | B=0 | 0.158 | 0.159 |

