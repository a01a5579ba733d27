# Monte Carlo

The sections below are build/report/montecarlo.md of the run of `bash .ci/run` in a clean clone of commit 31622bb (an empty HOME, CI=true, JOBS=6, on an 8-core machine), written by `ridge-bias --jobs 6 ci`; that run then stopped at a built test of the Monte Carlo, which the commit after it lists as a miss (montecarlo:path-wells-load in signoff/pending). The histogram plots are under build/report/montecarlo/ of a run and are not committed. reports/montecarlo_run.md holds the Monte Carlo of `make run`.

Made by `ridge-bias --jobs 6 ci`.

## Die

200 sample decks, seeds 1000 to 1199, a die each from the kit's process statistics (die section); 50 of them carry the inverter path and the reference arcs. The generators are loaded with the mapped adder's wells as one cell an input state (7.01 mV from the whole adder at the typical corner, against 10 mV).

### Drawn terms

Every vary line of the process block of the kit's statistics, drawn once a die from the sample's seed. A gauss term is nominal + std z, or nominal (1 + std z / 100) where std is a percentage, and an lnorm term nominal e^(std z); the drawn mean and sigma are of the value, or of ln(value/nominal) for lnorm, over the samples that ran.

| term | distribution | std | file | nominal | drawn mean | drawn sigma |
|---|---|---|---|---|---|---|
| sw_tox_lv_mc | gauss | 3.75e-11 | models_global.spice | 0 | +4.867e-12 | 3.937e-11 |
| sw_tox_hv_mc | gauss | 1.25e-10 | models_global.spice | 0 | -5.801e-12 | 1.157e-10 |
| sw_polycd | gauss | 1.5e-09 | parameters_fet_tt.spice | 0 | +1.057e-11 | 1.622e-09 |
| sw_activecd | gauss | 5e-09 | parameters_fet_tt.spice | 0 | +5.079e-10 | 4.899e-09 |
| sw_fox_cap | gauss | 0.0475 | parameters_cap_nom.spice | 1 | +0.9971 | 0.05177 |
| sw_li_cap | lnorm | 0.1 | parameters_cap_nom.spice | 1 | +0.001741 | 0.1019 |
| sw_fox_poly_cap | gauss | 0.0475 | parameters_cap_nom.spice | 1 | +1.004 | 0.04448 |
| sw_nw_rs_mult | lnorm | 0.12 | parameters_fet_tt.spice | 1 | -0.004661 | 0.1179 |
| sw_pw_rs_mc | gauss | 6.6% | models_global.spice | 1 | +0.9998 | 0.06624 |
| sw_nldd | gauss | 2.5% | parameters_fet_tt.spice | 1 | +1.001 | 0.0232 |
| sw_nsd_pw_cj | gauss | 2.5% | parameters_fet_tt.spice | 0.00135 | +0.00135 | 3.641e-05 |
| sw_psd_nw_cj | gauss | 2.5% | parameters_fet_tt.spice | 0.0007408 | +0.0007425 | 1.785e-05 |
| sw_nw_pw_cj | gauss | 2.5% | parameters_fet_tt.spice | 9e-05 | +8.999e-05 | 2.332e-06 |
| sw_pw_dnw_cj | gauss | 2.5% | parameters_fet_tt.spice | 0.0003824 | +0.000382 | 9.898e-06 |
| sw_dnw_sub_cj | gauss | 2.5% | parameters_fet_tt.spice | 7.743e-05 | +7.748e-05 | 1.833e-06 |
| sw_vth0_sky130_fd_pr__nfet_01v8_mc | gauss | 0.006 | models_global.spice | 0 | -0.0009254 | 0.005871 |
| sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc | gauss | 0.006 | models_global.spice | 0 | +0.0004424 | 0.005492 |
| sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc | gauss | 0.01 | models_global.spice | 0 | -0.0007305 | 0.01073 |
| sw_vth0_sky130_fd_pr__nfet_01v8_nat_mc | gauss | 0.006 | models_global.spice | 0 | +9.95e-05 | 0.005551 |
| sw_vth0_sky130_fd_pr__nfet_g5v0d16v0_mc | gauss | 0.035 | models_global.spice | 0 | -0.003736 | 0.03089 |
| sw_vth0_sky130_fd_pr__nfet_01v8_zvt | gauss | 0.007 | parameters_fet_tt.spice | 0 | +0.0008614 | 0.007654 |
| sw_vth0_sky130_fd_pr__pfet_01v8_mc | gauss | 0.009 | models_global.spice | 0 | -0.0001967 | 0.009206 |
| sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc | gauss | 0.023 | models_global.spice | 0 | -0.002798 | 0.02551 |
| sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc | gauss | 0.009 | models_global.spice | 0 | +0.001355 | 0.008348 |
| sw_vth0_sky130_fd_pr__pfet_g5v0d10v5_mc | gauss | 0.02 | models_global.spice | 0 | -0.002399 | 0.02149 |
| sw_vth0_sky130_fd_pr__pfet_g5v0d16v0_mc | gauss | 0.03 | models_global.spice | 0 | -0.001526 | 0.02943 |
| sw_cap_mim_ca | gauss | 2.7% | parameters_cap_nom.spice | 2e-15 | +1.998e-15 | 5.329e-17 |
| sw_cap_mim_dw | gauss | 2.4e-08 | parameters_cap_nom.spice | 1.5e-07 | +1.477e-07 | 2.335e-08 |
| sw_sky130_fd_pr__res_generic_m1_rs | gauss | 5% | parameters_res_nom.spice | 0.124 | +0.124 | 0.005762 |
| sw_sky130_fd_pr__res_generic_m2_rs | gauss | 5% | parameters_res_nom.spice | 0.124 | +0.1245 | 0.00641 |
| sw_sky130_fd_pr__res_generic_m3_rs | gauss | 5% | parameters_res_nom.spice | 0.046 | +0.04619 | 0.002354 |
| sw_sky130_fd_pr__res_generic_m4_rs | gauss | 5% | parameters_res_nom.spice | 0.046 | +0.04592 | 0.002238 |
| sw_m3_dw | gauss | 1.6e-08 | parameters_res_nom.spice | 0 | +1.105e-09 | 1.508e-08 |
| sw_m4_dw | gauss | 1.6e-08 | parameters_res_nom.spice | 0 | -6.631e-10 | 1.541e-08 |
| sw_rcvia | lnorm | 0.26 | parameters_res_nom.spice | 4.5 | +0.01025 | 0.2668 |
| sw_rcvia2 | lnorm | 0.21 | parameters_res_nom.spice | 3.41 | +0.01987 | 0.1942 |
| sw_rcvia3 | lnorm | 0.21 | parameters_res_nom.spice | 3.41 | -0.00396 | 0.2054 |
| sw_rcvia4 | lnorm | 0.21 | parameters_res_nom.spice | 3.41 | -0.007477 | 0.2271 |
| sw_rcl1 | lnorm | 0.39 | parameters_res_nom.spice | 9.3 | +0.007328 | 0.3712 |
| sw_rl1 | gauss | 5% | parameters_res_nom.spice | 12.3 | +12.33 | 0.6499 |
| sw_rnw | gauss | 3.75% | parameters_res_nom.spice | 1700 | +1706 | 68.08 |
| sw_rp1 | gauss | 2.5% | parameters_res_nom.spice | 48.2 | +48.13 | 1.194 |
| sw_rcn | lnorm | 0.9 | parameters_res_nom.spice | 182 | -0.006519 | 0.9005 |
| sw_rcp1 | lnorm | 0.86 | parameters_res_nom.spice | 145 | +0.05399 | 0.8388 |
| sw_rdp | gauss | 3.75% | parameters_res_nom.spice | 197 | +197.1 | 6.557 |
| sw_rdn | gauss | 2.5% | parameters_res_nom.spice | 120 | +119.8 | 3.041 |
| sw_poly_head_res | gauss | 2.5% | parameters_res_nom.spice | 1 | +1.002 | 0.02548 |
| sw_sky130_fd_pr__res_high_po_rs | gauss | 3.5% | parameters_res_nom.spice | 325 | +324 | 10.77 |
| sw_sky130_fd_pr__res_xhigh_po_rs | gauss | 4% | parameters_res_nom.spice | 2000 | +1999 | 79.73 |

