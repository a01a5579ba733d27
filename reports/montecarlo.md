# Monte Carlo

The sections below are build/report/montecarlo.md of `ridge-bias --jobs 8 ci` on the working tree that followed commit ccc13bd, with the NBB gated by the PBB and buffer 2 at 64 copies a side, on an 8-core machine. The histogram plots are under build/report/montecarlo/ of a run and are not committed. reports/montecarlo_run.md holds the Monte Carlo of `make run` on commit 6f8a61b, before the gate.

Made by `ridge-bias --jobs 8 ci`.

## Die

200 sample decks, seeds 1000 to 1199, a die each from the kit's process statistics (die section); 50 of them carry the inverter path and the reference arcs. The generators are loaded with the mapped adder's wells as one cell an input state (6.84 mV from the whole adder at the typical corner, against 10 mV).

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
| PBB | 25 | 0.30 | 200 | 0.2770 ± 0.0054 | 0.2819 | +0.0049 | 24.90 | 26.23 | 1.56 | 0.930 | yes |
| PBB | 25 | 0.40 | 200 | 0.2752 ± 0.0129 | 0.2798 | +0.0046 | 24.90 | 26.23 | 3.71 | 0.705 | yes |
| PBB | 25 | 0.50 | 200 | 0.0887 ± 0.0134 | 0.0908 | +0.0021 | 24.90 | 26.23 | 7.25 | 0.185 | yes |
| PBB | 25 | 0.60 | 200 | -0.0000 ± 0.0000 | 0.0015 | +0.0015 | 24.90 | 26.23 | 9.57 | 0.000 | yes |
| PBB | 25 | 0.80 | 200 | 0.0000 ± 0.0000 | 0.0000 | -0.0000 | 24.90 | 26.23 | 9.32 | 0.000 | yes |
| NBB | 25 | 0.30 | 200 | 0.2496 ± 0.0074 | 0.2524 | +0.0028 | 17.90 | 53.77 | 6.17 | 0.850 | yes |
| NBB | 25 | 0.40 | 200 | 0.1900 ± 0.0139 | 0.1723 | -0.0177 | 17.90 | 53.84 | 6.97 | 0.490 | yes |
| NBB | 25 | 0.50 | 200 | 0.0243 ± 0.0075 | 0.0197 | -0.0046 | 17.90 | 53.90 | 6.94 | 0.050 | yes |
| NBB | 25 | 0.60 | 200 | 0.0000 ± 0.0000 | 0.0000 | +0.0000 | 17.90 | 53.97 | 6.80 | 0.000 | yes |
| NBB | 25 | 0.80 | 200 | 0.0000 ± 0.0000 | 0.0000 | -0.0000 | 17.90 | 54.08 | 6.52 | 0.000 | yes |

The same mean counted a second way: the share of samples whose V_N2 lies on the applied side of VDD/2, times the forced on level, plus the off level for the rest.

| network | temp (C) | VDD (V) | sampled mean (V) | by the count (V) | difference (V) |
|---|---|---|---|---|---|
| PBB | 25 | 0.30 | 0.2770 | 0.2770 | -0.0001 |
| PBB | 25 | 0.40 | 0.2752 | 0.2789 | +0.0037 |
| PBB | 25 | 0.50 | 0.0887 | 0.0906 | +0.0019 |
| PBB | 25 | 0.60 | -0.0000 | 0.0000 | +0.0000 |
| PBB | 25 | 0.80 | 0.0000 | 0.0000 | -0.0000 |
| NBB | 25 | 0.30 | 0.2496 | 0.2503 | +0.0007 |
| NBB | 25 | 0.40 | 0.1900 | 0.1924 | +0.0024 |
| NBB | 25 | 0.50 | 0.0243 | 0.0243 | -0.0000 |
| NBB | 25 | 0.60 | 0.0000 | 0.0000 | -0.0000 |
| NBB | 25 | 0.80 | 0.0000 | 0.0000 | -0.0000 |

### Delay

The sampled mean and sigma of each delay with their standard errors, beside eq. 20 and 22 taken over the path. A stage's delay is the typical deck's at the forced level of its network, in place of D_0 e^(-gamma V_BS / (m v_T)), times e^(s / (m v_T)), s the die's shift of the cells' device and m from the device fits; its network is applied where the die's deciding threshold lies past V_th0. The shifts of both cell devices and both deciding thresholds are taken as one normal vector with the mean and covariance of the samples' own sweeps. Bounds: mean 10%, sigma 25%.