### Threshold shifts

Each sample's equivalent threshold less the typical one, fitted over the typical window at VDS = 0.2 V from the sample's own sweep. The last two columns come from decks of the sweeps alone on the kit's own mc section with the same seeds, whose draws ngspice makes again for every device instance.

| device | temp (C) | mean (mV) | sigma (mV) | mc mean (mV) | mc sigma (mV) |
|---|---|---|---|---|---|
| pfet_01v8_hvt 1/0.15 um (PBB M_A2) | 25 | -4.21 | 24.90 | -1.38 | 5.25 |
| nfet_01v8 0.42/20 um (PBB M_B2) | 25 | -1.59 | 9.03 | -0.01 | 1.46 |
| nfet_01v8 0.65/0.15 um (NBB M_A2) | 25 | -2.75 | 17.90 | -0.20 | 1.92 |
| pfet_01v8_lvt 1/8 um (NBB M_B2) | 25 | +5.59 | 48.91 | +0.02 | 0.24 |
| pfet_01v8 1/0.15 um (PBB M_A1) | 25 | +0.38 | 28.50 | -0.15 | 11.76 |
| nfet_01v8 1/0.15 um (NBB M_A1) | 25 | -2.17 | 14.63 | -0.05 | 5.16 |

### Mean bias

The sampled mean of V_BSP and V_BSN with its standard error, beside eq. 11 and 12 with the typical deck's V_th0 and forced on and off levels and the spreads from the samples' own sweeps. On a die every device of a type shares one draw, so each sample's deciding threshold is its sensing device's shift less the sink's, weighted by m of the sensing device over m of the sink as in eq. 10, and its spread is taken over the samples. V_N1 is the typical deck's in eq. 10; its sigma over the samples is shown. The share applied counts the samples whose V_N2 lies on the applied side. The bound is 0.05 V.

| network | temp (C) | VDD (V) | samples | sampled (V) | predicted (V) | error (V) | sensing sigma (mV) | deciding sigma (mV) | V_N1 sigma (mV) | share applied | within |
|---|---|---|---|---|---|---|---|---|---|---|---|
| PBB | 25 | 0.30 | 200 | 0.2772 ± 0.0054 | 0.2822 | +0.0050 | 24.90 | 26.23 | 1.56 | 0.930 | yes |
| PBB | 25 | 0.40 | 200 | 0.2756 ± 0.0129 | 0.2804 | +0.0048 | 24.90 | 26.23 | 3.71 | 0.705 | yes |
| PBB | 25 | 0.50 | 200 | 0.0888 ± 0.0134 | 0.0912 | +0.0024 | 24.90 | 26.23 | 7.25 | 0.185 | yes |
| PBB | 25 | 0.60 | 200 | -0.0000 ± 0.0000 | 0.0015 | +0.0015 | 24.90 | 26.23 | 9.57 | 0.000 | yes |
| PBB | 25 | 0.80 | 200 | 0.0000 ± 0.0000 | 0.0000 | -0.0000 | 24.90 | 26.23 | 9.32 | 0.000 | yes |
| NBB | 25 | 0.30 | 200 | 0.2483 ± 0.0051 | 0.2452 | -0.0031 | 17.90 | 53.77 | 6.17 | 0.920 | yes |
| NBB | 25 | 0.40 | 200 | 0.2484 ± 0.0120 | 0.2304 | -0.0180 | 17.90 | 53.84 | 6.97 | 0.690 | yes |
| NBB | 25 | 0.50 | 200 | 0.1114 ± 0.0137 | 0.1120 | +0.0005 | 17.90 | 53.90 | 6.94 | 0.250 | yes |
| NBB | 25 | 0.60 | 200 | 0.0257 ± 0.0079 | 0.0237 | -0.0020 | 17.90 | 53.97 | 6.80 | 0.050 | yes |
| NBB | 25 | 0.80 | 200 | 0.0000 ± 0.0000 | 0.0001 | +0.0001 | 17.90 | 54.08 | 6.52 | 0.000 | yes |

The same mean counted a second way: the share of samples whose V_N2 lies on the applied side of VDD/2, times the forced on level, plus the off level for the rest.

| network | temp (C) | VDD (V) | sampled mean (V) | by the count (V) | difference (V) |
|---|---|---|---|---|---|
| PBB | 25 | 0.30 | 0.2772 | 0.2772 | -0.0000 |
| PBB | 25 | 0.40 | 0.2756 | 0.2795 | +0.0039 |
| PBB | 25 | 0.50 | 0.0888 | 0.0911 | +0.0023 |
| PBB | 25 | 0.60 | -0.0000 | 0.0000 | +0.0000 |
| PBB | 25 | 0.80 | 0.0000 | 0.0000 | -0.0000 |
| NBB | 25 | 0.30 | 0.2483 | 0.2487 | +0.0005 |
| NBB | 25 | 0.40 | 0.2484 | 0.2508 | +0.0024 |
| NBB | 25 | 0.50 | 0.1114 | 0.1110 | -0.0004 |
| NBB | 25 | 0.60 | 0.0257 | 0.0255 | -0.0002 |
| NBB | 25 | 0.80 | 0.0000 | 0.0000 | -0.0000 |

### Delay

The sampled mean and sigma of each delay with their standard errors, beside eq. 20 and 22 taken over the path. A stage's delay is the typical deck's at the forced level of its network, in place of D_0 e^(-gamma V_BS / (m v_T)), times e^(s / (m v_T)), s the die's shift of the cells' device and m from the device fits; its network is applied where the die's deciding threshold lies past V_th0. The shifts of both cell devices and both deciding thresholds are taken as one normal vector with the mean and covariance of the samples' own sweeps. Bounds: mean 10%, sigma 25%.

| delay | temp (C) | VDD (V) | samples | mean (us) | predicted (us) | error | sigma (us) | predicted (us) | error |
|---|---|---|---|---|---|---|---|---|---|
| path fbb rise | 25 | 0.40 | 50 | 14.39 ± 1.6 | 17.76 | +23.4% | 11.3 ± 1.1 | 13.8 | +21.7% |
| path fbb fall | 25 | 0.40 | 50 | 15.73 ± 1.8 | 20.88 | +32.7% | 12.9 ± 1.3 | 18.7 | +45.1% |
| path zbb rise | 25 | 0.40 | 50 | 90.91 ± 8.4 | 77.17 | -15.1% | 59.5 ± 6 | 45.1 | -24.1% |
| path zbb fall | 25 | 0.40 | 50 | 108.9 ± 10 | 91.93 | -15.6% | 72.1 ± 7.3 | 46.1 | -36.0% |
| inv_8 A->Y fall | 25 | 0.40 | 50 | 1.737 ± 0.18 | 1.69 | -2.7% | 1.3 ± 0.13 | 1.21 | -6.5% |
| inv_8 A->Y rise | 25 | 0.40 | 50 | 3.754 ± 0.42 | 4.477 | +19.3% | 2.99 ± 0.3 | 3.38 | +12.8% |
| nand2_1 A->Y fall | 25 | 0.40 | 50 | 5.827 ± 0.92 | 5.471 | -6.1% | 6.52 ± 0.66 | 5.7 | -12.5% |
| nand2_1 A->Y rise | 25 | 0.40 | 50 | 6.708 ± 0.8 | 7.956 | +18.6% | 5.65 ± 0.57 | 6.23 | +10.2% |
| nand2_1 B->Y fall | 25 | 0.40 | 50 | 6.044 ± 0.94 | 5.685 | -5.9% | 6.63 ± 0.67 | 5.83 | -12.1% |
| nand2_1 B->Y rise | 25 | 0.40 | 50 | 6.877 ± 0.82 | 8.123 | +18.1% | 5.83 ± 0.59 | 6.37 | +9.3% |