| delay | temp (C) | VDD (V) | samples | mean (us) | predicted (us) | error | sigma (us) | predicted (us) | error |
|---|---|---|---|---|---|---|---|---|---|
| path fbb rise | 25 | 0.40 | 50 | 15.72 ± 1.9 | 22.46 | +42.9% | 13.2 ± 1.3 | 21.1 | +59.9% |
| path fbb fall | 25 | 0.40 | 50 | 17.05 ± 2.1 | 28.43 | +66.7% | 14.8 ± 1.5 | 31.1 | +109.4% |
| path zbb rise | 25 | 0.40 | 50 | 91.14 ± 8.4 | 77.36 | -15.1% | 59.6 ± 6 | 45.2 | -24.1% |
| path zbb fall | 25 | 0.40 | 50 | 109.2 ± 10 | 92.15 | -15.6% | 72.2 ± 7.3 | 46.2 | -36.0% |
| inv_8 A->Y fall | 25 | 0.40 | 50 | 1.596 ± 0.17 | 1.852 | +16.1% | 1.22 ± 0.12 | 1.52 | +24.2% |
| inv_8 A->Y rise | 25 | 0.40 | 50 | 3.103 ± 0.36 | 3.735 | +20.3% | 2.55 ± 0.26 | 2.91 | +14.3% |
| nand2_1 A->Y fall | 25 | 0.40 | 50 | 5.92 ± 0.88 | 7.13 | +20.4% | 6.21 ± 0.63 | 7.07 | +13.9% |
| nand2_1 A->Y rise | 25 | 0.40 | 50 | 5.537 ± 0.68 | 6.695 | +20.9% | 4.8 ± 0.48 | 5.47 | +13.9% |
| nand2_1 B->Y fall | 25 | 0.40 | 50 | 6.128 ± 0.9 | 7.371 | +20.3% | 6.34 ± 0.64 | 7.26 | +14.5% |
| nand2_1 B->Y rise | 25 | 0.40 | 50 | 5.688 ± 0.7 | 6.896 | +21.2% | 4.96 ± 0.5 | 5.68 | +14.4% |

### Stage model on each sample

Each timed sample's delay over the stage model at the sample's own generator state (its V_N2 against VDD/2) and its own threshold shifts, so that the spread of the die is taken out: the median and sigma of that ratio, and the samples whose deciding thresholds put both networks on the side that their V_N2 shows.

| delay | temp (C) | VDD (V) | median ratio | sigma of the ratio | states decided alike |
|---|---|---|---|---|---|
| path fbb rise | 25 | 0.40 | 0.905 | 0.165 | 47 of 50 |
| path fbb fall | 25 | 0.40 | 0.912 | 0.179 | 47 of 50 |
| path zbb rise | 25 | 0.40 | 1.029 | 0.098 | 47 of 50 |
| path zbb fall | 25 | 0.40 | 1.056 | 0.218 | 47 of 50 |
| inv_8 A->Y fall | 25 | 0.40 | 1.062 | 0.299 | 47 of 50 |
| inv_8 A->Y rise | 25 | 0.40 | 0.910 | 0.251 | 47 of 50 |
| nand2_1 A->Y fall | 25 | 0.40 | 1.016 | 0.218 | 47 of 50 |
| nand2_1 A->Y rise | 25 | 0.40 | 0.918 | 0.233 | 47 of 50 |
| nand2_1 B->Y fall | 25 | 0.40 | 1.018 | 0.220 | 47 of 50 |
| nand2_1 B->Y rise | 25 | 0.40 | 0.919 | 0.231 | 47 of 50 |

### Lognormal fits

| delay | temp (C) | VDD (V) | sigma of ln t | median (us) | KS distance |
|---|---|---|---|---|---|
| path fbb rise | 25 | 0.40 | 0.6891 | 12.06 | 0.118 |
| path fbb fall | 25 | 0.40 | 0.6691 | 13.13 | 0.172 |
| path zbb rise | 25 | 0.40 | 0.5612 | 77.22 | 0.057 |
| path zbb fall | 25 | 0.40 | 0.5767 | 91.86 | 0.058 |
| inv_8 A->Y fall | 25 | 0.40 | 0.6954 | 1.238 | 0.215 |
| inv_8 A->Y rise | 25 | 0.40 | 0.6076 | 2.483 | 0.216 |
| nand2_1 A->Y fall | 25 | 0.40 | 1.0886 | 3.36 | 0.197 |
| nand2_1 A->Y rise | 25 | 0.40 | 0.6388 | 4.324 | 0.215 |
| nand2_1 B->Y fall | 25 | 0.40 | 1.0656 | 3.552 | 0.197 |
| nand2_1 B->Y rise | 25 | 0.40 | 0.6431 | 4.428 | 0.214 |