### Stage model on each sample

Each timed sample's delay over the stage model at the sample's own generator state (its V_N2 against VDD/2) and its own threshold shifts, so that the spread of the die is taken out: the median and sigma of that ratio, and the samples whose deciding thresholds put both networks on the side that their V_N2 shows.

| delay | temp (C) | VDD (V) | median ratio | sigma of the ratio | states decided alike |
|---|---|---|---|---|---|
| path fbb rise | 25 | 0.40 | 0.919 | 0.163 | 47 of 50 |
| path fbb fall | 25 | 0.40 | 0.920 | 0.159 | 47 of 50 |
| path zbb rise | 25 | 0.40 | 1.029 | 0.098 | 47 of 50 |
| path zbb fall | 25 | 0.40 | 1.057 | 0.217 | 47 of 50 |
| inv_8 A->Y fall | 25 | 0.40 | 1.063 | 0.315 | 47 of 50 |
| inv_8 A->Y rise | 25 | 0.40 | 0.906 | 0.262 | 47 of 50 |
| nand2_1 A->Y fall | 25 | 0.40 | 1.018 | 0.221 | 47 of 50 |
| nand2_1 A->Y rise | 25 | 0.40 | 0.913 | 0.244 | 47 of 50 |
| nand2_1 B->Y fall | 25 | 0.40 | 1.022 | 0.224 | 47 of 50 |
| nand2_1 B->Y rise | 25 | 0.40 | 0.912 | 0.243 | 47 of 50 |

### Lognormal fits

| delay | temp (C) | VDD (V) | sigma of ln t | median (us) | KS distance |
|---|---|---|---|---|---|
| path fbb rise | 25 | 0.40 | 0.6093 | 11.65 | 0.112 |
| path fbb fall | 25 | 0.40 | 0.5962 | 12.74 | 0.132 |
| path zbb rise | 25 | 0.40 | 0.5611 | 77.03 | 0.057 |
| path zbb fall | 25 | 0.40 | 0.5766 | 91.64 | 0.058 |
| inv_8 A->Y fall | 25 | 0.40 | 0.5852 | 1.426 | 0.237 |
| inv_8 A->Y rise | 25 | 0.40 | 0.5899 | 3.043 | 0.216 |
| nand2_1 A->Y fall | 25 | 0.40 | 0.9372 | 3.596 | 0.228 |
| nand2_1 A->Y rise | 25 | 0.40 | 0.6219 | 5.31 | 0.213 |
| nand2_1 B->Y fall | 25 | 0.40 | 0.9165 | 3.805 | 0.226 |
| nand2_1 B->Y rise | 25 | 0.40 | 0.6261 | 5.427 | 0.211 |

### Error histograms

Each sample's delay over the model's mean delay at its point, less one; counts per bin, the edge bins holding all beyond.

| delay | below -15% | -15% to -10% | -10% to -5% | -5% to +0% | +0% to +5% | +5% to +10% | +10% to +15% | from +15% |
|---|---|---|---|---|---|---|---|---|
| path fbb rise | 36 | 1 | 2 | 1 | 0 | 0 | 1 | 9 |
| path fbb fall | 39 | 0 | 1 | 0 | 0 | 0 | 2 | 8 |
| path zbb rise | 20 | 3 | 1 | 2 | 1 | 1 | 1 | 21 |
| path zbb fall | 21 | 2 | 0 | 3 | 0 | 1 | 2 | 21 |
| inv_8 A->Y fall | 31 | 0 | 0 | 1 | 1 | 1 | 1 | 15 |
| inv_8 A->Y rise | 37 | 0 | 1 | 2 | 1 | 0 | 0 | 9 |
| nand2_1 A->Y fall | 31 | 0 | 1 | 0 | 0 | 1 | 1 | 16 |
| nand2_1 A->Y rise | 37 | 0 | 1 | 2 | 0 | 1 | 0 | 9 |
| nand2_1 B->Y fall | 31 | 0 | 1 | 0 | 0 | 1 | 1 | 16 |
| nand2_1 B->Y rise | 37 | 0 | 1 | 1 | 1 | 1 | 0 | 9 |

### Library at the reference point

The tt_025C_0v40_fbb library's delay at each table centre beside the typical deck, whose wells follow its own loaded generators.

| arc | output edge | library (us) | typical deck (us) | difference |
|---|---|---|---|---|
| inv_8 A->Y | fall | 0.9321 | 0.9323 | +0.0% |
| inv_8 A->Y | rise | 2.08 | 2.008 | -3.5% |
| nand2_1 A->Y | fall | 1.752 | 1.751 | -0.0% |
| nand2_1 A->Y | rise | 3.549 | 3.414 | -3.8% |
| nand2_1 B->Y | fall | 1.886 | 1.885 | -0.0% |
| nand2_1 B->Y | rise | 3.629 | 3.489 | -3.9% |

### Headline figures at 0.40 V, 25 C

The inverter path on its sample's generators against the same path at zero bias, 50 samples, delay the mean of rise and fall, energy the charge from VDD over both transients beyond the standing current, times VDD. Reported beside the FBB paper's Table I, never judged.

| figure | these samples | FBB paper |
|---|---|---|
| delay_sigma_ratio | 5.45 | 7 to 9 |
| relative_sigma_ratio | 0.821 | - |
| delay_reduction | +84.9% | 63%, 75% |
| energy_increase | -1.8% | 33%, 23% |
| edp_improvement | +85.1% | 23% (-15 to 75 C), 42% (-15 to 45 C) |

### Failures

No sample failed.


### Figures

| figure | value |
|---|---|
| mc_pbb_mean_bias_v | 0.004953 |
| mc_nbb_mean_bias_v | 0.01797 |
| mc_delay_mean_pct | 32.75 |
| mc_delay_sigma_pct | 45.1 |
| mc_reduced_load_mv | 7.012 |
| mc_failed_samples | 0 |


## Die with the kit's mismatch

80 sample decks, seeds 1000 to 1079, a die each from the kit's process statistics with the kit's mismatch (die_mm section); 80 of them carry the inverter path and the reference arcs. The generators are loaded with the mapped adder's wells as one cell an input state (7.01 mV from the whole adder at the typical corner, against 10 mV).

### Delay

These delays are reported, not compared with eq. 20 and 22: the kit's mismatch gives each cell device a draw of its own, which the generator does not sense.

| delay | temp (C) | VDD (V) | samples | mean (us) | predicted (us) | error | sigma (us) | predicted (us) | error |
|---|---|---|---|---|---|---|---|---|---|
| path fbb rise | 25 | 0.40 | 80 | 19.71 ± 2.2 | - | - | 19.6 ± 1.6 | - | - |
| path fbb fall | 25 | 0.40 | 80 | 20.29 ± 2.3 | - | - | 20.8 ± 1.7 | - | - |
| path zbb rise | 25 | 0.40 | 80 | 98.2 ± 7.3 | - | - | 65.3 ± 5.2 | - | - |
| path zbb fall | 25 | 0.40 | 80 | 97.78 ± 6.5 | - | - | 57.8 ± 4.6 | - | - |
| inv_8 A->Y fall | 25 | 0.40 | 80 | 1.338 ± 0.09 | - | - | 0.806 ± 0.064 | - | - |
| inv_8 A->Y rise | 25 | 0.40 | 80 | 5.674 ± 0.66 | - | - | 5.93 ± 0.47 | - | - |
| nand2_1 A->Y fall | 25 | 0.40 | 80 | 6.727 ± 1.1 | - | - | 9.55 ± 0.76 | - | - |
| nand2_1 A->Y rise | 25 | 0.40 | 80 | 10.45 ± 1.3 | - | - | 11.3 ± 0.9 | - | - |
| nand2_1 B->Y fall | 25 | 0.40 | 80 | 7.64 ± 1.4 | - | - | 12.5 ± 1 | - | - |
| nand2_1 B->Y rise | 25 | 0.40 | 80 | 11.67 ± 1.6 | - | - | 14.7 ± 1.2 | - | - |

### Lognormal fits

| delay | temp (C) | VDD (V) | sigma of ln t | median (us) | KS distance |
|---|---|---|---|---|---|
| path fbb rise | 25 | 0.40 | 0.8611 | 13.29 | 0.114 |
| path fbb fall | 25 | 0.40 | 0.8811 | 13.42 | 0.135 |
| path zbb rise | 25 | 0.40 | 0.5492 | 83.51 | 0.060 |
| path zbb fall | 25 | 0.40 | 0.5263 | 84.71 | 0.062 |
| inv_8 A->Y fall | 25 | 0.40 | 0.4831 | 1.171 | 0.238 |
| inv_8 A->Y rise | 25 | 0.40 | 0.8340 | 3.803 | 0.182 |
| nand2_1 A->Y fall | 25 | 0.40 | 1.0475 | 3.501 | 0.169 |
| nand2_1 A->Y rise | 25 | 0.40 | 0.8801 | 6.78 | 0.165 |
| nand2_1 B->Y fall | 25 | 0.40 | 1.0420 | 3.767 | 0.228 |
| nand2_1 B->Y rise | 25 | 0.40 | 0.8788 | 7.267 | 0.188 |