### Error histograms

Each sample's delay over the model's mean delay at its point, less one; counts per bin, the edge bins holding all beyond.

| delay | below -15% | -15% to -10% | -10% to -5% | -5% to +0% | +0% to +5% | +5% to +10% | +10% to +15% | from +15% |
|---|---|---|---|---|---|---|---|---|
| path fbb rise | 39 | 0 | 0 | 0 | 1 | 0 | 0 | 10 |
| path fbb fall | 41 | 1 | 0 | 0 | 0 | 0 | 0 | 8 |
| path zbb rise | 20 | 3 | 1 | 2 | 1 | 1 | 1 | 21 |
| path zbb fall | 21 | 2 | 0 | 3 | 0 | 1 | 2 | 21 |
| inv_8 A->Y fall | 30 | 0 | 0 | 1 | 1 | 3 | 2 | 13 |
| inv_8 A->Y rise | 37 | 0 | 1 | 2 | 1 | 0 | 0 | 9 |
| nand2_1 A->Y fall | 30 | 0 | 0 | 1 | 2 | 0 | 3 | 14 |
| nand2_1 A->Y rise | 37 | 1 | 0 | 2 | 1 | 0 | 0 | 9 |
| nand2_1 B->Y fall | 30 | 0 | 0 | 1 | 2 | 0 | 3 | 14 |
| nand2_1 B->Y rise | 37 | 1 | 0 | 2 | 1 | 0 | 0 | 9 |

### Library at the reference point

The tt_025C_0v40_fbb library's delay at each table centre beside the typical deck, whose wells follow its own loaded generators.

| arc | output edge | library (us) | typical deck (us) | difference |
|---|---|---|---|---|
| inv_8 A->Y | fall | 0.6689 | 0.669 | +0.0% |
| inv_8 A->Y | rise | 1.668 | 1.615 | -3.2% |
| nand2_1 A->Y | fall | 1.22 | 1.22 | +0.0% |
| nand2_1 A->Y | rise | 2.835 | 2.736 | -3.5% |
| nand2_1 B->Y | fall | 1.321 | 1.321 | -0.0% |
| nand2_1 B->Y | rise | 2.901 | 2.798 | -3.5% |

### Headline figures at 0.40 V, 25 C

The inverter path on its sample's generators against the same path at zero bias, 50 samples, delay the mean of rise and fall, energy the charge from VDD over both transients beyond the standing current, times VDD. Reported beside the FBB paper's Table I, never judged.

| figure | these samples | FBB paper |
|---|---|---|
| delay_sigma_ratio | 4.71 | 7 to 9 |
| relative_sigma_ratio | 0.771 | - |
| delay_reduction | +83.6% | 63%, 75% |
| energy_increase | -1.9% | 33%, 23% |
| edp_improvement | +83.8% | 23% (-15 to 75 C), 42% (-15 to 45 C) |

### Failures

No sample failed.


### Figures

| figure | value |
|---|---|
| mc_pbb_mean_bias_v | 0.004914 |
| mc_nbb_mean_bias_v | 0.01767 |
| mc_delay_mean_pct | 66.74 |
| mc_delay_sigma_pct | 109.4 |
| mc_reduced_load_mv | 6.839 |
| mc_failed_samples | 0 |


## Die with the kit's mismatch

80 sample decks, seeds 1000 to 1079, a die each from the kit's process statistics with the kit's mismatch (die_mm section); 80 of them carry the inverter path and the reference arcs. The generators are loaded with the mapped adder's wells as one cell an input state (6.84 mV from the whole adder at the typical corner, against 10 mV).

### Delay

These delays are reported, not compared with eq. 20 and 22: the kit's mismatch gives each cell device a draw of its own, which the generator does not sense.