### Quantiles

The sampled delay and slew at the probabilities of -3 to +3 standard normal deviates, linear between the order statistics, in us.

| quantity | kind | temp (C) | VDD (V) | 0.00135 | 0.02275 | 0.15866 | 0.5 | 0.84134 | 0.97725 | 0.99865 |
|---|---|---|---|---|---|---|---|---|---|---|
| path fbb rise | delay | 25 | 0.40 | 2.735 | 4.04 | 5.655 | 11.56 | 35.24 | 75.01 | 81.65 |
| path fbb fall | delay | 25 | 0.40 | 2.633 | 3.894 | 5.554 | 11.48 | 36.19 | 81.35 | 85.43 |
| path zbb rise | delay | 25 | 0.40 | 21.54 | 34.88 | 50.23 | 82.94 | 140.1 | 316.3 | 376.6 |
| path zbb fall | delay | 25 | 0.40 | 22.58 | 36.44 | 52.52 | 80.52 | 144.2 | 257 | 329.3 |
| inv_8 A->Y fall | delay | 25 | 0.40 | 0.637 | 0.6807 | 0.8089 | 0.9325 | 2.031 | 3.308 | 4.496 |
| inv_8 A->Y fall | slew | 25 | 0.40 | 0.3051 | 0.307 | 0.3135 | 0.3383 | 1.819 | 3.584 | 5.41 |
| inv_8 A->Y rise | delay | 25 | 0.40 | 1.407 | 1.489 | 1.787 | 2.766 | 10.39 | 22.69 | 24.34 |
| inv_8 A->Y rise | slew | 25 | 0.40 | 0.8735 | 0.994 | 1.423 | 2.662 | 13.48 | 30.89 | 33.14 |
| nand2_1 A->Y fall | delay | 25 | 0.40 | 0.8154 | 1.079 | 1.433 | 2.431 | 9.425 | 36.23 | 43.87 |
| nand2_1 A->Y fall | slew | 25 | 0.40 | 0.4992 | 0.5541 | 0.8012 | 2.01 | 11.41 | 47.85 | 58.92 |
| nand2_1 A->Y rise | delay | 25 | 0.40 | 1.792 | 2.273 | 2.884 | 4.98 | 19.91 | 40.26 | 58.97 |
| nand2_1 A->Y rise | slew | 25 | 0.40 | 1.054 | 1.677 | 2.537 | 5.497 | 28.7 | 54.49 | 90.3 |
| nand2_1 B->Y fall | delay | 25 | 0.40 | 1.202 | 1.206 | 1.607 | 2.386 | 14.04 | 45.95 | 71.8 |
| nand2_1 B->Y fall | slew | 25 | 0.40 | 0.4327 | 0.4785 | 0.7956 | 1.898 | 16.98 | 61.52 | 97.34 |
| nand2_1 B->Y rise | delay | 25 | 0.40 | 2.287 | 2.499 | 3.337 | 5.407 | 19.2 | 59.08 | 77.04 |
| nand2_1 B->Y rise | slew | 25 | 0.40 | 1.73 | 1.98 | 3.126 | 6.069 | 26.39 | 82.44 | 114.8 |

### Failures

No sample failed.


### Figures

| figure | value |
|---|---|
| mc_die_mm_reduced_load_mv | 7.012 |
| mc_die_mm_failed_samples | 0 |


## Mismatch

50 sample decks, seeds 1000 to 1049, the kit's tt_mm section; 50 of them carry the inverter path and the reference arcs. The generators are loaded with the mapped adder's wells as one cell an input state (7.01 mV from the whole adder at the typical corner, against 10 mV).

### Threshold shifts

Each sample's equivalent threshold less the typical one, fitted over the typical window at VDS = 0.2 V from the sample's own sweep.

| device | temp (C) | mean (mV) | sigma (mV) | mc mean (mV) | mc sigma (mV) |
|---|---|---|---|---|---|
| pfet_01v8_hvt 1/0.15 um (PBB M_A2) | 25 | -3.91 | 13.75 | - | - |
| nfet_01v8 0.42/20 um (PBB M_B2) | 25 | +0.38 | 1.46 | - | - |
| nfet_01v8 0.65/0.15 um (NBB M_A2) | 25 | -5.85 | 36.85 | - | - |
| pfet_01v8_lvt 1/8 um (NBB M_B2) | 25 | +0.08 | 3.93 | - | - |
| pfet_01v8 1/0.15 um (PBB M_A1) | 25 | +0.90 | 15.31 | - | - |
| nfet_01v8 1/0.15 um (NBB M_A1) | 25 | +2.02 | 21.18 | - | - |

### Mean bias

The sampled mean of V_BSP and V_BSN with its standard error, beside eq. 11 and 12 with the typical deck's V_th0 and forced on and off levels and the spreads from the samples' own sweeps. Every device draws on its own, so the sensing spread is combined with the sink's over the root of its copies. V_N1 is the typical deck's in eq. 10; its sigma over the samples is shown. The share applied counts the samples whose V_N2 lies on the applied side. The bound is 0.05 V.