| delay | temp (C) | VDD (V) | samples | mean (us) | predicted (us) | error | sigma (us) | predicted (us) | error |
|---|---|---|---|---|---|---|---|---|---|
| path fbb rise | 25 | 0.40 | 80 | 24.48 ± 3.2 | - | - | 28.5 ± 2.3 | - | - |
| path fbb fall | 25 | 0.40 | 80 | 25.45 ± 3.3 | - | - | 29.8 ± 2.4 | - | - |
| path zbb rise | 25 | 0.40 | 80 | 98.45 ± 7.3 | - | - | 65.4 ± 5.2 | - | - |
| path zbb fall | 25 | 0.40 | 80 | 98.03 ± 6.5 | - | - | 58 ± 4.6 | - | - |
| inv_8 A->Y fall | 25 | 0.40 | 80 | 1.523 ± 0.16 | - | - | 1.45 ± 0.12 | - | - |
| inv_8 A->Y rise | 25 | 0.40 | 80 | 4.761 ± 0.57 | - | - | 5.1 ± 0.41 | - | - |
| nand2_1 A->Y fall | 25 | 0.40 | 80 | 9.769 ± 1.4 | - | - | 12.1 ± 0.96 | - | - |
| nand2_1 A->Y rise | 25 | 0.40 | 80 | 8.832 ± 1.1 | - | - | 9.98 ± 0.79 | - | - |
| nand2_1 B->Y fall | 25 | 0.40 | 80 | 9.535 ± 1.4 | - | - | 12.3 ± 0.98 | - | - |
| nand2_1 B->Y rise | 25 | 0.40 | 80 | 9.955 ± 1.5 | - | - | 13.1 ± 1 | - | - |

### Lognormal fits

| delay | temp (C) | VDD (V) | sigma of ln t | median (us) | KS distance |
|---|---|---|---|---|---|
| path fbb rise | 25 | 0.40 | 0.9947 | 14.44 | 0.118 |
| path fbb fall | 25 | 0.40 | 1.0204 | 14.67 | 0.157 |
| path zbb rise | 25 | 0.40 | 0.5492 | 83.72 | 0.060 |
| path zbb fall | 25 | 0.40 | 0.5262 | 84.92 | 0.062 |
| inv_8 A->Y fall | 25 | 0.40 | 0.6984 | 1.154 | 0.197 |
| inv_8 A->Y rise | 25 | 0.40 | 0.8583 | 3.121 | 0.182 |
| nand2_1 A->Y fall | 25 | 0.40 | 1.3373 | 4.317 | 0.173 |
| nand2_1 A->Y rise | 25 | 0.40 | 0.9085 | 5.567 | 0.164 |
| nand2_1 B->Y fall | 25 | 0.40 | 1.2489 | 4.518 | 0.174 |
| nand2_1 B->Y rise | 25 | 0.40 | 0.9081 | 5.993 | 0.190 |

### Quantiles

The sampled delay and slew at the probabilities of -3 to +3 standard normal deviates, linear between the order statistics, in us.

| quantity | kind | temp (C) | VDD (V) | 0.00135 | 0.02275 | 0.15866 | 0.5 | 0.84134 | 0.97725 | 0.99865 |
|---|---|---|---|---|---|---|---|---|---|---|
| path fbb rise | delay | 25 | 0.40 | 2.678 | 3.876 | 5.499 | 11.23 | 50.43 | 114 | 142.4 |
| path fbb fall | delay | 25 | 0.40 | 2.586 | 3.775 | 5.456 | 11.24 | 54.49 | 120.9 | 144.2 |
| path zbb rise | delay | 25 | 0.40 | 21.6 | 34.96 | 50.36 | 83.15 | 140.4 | 317.2 | 377.6 |
| path zbb fall | delay | 25 | 0.40 | 22.64 | 36.54 | 52.65 | 80.72 | 144.5 | 257.7 | 330.1 |
| inv_8 A->Y fall | delay | 25 | 0.40 | 0.4417 | 0.4998 | 0.5879 | 1.161 | 2.314 | 4.835 | 9.789 |
| inv_8 A->Y fall | slew | 25 | 0.40 | 0.2224 | 0.2262 | 0.2313 | 0.807 | 2.464 | 6.002 | 12.95 |
| inv_8 A->Y rise | delay | 25 | 0.40 | 1.11 | 1.179 | 1.43 | 2.259 | 8.881 | 19.55 | 20.82 |
| inv_8 A->Y rise | slew | 25 | 0.40 | 0.7328 | 0.8345 | 1.197 | 2.235 | 11.11 | 25.66 | 27.51 |
| nand2_1 A->Y fall | delay | 25 | 0.40 | 0.5752 | 0.7655 | 1.053 | 5.587 | 21.63 | 41.55 | 47.41 |
| nand2_1 A->Y fall | slew | 25 | 0.40 | 0.3669 | 0.4012 | 0.5702 | 6.435 | 26.92 | 50.97 | 57.91 |
| nand2_1 A->Y rise | delay | 25 | 0.40 | 1.397 | 1.801 | 2.291 | 4.05 | 17.36 | 33.94 | 54.58 |
| nand2_1 A->Y rise | slew | 25 | 0.40 | 0.8834 | 1.404 | 2.137 | 4.631 | 23.77 | 45.45 | 75.44 |
| nand2_1 B->Y fall | delay | 25 | 0.40 | 0.8475 | 0.8892 | 1.221 | 4.36 | 16.63 | 47.21 | 61.63 |
| nand2_1 B->Y fall | slew | 25 | 0.40 | 0.3136 | 0.3294 | 0.6657 | 4.175 | 20.52 | 64.88 | 81.8 |
| nand2_1 B->Y rise | delay | 25 | 0.40 | 1.812 | 1.994 | 2.678 | 4.399 | 16.54 | 51.47 | 68.35 |
| nand2_1 B->Y rise | slew | 25 | 0.40 | 1.459 | 1.662 | 2.619 | 5.141 | 21.72 | 69.05 | 94.01 |

### Failures

No sample failed.


### Figures

| figure | value |
|---|---|
| mc_die_mm_reduced_load_mv | 6.839 |
| mc_die_mm_failed_samples | 0 |


## Mismatch

50 sample decks, seeds 1000 to 1049, the kit's tt_mm section; 50 of them carry the inverter path and the reference arcs. The generators are loaded with the mapped adder's wells as one cell an input state (6.84 mV from the whole adder at the typical corner, against 10 mV).

### Threshold shifts

Each sample's equivalent threshold less the typical one, fitted over the typical window at VDS = 0.2 V from the sample's own sweep.

| device | temp (C) | mean (mV) | sigma (mV) | mc mean (mV) | mc sigma (mV) |
|---|---|---|---|---|---|
| pfet_01v8_hvt 1/0.15 um (PBB M_A2) | 25 | -1.65 | 15.67 | - | - |
| nfet_01v8 0.42/20 um (PBB M_B2) | 25 | -0.04 | 1.93 | - | - |
| nfet_01v8 0.65/0.15 um (NBB M_A2) | 25 | +3.94 | 30.37 | - | - |
| pfet_01v8_lvt 1/8 um (NBB M_B2) | 25 | -0.28 | 3.23 | - | - |
| pfet_01v8 1/0.15 um (PBB M_A1) | 25 | -0.25 | 14.81 | - | - |
| nfet_01v8 1/0.15 um (NBB M_A1) | 25 | +0.90 | 26.09 | - | - |

### Mean bias

The sampled mean of V_BSP and V_BSN with its standard error, beside eq. 11 and 12 with the typical deck's V_th0 and forced on and off levels and the spreads from the samples' own sweeps. Every device draws on its own, so the sensing spread is combined with the sink's over the root of its copies. V_N1 is the typical deck's in eq. 10; its sigma over the samples is shown. The share applied counts the samples whose V_N2 lies on the applied side. The bound is 0.05 V.

| network | temp (C) | VDD (V) | samples | sampled (V) | predicted (V) | error (V) | sensing sigma (mV) | deciding sigma (mV) | V_N1 sigma (mV) | share applied | within |
|---|---|---|---|---|---|---|---|---|---|---|---|
| PBB | 25 | 0.30 | 50 | 0.2918 ± 0.0060 | 0.2970 | +0.0052 | 15.67 | 15.76 | 5.90 | 0.980 | yes |
| PBB | 25 | 0.40 | 50 | 0.3315 ± 0.0207 | 0.3315 | +0.0000 | 15.67 | 15.76 | 5.84 | 0.840 | yes |
| PBB | 25 | 0.50 | 50 | 0.0277 ± 0.0157 | 0.0387 | +0.0110 | 15.67 | 15.76 | 5.59 | 0.040 | yes |
| PBB | 25 | 0.60 | 50 | 0.0000 ± 0.0000 | 0.0000 | +0.0000 | 15.67 | 15.76 | 5.50 | 0.000 | yes |
| PBB | 25 | 0.80 | 50 | 0.0000 ± 0.0000 | 0.0000 | +0.0000 | 15.67 | 15.76 | 4.78 | 0.000 | yes |
| NBB | 25 | 0.30 | 50 | 0.2826 ± 0.0082 | 0.2927 | +0.0101 | 30.37 | 30.55 | 8.31 | 0.960 | yes |
| NBB | 25 | 0.40 | 50 | 0.2510 ± 0.0269 | 0.2781 | +0.0271 | 30.37 | 30.55 | 9.23 | 0.640 | yes |
| NBB | 25 | 0.50 | 50 | 0.0097 ± 0.0097 | 0.0085 | -0.0012 | 30.37 | 30.55 | 9.38 | 0.020 | yes |
| NBB | 25 | 0.60 | 50 | 0.0000 ± 0.0000 | 0.0000 | +0.0000 | 30.37 | 30.55 | 9.44 | 0.000 | yes |
| NBB | 25 | 0.80 | 50 | 0.0000 ± 0.0000 | 0.0000 | -0.0000 | 30.37 | 30.55 | 9.49 | 0.000 | yes |