| network | temp (C) | VDD (V) | samples | sampled (V) | predicted (V) | error (V) | sensing sigma (mV) | deciding sigma (mV) | V_N1 sigma (mV) | share applied | within |
|---|---|---|---|---|---|---|---|---|---|---|---|
| PBB | 25 | 0.30 | 50 | 0.2921 ± 0.0060 | 0.2976 | +0.0056 | 13.75 | 13.80 | 5.90 | 0.980 | yes |
| PBB | 25 | 0.40 | 50 | 0.3321 ± 0.0207 | 0.3272 | -0.0049 | 13.75 | 13.80 | 5.84 | 0.840 | yes |
| PBB | 25 | 0.50 | 50 | 0.0277 ± 0.0158 | 0.0176 | -0.0101 | 13.75 | 13.80 | 5.59 | 0.040 | yes |
| PBB | 25 | 0.60 | 50 | 0.0000 ± 0.0000 | 0.0000 | +0.0000 | 13.75 | 13.80 | 5.50 | 0.000 | yes |
| PBB | 25 | 0.80 | 50 | 0.0000 ± 0.0000 | 0.0000 | +0.0000 | 13.75 | 13.80 | 4.78 | 0.000 | yes |
| NBB | 25 | 0.30 | 50 | 0.2653 ± 0.0055 | 0.2640 | -0.0013 | 36.85 | 37.06 | 8.31 | 0.980 | yes |
| NBB | 25 | 0.40 | 50 | 0.2770 ± 0.0223 | 0.2593 | -0.0176 | 36.85 | 37.06 | 9.23 | 0.760 | yes |
| NBB | 25 | 0.50 | 50 | 0.0908 ± 0.0257 | 0.0812 | -0.0096 | 36.85 | 37.06 | 9.38 | 0.200 | yes |
| NBB | 25 | 0.60 | 50 | 0.0103 ± 0.0103 | 0.0044 | -0.0058 | 36.85 | 37.06 | 9.44 | 0.020 | yes |
| NBB | 25 | 0.80 | 50 | 0.0000 ± 0.0000 | 0.0000 | +0.0000 | 36.85 | 37.07 | 9.49 | 0.000 | yes |

The same mean counted a second way: the share of samples whose V_N2 lies on the applied side of VDD/2, times the forced on level, plus the off level for the rest.

| network | temp (C) | VDD (V) | sampled mean (V) | by the count (V) | difference (V) |
|---|---|---|---|---|---|
| PBB | 25 | 0.30 | 0.2921 | 0.2921 | +0.0001 |
| PBB | 25 | 0.40 | 0.3321 | 0.3330 | +0.0009 |
| PBB | 25 | 0.50 | 0.0277 | 0.0197 | -0.0080 |
| PBB | 25 | 0.60 | 0.0000 | 0.0000 | +0.0000 |
| PBB | 25 | 0.80 | 0.0000 | 0.0000 | +0.0000 |
| NBB | 25 | 0.30 | 0.2653 | 0.2650 | -0.0003 |
| NBB | 25 | 0.40 | 0.2770 | 0.2762 | -0.0007 |
| NBB | 25 | 0.50 | 0.0908 | 0.0888 | -0.0020 |
| NBB | 25 | 0.60 | 0.0103 | 0.0102 | -0.0001 |
| NBB | 25 | 0.80 | 0.0000 | 0.0000 | -0.0000 |

### Delay

These delays are reported, not compared with eq. 20 and 22: the kit's mismatch gives each cell device a draw of its own, which the generator does not sense.

| delay | temp (C) | VDD (V) | samples | mean (us) | predicted (us) | error | sigma (us) | predicted (us) | error |
|---|---|---|---|---|---|---|---|---|---|
| path fbb rise | 25 | 0.40 | 50 | 5.8 ± 0.039 | - | - | 0.275 ± 0.028 | - | - |
| path fbb fall | 25 | 0.40 | 50 | 6.868 ± 0.054 | - | - | 0.382 ± 0.039 | - | - |
| path zbb rise | 25 | 0.40 | 50 | 61.49 ± 0.66 | - | - | 4.67 ± 0.47 | - | - |
| path zbb fall | 25 | 0.40 | 50 | 77.25 ± 0.98 | - | - | 6.89 ± 0.7 | - | - |
| inv_8 A->Y fall | 25 | 0.40 | 50 | 0.8874 ± 0.0086 | - | - | 0.0609 ± 0.0062 | - | - |
| inv_8 A->Y rise | 25 | 0.40 | 50 | 2.036 ± 0.02 | - | - | 0.142 ± 0.014 | - | - |
| nand2_1 A->Y fall | 25 | 0.40 | 50 | 2.009 ± 0.085 | - | - | 0.601 ± 0.061 | - | - |
| nand2_1 A->Y rise | 25 | 0.40 | 50 | 3.58 ± 0.093 | - | - | 0.657 ± 0.066 | - | - |
| nand2_1 B->Y fall | 25 | 0.40 | 50 | 2.071 ± 0.084 | - | - | 0.593 ± 0.06 | - | - |
| nand2_1 B->Y rise | 25 | 0.40 | 50 | 3.825 ± 0.14 | - | - | 0.993 ± 0.1 | - | - |