The same mean counted a second way: the share of samples whose V_N2 lies on the applied side of VDD/2, times the forced on level, plus the off level for the rest.

| network | temp (C) | VDD (V) | sampled mean (V) | by the count (V) | difference (V) |
|---|---|---|---|---|---|
| PBB | 25 | 0.30 | 0.2918 | 0.2919 | +0.0001 |
| PBB | 25 | 0.40 | 0.3315 | 0.3323 | +0.0008 |
| PBB | 25 | 0.50 | 0.0277 | 0.0196 | -0.0081 |
| PBB | 25 | 0.60 | 0.0000 | 0.0000 | +0.0000 |
| PBB | 25 | 0.80 | 0.0000 | 0.0000 | +0.0000 |
| NBB | 25 | 0.30 | 0.2826 | 0.2827 | +0.0001 |
| NBB | 25 | 0.40 | 0.2510 | 0.2512 | +0.0002 |
| NBB | 25 | 0.50 | 0.0097 | 0.0097 | +0.0000 |
| NBB | 25 | 0.60 | 0.0000 | 0.0000 | -0.0000 |
| NBB | 25 | 0.80 | 0.0000 | 0.0000 | -0.0000 |

### Delay

These delays are reported, not compared with eq. 20 and 22: the kit's mismatch gives each cell device a draw of its own, which the generator does not sense.

| delay | temp (C) | VDD (V) | samples | mean (us) | predicted (us) | error | sigma (us) | predicted (us) | error |
|---|---|---|---|---|---|---|---|---|---|
| path fbb rise | 25 | 0.40 | 50 | 5.571 ± 0.037 | - | - | 0.264 ± 0.027 | - | - |
| path fbb fall | 25 | 0.40 | 50 | 6.64 ± 0.052 | - | - | 0.364 ± 0.037 | - | - |
| path zbb rise | 25 | 0.40 | 50 | 61.64 ± 0.66 | - | - | 4.68 ± 0.47 | - | - |
| path zbb fall | 25 | 0.40 | 50 | 77.43 ± 0.98 | - | - | 6.91 ± 0.7 | - | - |
| inv_8 A->Y fall | 25 | 0.40 | 50 | 0.6363 ± 0.0063 | - | - | 0.0447 ± 0.0045 | - | - |
| inv_8 A->Y rise | 25 | 0.40 | 50 | 1.632 ± 0.017 | - | - | 0.119 ± 0.012 | - | - |
| nand2_1 A->Y fall | 25 | 0.40 | 50 | 1.38 ± 0.055 | - | - | 0.389 ± 0.039 | - | - |
| nand2_1 A->Y rise | 25 | 0.40 | 50 | 2.859 ± 0.076 | - | - | 0.538 ± 0.054 | - | - |
| nand2_1 B->Y fall | 25 | 0.40 | 50 | 1.438 ± 0.055 | - | - | 0.388 ± 0.039 | - | - |
| nand2_1 B->Y rise | 25 | 0.40 | 50 | 3.06 ± 0.11 | - | - | 0.811 ± 0.082 | - | - |

### Lognormal fits