### Lognormal fits

| delay | temp (C) | VDD (V) | sigma of ln t | median (us) | KS distance |
|---|---|---|---|---|---|
| path fbb rise | 25 | 0.40 | 0.0477 | 5.793 | 0.126 |
| path fbb fall | 25 | 0.40 | 0.0551 | 6.858 | 0.118 |
| path zbb rise | 25 | 0.40 | 0.0771 | 61.31 | 0.108 |
| path zbb fall | 25 | 0.40 | 0.0885 | 76.95 | 0.095 |
| inv_8 A->Y fall | 25 | 0.40 | 0.0697 | 0.8853 | 0.111 |
| inv_8 A->Y rise | 25 | 0.40 | 0.0688 | 2.031 | 0.072 |
| nand2_1 A->Y fall | 25 | 0.40 | 0.2763 | 1.932 | 0.091 |
| nand2_1 A->Y rise | 25 | 0.40 | 0.1827 | 3.521 | 0.107 |
| nand2_1 B->Y fall | 25 | 0.40 | 0.2710 | 1.994 | 0.109 |
| nand2_1 B->Y rise | 25 | 0.40 | 0.2464 | 3.708 | 0.082 |

### Quantiles

The sampled delay and slew at the probabilities of -3 to +3 standard normal deviates, linear between the order statistics, in us.

| quantity | kind | temp (C) | VDD (V) | 0.00135 | 0.02275 | 0.15866 | 0.5 | 0.84134 | 0.97725 | 0.99865 |
|---|---|---|---|---|---|---|---|---|---|---|
| path fbb rise | delay | 25 | 0.40 | 5.157 | 5.165 | 5.573 | 5.852 | 6.019 | 6.221 | 6.246 |
| path fbb fall | delay | 25 | 0.40 | 6.032 | 6.26 | 6.429 | 6.862 | 7.224 | 7.545 | 7.87 |
| path zbb rise | delay | 25 | 0.40 | 50.39 | 50.98 | 57.79 | 62.41 | 65.39 | 68.54 | 72.29 |
| path zbb fall | delay | 25 | 0.40 | 62.91 | 66.37 | 69.13 | 77.09 | 83.63 | 89.43 | 95.85 |
| inv_8 A->Y fall | delay | 25 | 0.40 | 0.7341 | 0.756 | 0.8306 | 0.8948 | 0.948 | 0.9718 | 1.002 |
| inv_8 A->Y fall | slew | 25 | 0.40 | 0.3135 | 0.3138 | 0.3152 | 0.3219 | 0.3461 | 0.3633 | 0.3918 |
| inv_8 A->Y rise | delay | 25 | 0.40 | 1.721 | 1.797 | 1.907 | 2.019 | 2.166 | 2.336 | 2.417 |
| inv_8 A->Y rise | slew | 25 | 0.40 | 1.32 | 1.421 | 1.57 | 1.726 | 1.922 | 2.157 | 2.268 |
| nand2_1 A->Y fall | delay | 25 | 0.40 | 1.05 | 1.152 | 1.538 | 1.936 | 2.38 | 3.2 | 4.172 |
| nand2_1 A->Y fall | slew | 25 | 0.40 | 0.5966 | 0.6036 | 0.9252 | 1.352 | 2.004 | 3.297 | 4.348 |
| nand2_1 A->Y rise | delay | 25 | 0.40 | 2.599 | 2.627 | 2.813 | 3.491 | 4.339 | 4.669 | 5.008 |
| nand2_1 A->Y rise | slew | 25 | 0.40 | 2.184 | 2.223 | 2.484 | 3.443 | 4.648 | 5.117 | 5.603 |
| nand2_1 B->Y fall | delay | 25 | 0.40 | 1.262 | 1.296 | 1.474 | 1.926 | 2.748 | 3.481 | 3.657 |
| nand2_1 B->Y fall | slew | 25 | 0.40 | 0.4571 | 0.5855 | 0.7179 | 1.204 | 2.263 | 2.9 | 3.859 |
| nand2_1 B->Y rise | delay | 25 | 0.40 | 2.172 | 2.523 | 2.841 | 3.638 | 4.903 | 5.75 | 7.105 |
| nand2_1 B->Y rise | slew | 25 | 0.40 | 1.581 | 2.061 | 2.524 | 3.625 | 5.426 | 6.641 | 8.61 |

### Failures

No sample failed.


### Figures

| figure | value |
|---|---|
| mc_mismatch_pbb_mean_bias_v | 0.01011 |
| mc_mismatch_nbb_mean_bias_v | 0.01761 |
| mc_mismatch_reduced_load_mv | 7.012 |
| mc_mismatch_failed_samples | 0 |