| delay | temp (C) | VDD (V) | sigma of ln t | median (us) | KS distance |
|---|---|---|---|---|---|
| path fbb rise | 25 | 0.40 | 0.0478 | 5.565 | 0.134 |
| path fbb fall | 25 | 0.40 | 0.0543 | 6.63 | 0.122 |
| path zbb rise | 25 | 0.40 | 0.0771 | 61.46 | 0.108 |
| path zbb fall | 25 | 0.40 | 0.0885 | 77.13 | 0.095 |
| inv_8 A->Y fall | 25 | 0.40 | 0.0714 | 0.6347 | 0.115 |
| inv_8 A->Y rise | 25 | 0.40 | 0.0718 | 1.628 | 0.074 |
| nand2_1 A->Y fall | 25 | 0.40 | 0.2628 | 1.332 | 0.090 |
| nand2_1 A->Y rise | 25 | 0.40 | 0.1877 | 2.809 | 0.106 |
| nand2_1 B->Y fall | 25 | 0.40 | 0.2559 | 1.391 | 0.106 |
| nand2_1 B->Y rise | 25 | 0.40 | 0.2522 | 2.962 | 0.083 |

### Quantiles

The sampled delay and slew at the probabilities of -3 to +3 standard normal deviates, linear between the order statistics, in us.

| quantity | kind | temp (C) | VDD (V) | 0.00135 | 0.02275 | 0.15866 | 0.5 | 0.84134 | 0.97725 | 0.99865 |
|---|---|---|---|---|---|---|---|---|---|---|
| path fbb rise | delay | 25 | 0.40 | 4.952 | 4.958 | 5.349 | 5.612 | 5.785 | 5.991 | 5.995 |
| path fbb fall | delay | 25 | 0.40 | 5.844 | 6.055 | 6.224 | 6.636 | 6.983 | 7.285 | 7.594 |
| path zbb rise | delay | 25 | 0.40 | 50.52 | 51.11 | 57.93 | 62.57 | 65.55 | 68.71 | 72.48 |
| path zbb fall | delay | 25 | 0.40 | 63.06 | 66.53 | 69.29 | 77.27 | 83.84 | 89.65 | 96.08 |
| inv_8 A->Y fall | delay | 25 | 0.40 | 0.5235 | 0.5396 | 0.5947 | 0.6418 | 0.6808 | 0.698 | 0.7187 |
| inv_8 A->Y fall | slew | 25 | 0.40 | 0.2305 | 0.2306 | 0.2314 | 0.2329 | 0.2444 | 0.2533 | 0.2696 |
| inv_8 A->Y rise | delay | 25 | 0.40 | 1.368 | 1.432 | 1.524 | 1.618 | 1.74 | 1.883 | 1.95 |
| inv_8 A->Y rise | slew | 25 | 0.40 | 1.11 | 1.195 | 1.32 | 1.451 | 1.616 | 1.813 | 1.907 |
| nand2_1 A->Y fall | delay | 25 | 0.40 | 0.7289 | 0.8116 | 1.066 | 1.328 | 1.63 | 2.162 | 2.761 |
| nand2_1 A->Y fall | slew | 25 | 0.40 | 0.4187 | 0.4237 | 0.6236 | 0.8872 | 1.297 | 2.112 | 2.786 |
| nand2_1 A->Y rise | delay | 25 | 0.40 | 2.054 | 2.078 | 2.229 | 2.789 | 3.483 | 3.748 | 4.025 |
| nand2_1 A->Y rise | slew | 25 | 0.40 | 1.829 | 1.862 | 2.08 | 2.884 | 3.893 | 4.284 | 4.69 |
| nand2_1 B->Y fall | delay | 25 | 0.40 | 0.9035 | 0.9149 | 1.05 | 1.348 | 1.878 | 2.359 | 2.448 |
| nand2_1 B->Y fall | slew | 25 | 0.40 | 0.3258 | 0.3999 | 0.4845 | 0.7862 | 1.462 | 1.863 | 2.471 |
| nand2_1 B->Y rise | delay | 25 | 0.40 | 1.703 | 1.997 | 2.249 | 2.913 | 3.942 | 4.629 | 5.714 |
| nand2_1 B->Y rise | slew | 25 | 0.40 | 1.331 | 1.735 | 2.12 | 3.054 | 4.568 | 5.594 | 7.244 |

### Failures

No sample failed.


### Figures

| figure | value |
|---|---|
| mc_mismatch_pbb_mean_bias_v | 0.01101 |
| mc_mismatch_nbb_mean_bias_v | 0.02706 |
| mc_mismatch_reduced_load_mv | 6.839 |
| mc_mismatch_failed_samples | 0 |
