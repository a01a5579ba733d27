# Monte Carlo of the main job

The sections below are build/report/montecarlo_run.md as written by `ridge-bias --jobs 8 montecarlo` with the code of commit d9f2d07 on an 8-core machine, in a build folder whose libraries, device decks and CI Monte Carlo came from `ridge-bias ci` on the working tree that became commit 21ecb6d. These are the counts and the grid of the Monte Carlo of `make run` (500 die samples, the first 200 timed at every point; 200 timed samples of the die with the kit's mismatch at every point; 200 timed mismatch samples at 0.40 V and 25 C; 200 sweep decks of the kit's `mc` section), run whole. Its sample decks were run by the same command on commit 718e241, whose decks are the same text, in 74 minutes (31,710 CPU-seconds of ngspice); the run of d9f2d07 read them from the cache and ran the typical decks with one network forced on and the other off, 4 minutes. One die sample, seed 1312, failed: its active critical dimension lies 4.15 sigma from nominal and ngspice stops on a negative Pclm in one bin of nfet_01v8 at 0.42/20 um, so it has no value. That code loaded each timed circuit with ngspice's `circbyline`; commit 45d12ca loads the same circuit text from a file with `source` instead, because `circbyline` folds the case of the include paths, and this run's paths held no capitals. The histogram plots are under build/report/montecarlo_run/ of a run and are not committed.

Made by `ridge-bias --jobs 8 montecarlo`.

## Die

500 sample decks, seeds 1000 to 1499, a die each from the kit's process statistics (die section); 200 of them carry the inverter path and the reference arcs. The generators are loaded with the mapped adder's wells as one cell an input state (6.84 mV from the whole adder at the typical corner, against 10 mV).

### Drawn terms

Every vary line of the process block of the kit's statistics, drawn once a die from the sample's seed. A gauss term is nominal + std z, or nominal (1 + std z / 100) where std is a percentage, and an lnorm term nominal e^(std z); the drawn mean and sigma are of the value, or of ln(value/nominal) for lnorm, over the samples that ran.

| term | distribution | std | file | nominal | drawn mean | drawn sigma |
|---|---|---|---|---|---|---|
| sw_tox_lv_mc | gauss | 3.75e-11 | models_global.spice | 0 | +2.576e-12 | 3.83e-11 |
| sw_tox_hv_mc | gauss | 1.25e-10 | models_global.spice | 0 | -5.049e-12 | 1.301e-10 |
| sw_polycd | gauss | 1.5e-09 | parameters_fet_tt.spice | 0 | +2.402e-11 | 1.494e-09 |
| sw_activecd | gauss | 5e-09 | parameters_fet_tt.spice | 0 | -7.602e-11 | 4.958e-09 |
| sw_fox_cap | gauss | 0.0475 | parameters_cap_nom.spice | 1 | +1 | 0.04849 |
| sw_li_cap | lnorm | 0.1 | parameters_cap_nom.spice | 1 | +0.0002874 | 0.1021 |
| sw_fox_poly_cap | gauss | 0.0475 | parameters_cap_nom.spice | 1 | +1.001 | 0.04679 |
| sw_nw_rs_mult | lnorm | 0.12 | parameters_fet_tt.spice | 1 | -0.0007682 | 0.1226 |
| sw_pw_rs_mc | gauss | 6.6% | models_global.spice | 1 | +0.9996 | 0.06551 |
| sw_nldd | gauss | 2.5% | parameters_fet_tt.spice | 1 | +1.001 | 0.02414 |
| sw_nsd_pw_cj | gauss | 2.5% | parameters_fet_tt.spice | 0.00135 | +0.001349 | 3.448e-05 |
| sw_psd_nw_cj | gauss | 2.5% | parameters_fet_tt.spice | 0.0007408 | +0.0007418 | 1.819e-05 |
| sw_nw_pw_cj | gauss | 2.5% | parameters_fet_tt.spice | 9e-05 | +8.984e-05 | 2.272e-06 |
| sw_pw_dnw_cj | gauss | 2.5% | parameters_fet_tt.spice | 0.0003824 | +0.0003817 | 9.522e-06 |
| sw_dnw_sub_cj | gauss | 2.5% | parameters_fet_tt.spice | 7.743e-05 | +7.744e-05 | 1.845e-06 |
| sw_vth0_sky130_fd_pr__nfet_01v8_mc | gauss | 0.006 | models_global.spice | 0 | -0.0005206 | 0.005906 |
| sw_vth0_sky130_fd_pr__nfet_01v8_lvt_mc | gauss | 0.006 | models_global.spice | 0 | +0.0001106 | 0.005582 |
| sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc | gauss | 0.01 | models_global.spice | 0 | -0.0004637 | 0.01037 |
| sw_vth0_sky130_fd_pr__nfet_01v8_nat_mc | gauss | 0.006 | models_global.spice | 0 | -0.0002204 | 0.005688 |
| sw_vth0_sky130_fd_pr__nfet_g5v0d16v0_mc | gauss | 0.035 | models_global.spice | 0 | -0.004056 | 0.03361 |
| sw_vth0_sky130_fd_pr__nfet_01v8_zvt | gauss | 0.007 | parameters_fet_tt.spice | 0 | +0.0003063 | 0.007208 |
| sw_vth0_sky130_fd_pr__pfet_01v8_mc | gauss | 0.009 | models_global.spice | 0 | -0.0004752 | 0.009155 |
| sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc | gauss | 0.023 | models_global.spice | 0 | +0.002407 | 0.02477 |
| sw_vth0_sky130_fd_pr__pfet_01v8_hvt_mc | gauss | 0.009 | models_global.spice | 0 | +0.0006069 | 0.008375 |
| sw_vth0_sky130_fd_pr__pfet_g5v0d10v5_mc | gauss | 0.02 | models_global.spice | 0 | -0.000974 | 0.02045 |
| sw_vth0_sky130_fd_pr__pfet_g5v0d16v0_mc | gauss | 0.03 | models_global.spice | 0 | +0.0006658 | 0.03074 |
| sw_cap_mim_ca | gauss | 2.7% | parameters_cap_nom.spice | 2e-15 | +1.996e-15 | 5.592e-17 |
| sw_cap_mim_dw | gauss | 2.4e-08 | parameters_cap_nom.spice | 1.5e-07 | +1.489e-07 | 2.354e-08 |
| sw_sky130_fd_pr__res_generic_m1_rs | gauss | 5% | parameters_res_nom.spice | 0.124 | +0.1242 | 0.005827 |
| sw_sky130_fd_pr__res_generic_m2_rs | gauss | 5% | parameters_res_nom.spice | 0.124 | +0.1237 | 0.006473 |
| sw_sky130_fd_pr__res_generic_m3_rs | gauss | 5% | parameters_res_nom.spice | 0.046 | +0.04615 | 0.002382 |
| sw_sky130_fd_pr__res_generic_m4_rs | gauss | 5% | parameters_res_nom.spice | 0.046 | +0.04594 | 0.002366 |
| sw_m3_dw | gauss | 1.6e-08 | parameters_res_nom.spice | 0 | +5.506e-10 | 1.515e-08 |
| sw_m4_dw | gauss | 1.6e-08 | parameters_res_nom.spice | 0 | -2.931e-10 | 1.542e-08 |
| sw_rcvia | lnorm | 0.26 | parameters_res_nom.spice | 4.5 | +0.01422 | 0.2651 |
| sw_rcvia2 | lnorm | 0.21 | parameters_res_nom.spice | 3.41 | +0.01919 | 0.2036 |
| sw_rcvia3 | lnorm | 0.21 | parameters_res_nom.spice | 3.41 | -0.007315 | 0.2172 |
| sw_rcvia4 | lnorm | 0.21 | parameters_res_nom.spice | 3.41 | +0.004246 | 0.2163 |
| sw_rcl1 | lnorm | 0.39 | parameters_res_nom.spice | 9.3 | +0.00959 | 0.3781 |
| sw_rl1 | gauss | 5% | parameters_res_nom.spice | 12.3 | +12.29 | 0.6277 |
| sw_rnw | gauss | 3.75% | parameters_res_nom.spice | 1700 | +1699 | 64.93 |
| sw_rp1 | gauss | 2.5% | parameters_res_nom.spice | 48.2 | +48.09 | 1.173 |
| sw_rcn | lnorm | 0.9 | parameters_res_nom.spice | 182 | +0.004356 | 0.942 |
| sw_rcp1 | lnorm | 0.86 | parameters_res_nom.spice | 145 | +0.06555 | 0.8276 |
| sw_rdp | gauss | 3.75% | parameters_res_nom.spice | 197 | +196.2 | 7.093 |
| sw_rdn | gauss | 2.5% | parameters_res_nom.spice | 120 | +120 | 3.027 |
| sw_poly_head_res | gauss | 2.5% | parameters_res_nom.spice | 1 | +1.001 | 0.02533 |
| sw_sky130_fd_pr__res_high_po_rs | gauss | 3.5% | parameters_res_nom.spice | 325 | +324.8 | 10.98 |
| sw_sky130_fd_pr__res_xhigh_po_rs | gauss | 4% | parameters_res_nom.spice | 2000 | +2001 | 79.31 |

### Threshold shifts

Each sample's equivalent threshold less the typical one, fitted over the typical window at VDS = 0.2 V from the sample's own sweep. The last two columns come from decks of the sweeps alone on the kit's own mc section with the same seeds, whose draws ngspice makes again for every device instance.

| device | temp (C) | mean (mV) | sigma (mV) | mc mean (mV) | mc sigma (mV) |
|---|---|---|---|---|---|
| pfet_01v8_hvt 1/0.15 um (PBB M_A2) | -15 | -1.92 | 24.97 | -0.29 | 3.67 |
| nfet_01v8 0.42/20 um (PBB M_B2) | -15 | -0.81 | 9.35 | -0.05 | 1.78 |
| nfet_01v8 0.65/0.15 um (NBB M_A2) | -15 | -1.66 | 17.86 | -0.11 | 1.77 |
| pfet_01v8_lvt 1/8 um (NBB M_B2) | -15 | -4.47 | 48.07 | -0.01 | 0.26 |
| pfet_01v8 1/0.15 um (PBB M_A1) | -15 | +1.38 | 28.99 | -0.62 | 11.91 |
| nfet_01v8 1/0.15 um (NBB M_A1) | -15 | -1.17 | 15.11 | -0.44 | 5.74 |
| pfet_01v8_hvt 1/0.15 um (PBB M_A2) | 25 | -1.90 | 24.94 | -0.33 | 5.04 |
| nfet_01v8 0.42/20 um (PBB M_B2) | 25 | -0.80 | 9.21 | -0.04 | 1.39 |
| nfet_01v8 0.65/0.15 um (NBB M_A2) | 25 | -1.66 | 17.85 | -0.11 | 1.93 |
| pfet_01v8_lvt 1/8 um (NBB M_B2) | 25 | -4.46 | 47.52 | -0.01 | 0.24 |
| pfet_01v8 1/0.15 um (PBB M_A1) | 25 | +1.38 | 28.71 | -0.64 | 12.55 |
| nfet_01v8 1/0.15 um (NBB M_A1) | 25 | -1.19 | 14.76 | -0.38 | 4.88 |
| pfet_01v8_hvt 1/0.15 um (PBB M_A2) | 75 | -1.77 | 24.47 | -0.38 | 6.49 |
| nfet_01v8 0.42/20 um (PBB M_B2) | 75 | -0.76 | 8.80 | -0.02 | 0.51 |
| nfet_01v8 0.65/0.15 um (NBB M_A2) | 75 | -1.65 | 17.82 | -0.12 | 2.39 |
| pfet_01v8_lvt 1/8 um (NBB M_B2) | 75 | -4.09 | 45.70 | -0.01 | 0.23 |
| pfet_01v8 1/0.15 um (PBB M_A1) | 75 | +1.46 | 27.16 | -0.61 | 12.49 |
| nfet_01v8 1/0.15 um (NBB M_A1) | 75 | -1.20 | 14.19 | -0.25 | 3.13 |

### Mean bias

The sampled mean of V_BSP and V_BSN with its standard error, beside eq. 11 and 12 with the typical deck's V_th0 and forced on and off levels and the spreads from the samples' own sweeps. On a die every device of a type shares one draw, so each sample's deciding threshold is its sensing device's shift less the sink's, weighted by m of the sensing device over m of the sink as in eq. 10, and its spread is taken over the samples. V_N1 is the typical deck's in eq. 10; its sigma over the samples is shown. The share applied counts the samples whose V_N2 lies on the applied side. The bound is 0.05 V.

| network | temp (C) | VDD (V) | samples | sampled (V) | predicted (V) | error (V) | sensing sigma (mV) | deciding sigma (mV) | V_N1 sigma (mV) | share applied | within |
|---|---|---|---|---|---|---|---|---|---|---|---|
| PBB | -15 | 0.30 | 499 | 0.2999 ± 0.0000 | 0.2999 | -0.0000 | 24.97 | 26.53 | 1.33 | 1.000 | yes |
| PBB | -15 | 0.40 | 499 | 0.3998 ± 0.0000 | 0.3996 | -0.0002 | 24.97 | 26.53 | 3.13 | 1.000 | yes |
| PBB | -15 | 0.50 | 499 | 0.4774 ± 0.0046 | 0.4879 | +0.0104 | 24.97 | 26.53 | 7.00 | 0.962 | yes |
| PBB | -15 | 0.60 | 499 | 0.3400 ± 0.0133 | 0.3620 | +0.0220 | 24.97 | 26.52 | 10.29 | 0.591 | yes |
| PBB | -15 | 0.80 | 499 | -0.0000 ± 0.0000 | 0.0000 | +0.0000 | 24.97 | 26.53 | 10.38 | 0.000 | yes |
| PBB | 25 | 0.30 | 499 | 0.2799 ± 0.0032 | 0.2834 | +0.0036 | 24.94 | 26.45 | 1.50 | 0.938 | yes |
| PBB | 25 | 0.40 | 499 | 0.2830 ± 0.0080 | 0.2874 | +0.0044 | 24.94 | 26.45 | 3.70 | 0.715 | yes |
| PBB | 25 | 0.50 | 499 | 0.0917 ± 0.0086 | 0.1001 | +0.0084 | 24.94 | 26.45 | 7.34 | 0.186 | yes |
| PBB | 25 | 0.60 | 499 | 0.0012 ± 0.0012 | 0.0019 | +0.0008 | 24.94 | 26.45 | 9.69 | 0.002 | yes |
| PBB | 25 | 0.80 | 499 | 0.0000 ± 0.0000 | 0.0000 | -0.0000 | 24.94 | 26.45 | 9.39 | 0.000 | yes |
| PBB | 75 | 0.30 | 499 | 0.0031 ± 0.0012 | 0.0104 | +0.0073 | 24.47 | 25.88 | 2.06 | 0.004 | yes |
| PBB | 75 | 0.40 | 499 | 0.0000 ± 0.0000 | 0.0005 | +0.0005 | 24.47 | 25.88 | 4.86 | 0.000 | yes |
| PBB | 75 | 0.50 | 499 | 0.0000 ± 0.0000 | 0.0000 | +0.0000 | 24.47 | 25.88 | 7.76 | 0.000 | yes |
| PBB | 75 | 0.60 | 499 | 0.0000 ± 0.0000 | 0.0000 | -0.0000 | 24.47 | 25.88 | 8.98 | 0.000 | yes |
| PBB | 75 | 0.80 | 499 | 0.0000 ± 0.0000 | 0.0000 | -0.0000 | 24.47 | 25.88 | 8.94 | 0.000 | yes |
| NBB | -15 | 0.30 | 499 | 0.2772 ± 0.0033 | 0.2750 | -0.0021 | 17.86 | 52.14 | 5.11 | 0.928 | yes |
| NBB | -15 | 0.40 | 499 | 0.2931 ± 0.0078 | 0.2728 | -0.0203 | 17.86 | 52.21 | 7.05 | 0.717 | yes |
| NBB | -15 | 0.50 | 499 | 0.1584 ± 0.0103 | 0.1452 | -0.0132 | 17.86 | 52.27 | 7.18 | 0.305 | yes |
| NBB | -15 | 0.60 | 499 | 0.0303 ± 0.0058 | 0.0333 | +0.0030 | 17.86 | 52.33 | 7.05 | 0.046 | yes |
| NBB | -15 | 0.80 | 499 | 0.0000 ± 0.0000 | 0.0001 | +0.0001 | 17.86 | 52.45 | 6.75 | 0.000 | yes |
| NBB | 25 | 0.30 | 499 | 0.2786 ± 0.0029 | 0.2782 | -0.0005 | 17.85 | 51.63 | 6.22 | 0.940 | yes |
| NBB | 25 | 0.40 | 499 | 0.2937 ± 0.0076 | 0.2815 | -0.0122 | 17.85 | 51.69 | 6.98 | 0.754 | yes |
| NBB | 25 | 0.50 | 499 | 0.1569 ± 0.0102 | 0.1538 | -0.0032 | 17.85 | 51.75 | 6.96 | 0.325 | yes |
| NBB | 25 | 0.60 | 499 | 0.0285 ± 0.0056 | 0.0357 | +0.0072 | 17.85 | 51.81 | 6.84 | 0.050 | yes |
| NBB | 25 | 0.80 | 499 | 0.0000 ± 0.0000 | 0.0001 | +0.0001 | 17.85 | 51.93 | 6.58 | 0.000 | yes |
| NBB | 75 | 0.30 | 499 | 0.2749 ± 0.0027 | 0.2764 | +0.0015 | 17.82 | 49.91 | 6.28 | 0.964 | yes |
| NBB | 75 | 0.40 | 499 | 0.2842 ± 0.0075 | 0.2841 | -0.0001 | 17.82 | 49.97 | 6.70 | 0.760 | yes |
| NBB | 75 | 0.50 | 499 | 0.1409 ± 0.0096 | 0.1527 | +0.0118 | 17.82 | 50.02 | 6.69 | 0.327 | yes |
| NBB | 75 | 0.60 | 499 | 0.0205 ± 0.0046 | 0.0328 | +0.0123 | 17.82 | 50.08 | 6.60 | 0.044 | yes |
| NBB | 75 | 0.80 | 499 | 0.0000 ± 0.0000 | 0.0001 | +0.0001 | 17.82 | 50.19 | 6.41 | 0.000 | yes |

The same mean counted a second way: the share of samples whose V_N2 lies on the applied side of VDD/2, times the forced on level, plus the off level for the rest.

| network | temp (C) | VDD (V) | sampled mean (V) | by the count (V) | difference (V) |
|---|---|---|---|---|---|
| PBB | -15 | 0.30 | 0.2999 | 0.2999 | +0.0000 |
| PBB | -15 | 0.40 | 0.3998 | 0.3997 | -0.0000 |
| PBB | -15 | 0.50 | 0.4774 | 0.4803 | +0.0029 |
| PBB | -15 | 0.60 | 0.3400 | 0.3530 | +0.0130 |
| PBB | -15 | 0.80 | -0.0000 | 0.0000 | +0.0000 |
| PBB | 25 | 0.30 | 0.2799 | 0.2793 | -0.0006 |
| PBB | 25 | 0.40 | 0.2830 | 0.2830 | +0.0000 |
| PBB | 25 | 0.50 | 0.0917 | 0.0913 | -0.0004 |
| PBB | 25 | 0.60 | 0.0012 | 0.0012 | -0.0000 |
| PBB | 25 | 0.80 | 0.0000 | 0.0000 | -0.0000 |
| PBB | 75 | 0.30 | 0.0031 | 0.0011 | -0.0020 |
| PBB | 75 | 0.40 | 0.0000 | 0.0000 | +0.0000 |
| PBB | 75 | 0.50 | 0.0000 | 0.0000 | -0.0000 |
| PBB | 75 | 0.60 | 0.0000 | 0.0000 | -0.0000 |
| PBB | 75 | 0.80 | 0.0000 | 0.0000 | -0.0000 |
| NBB | -15 | 0.30 | 0.2772 | 0.2761 | -0.0011 |
| NBB | -15 | 0.40 | 0.2931 | 0.2849 | -0.0082 |
| NBB | -15 | 0.50 | 0.1584 | 0.1508 | -0.0076 |
| NBB | -15 | 0.60 | 0.0303 | 0.0270 | -0.0033 |
| NBB | -15 | 0.80 | 0.0000 | 0.0000 | -0.0000 |
| NBB | 25 | 0.30 | 0.2786 | 0.2767 | -0.0019 |
| NBB | 25 | 0.40 | 0.2937 | 0.2958 | +0.0021 |
| NBB | 25 | 0.50 | 0.1569 | 0.1578 | +0.0008 |
| NBB | 25 | 0.60 | 0.0285 | 0.0284 | -0.0001 |
| NBB | 25 | 0.80 | 0.0000 | 0.0000 | -0.0000 |
| NBB | 75 | 0.30 | 0.2749 | 0.2774 | +0.0025 |
| NBB | 75 | 0.40 | 0.2842 | 0.2905 | +0.0063 |
| NBB | 75 | 0.50 | 0.1409 | 0.1530 | +0.0121 |
| NBB | 75 | 0.60 | 0.0205 | 0.0238 | +0.0033 |
| NBB | 75 | 0.80 | 0.0000 | 0.0000 | -0.0000 |

### Delay

The sampled mean and sigma of each delay with their standard errors, beside eq. 20 and 22 taken over the path. A stage's delay is the typical deck's at the forced level of its network, in place of D_0 e^(-gamma V_BS / (m v_T)), times e^(s / (m v_T)), s the die's shift of the cells' device and m from the device fits; its network is applied where the die's deciding threshold lies past V_th0. The shifts of both cell devices and both deciding thresholds are taken as one normal vector with the mean and covariance of the samples' own sweeps. Bounds: mean 10%, sigma 25%.

| delay | temp (C) | VDD (V) | samples | mean (us) | predicted (us) | error | sigma (us) | predicted (us) | error |
|---|---|---|---|---|---|---|---|---|---|
| path fbb rise | -15 | 0.30 | 200 | 3664 ± 2.1e+02 | 4191 | +14.4% | 2.92e+03 ± 1.5e+02 | 3.64e+03 | +24.7% |
| path fbb fall | -15 | 0.30 | 200 | 4018 ± 2.1e+02 | 4639 | +15.4% | 2.93e+03 ± 1.5e+02 | 3.61e+03 | +22.9% |
| path zbb rise | -15 | 0.30 | 200 | 6.146e+04 ± 4.1e+03 | 6.792e+04 | +10.5% | 5.74e+04 ± 2.9e+03 | 5.93e+04 | +3.2% |
| path zbb fall | -15 | 0.30 | 200 | 6.735e+04 ± 4e+03 | 7.606e+04 | +12.9% | 5.71e+04 ± 2.9e+03 | 5.82e+04 | +1.8% |
| path fbb rise | -15 | 0.40 | 200 | 97.6 ± 5 | 111.1 | +13.9% | 70.4 ± 3.5 | 94.6 | +34.5% |
| path fbb fall | -15 | 0.40 | 200 | 109 ± 5.3 | 121.2 | +11.2% | 74.8 ± 3.7 | 86.5 | +15.7% |
| path zbb rise | -15 | 0.40 | 200 | 2662 ± 1.8e+02 | 2891 | +8.6% | 2.48e+03 ± 1.2e+02 | 2.31e+03 | -7.0% |
| path zbb fall | -15 | 0.40 | 200 | 3184 ± 2e+02 | 3448 | +8.3% | 2.82e+03 ± 1.4e+02 | 2.31e+03 | -18.0% |
| path fbb rise | -15 | 0.50 | 200 | 6.141 ± 0.33 | 7.153 | +16.5% | 4.72 ± 0.24 | 8.77 | +85.9% |
| path fbb fall | -15 | 0.50 | 200 | 6.489 ± 0.39 | 7.748 | +19.4% | 5.48 ± 0.27 | 14.2 | +159.4% |
| path zbb rise | -15 | 0.50 | 200 | 119.6 ± 7.3 | 131.2 | +9.7% | 103 ± 5.2 | 99.5 | -3.7% |
| path zbb fall | -15 | 0.50 | 200 | 149.7 ± 8.8 | 161.8 | +8.1% | 125 ± 6.3 | 101 | -18.9% |
| path fbb rise | -15 | 0.60 | 200 | 2.424 ± 0.18 | 2.383 | -1.7% | 2.5 ± 0.13 | 2.62 | +4.9% |
| path fbb fall | -15 | 0.60 | 200 | 3.078 ± 0.23 | 3.4 | +10.5% | 3.28 ± 0.16 | 4.26 | +29.9% |
| path zbb rise | -15 | 0.60 | 200 | 7.712 ± 0.36 | 8.965 | +16.3% | 5.14 ± 0.26 | 6.67 | +29.9% |
| path zbb fall | -15 | 0.60 | 200 | 9.875 ± 0.45 | 11.22 | +13.7% | 6.42 ± 0.32 | 6.88 | +7.2% |
| path fbb rise | -15 | 0.80 | 200 | 0.1514 ± 0.0047 | 0.1891 | +24.9% | 0.0662 ± 0.0033 | 0.141 | +112.3% |
| path fbb fall | -15 | 0.80 | 200 | 0.1931 ± 0.0059 | 0.2352 | +21.8% | 0.0828 ± 0.0042 | 0.146 | +76.4% |
| path zbb rise | -15 | 0.80 | 200 | 0.1514 ± 0.0047 | 0.1892 | +25.0% | 0.0662 ± 0.0033 | 0.142 | +114.2% |
| path zbb fall | -15 | 0.80 | 200 | 0.1931 ± 0.0059 | 0.2354 | +21.9% | 0.0828 ± 0.0042 | 0.147 | +77.8% |
| path fbb rise | 25 | 0.30 | 200 | 144 ± 4.9 | 154.9 | +7.6% | 68.7 ± 3.4 | 88.3 | +28.4% |
| path fbb fall | 25 | 0.30 | 200 | 162.8 ± 5.2 | 177.9 | +9.3% | 74 ± 3.7 | 106 | +43.3% |
| path zbb rise | 25 | 0.30 | 200 | 1055 ± 51 | 1134 | +7.5% | 716 ± 36 | 694 | -3.1% |
| path zbb fall | 25 | 0.30 | 200 | 1214 ± 57 | 1311 | +8.0% | 812 ± 41 | 702 | -13.6% |
| path fbb rise | 25 | 0.40 | 200 | 15.67 ± 0.9 | 16.38 | +4.6% | 12.7 ± 0.63 | 13.1 | +3.4% |
| path fbb fall | 25 | 0.40 | 200 | 17.46 ± 1 | 19.07 | +9.2% | 14.6 ± 0.73 | 17.1 | +17.0% |
| path zbb rise | 25 | 0.40 | 200 | 76.21 ± 3.5 | 81.78 | +7.3% | 49.6 ± 2.5 | 48.1 | -3.1% |
| path zbb fall | 25 | 0.40 | 200 | 91 ± 4.3 | 96.86 | +6.4% | 60.4 ± 3 | 48.6 | -19.5% |
| inv_8 A->Y fall | 25 | 0.40 | 200 | 1.23 ± 0.067 | 1.205 | -2.0% | 0.943 ± 0.047 | 0.963 | +2.1% |
| inv_8 A->Y rise | 25 | 0.40 | 200 | 3.782 ± 0.23 | 3.723 | -1.6% | 3.29 ± 0.17 | 2.84 | -13.6% |
| nand2_1 A->Y fall | 25 | 0.40 | 200 | 4.084 ± 0.34 | 3.76 | -7.9% | 4.76 ± 0.24 | 4.55 | -4.5% |
| nand2_1 A->Y rise | 25 | 0.40 | 200 | 6.724 ± 0.43 | 6.501 | -3.3% | 6.03 ± 0.3 | 5.09 | -15.7% |
| nand2_1 B->Y fall | 25 | 0.40 | 200 | 4.253 ± 0.34 | 3.924 | -7.7% | 4.87 ± 0.24 | 4.66 | -4.3% |
| nand2_1 B->Y rise | 25 | 0.40 | 200 | 6.888 ± 0.44 | 6.621 | -3.9% | 6.18 ± 0.31 | 5.17 | -16.4% |
| path fbb rise | 25 | 0.50 | 200 | 4.098 ± 0.16 | 4.257 | +3.9% | 2.25 ± 0.11 | 2.26 | +0.6% |
| path fbb fall | 25 | 0.50 | 200 | 4.911 ± 0.2 | 5.176 | +5.4% | 2.82 ± 0.14 | 2.97 | +5.1% |
| path zbb rise | 25 | 0.50 | 200 | 6.396 ± 0.25 | 7.025 | +9.8% | 3.59 ± 0.18 | 4.07 | +13.4% |
| path zbb fall | 25 | 0.50 | 200 | 7.839 ± 0.32 | 8.488 | +8.3% | 4.53 ± 0.23 | 4.14 | -8.6% |
| path fbb rise | 25 | 0.60 | 200 | 0.7781 ± 0.024 | 0.8764 | +12.6% | 0.333 ± 0.017 | 0.486 | +45.7% |
| path fbb fall | 25 | 0.60 | 200 | 0.9722 ± 0.03 | 1.078 | +10.9% | 0.424 ± 0.021 | 0.509 | +20.0% |
| path zbb rise | 25 | 0.60 | 200 | 0.7985 ± 0.025 | 0.9121 | +14.2% | 0.353 ± 0.018 | 0.532 | +50.4% |
| path zbb fall | 25 | 0.60 | 200 | 1.004 ± 0.032 | 1.127 | +12.3% | 0.452 ± 0.023 | 0.548 | +21.2% |
| path fbb rise | 25 | 0.80 | 200 | 0.03476 ± 0.0008 | 0.04054 | +16.6% | 0.0113 ± 0.00057 | 0.0226 | +99.7% |
| path fbb fall | 25 | 0.80 | 200 | 0.04299 ± 0.001 | 0.04981 | +15.9% | 0.0144 ± 0.00072 | 0.0257 | +78.2% |
| path zbb rise | 25 | 0.80 | 200 | 0.03476 ± 0.0008 | 0.04054 | +16.7% | 0.0113 ± 0.00057 | 0.0226 | +99.8% |
| path zbb fall | 25 | 0.80 | 200 | 0.04298 ± 0.001 | 0.04981 | +15.9% | 0.0144 ± 0.00072 | 0.0257 | +78.2% |
| path fbb rise | 75 | 0.30 | 200 | 27.76 ± 0.73 | 29.54 | +6.4% | 10.3 ± 0.52 | 12.2 | +18.7% |
| path fbb fall | 75 | 0.30 | 200 | 39.37 ± 0.68 | 42.5 | +7.9% | 9.58 ± 0.48 | 19.2 | +100.4% |
| path zbb rise | 75 | 0.30 | 200 | 53.5 ± 1 | 57.29 | +7.1% | 14.1 ± 0.71 | 21.3 | +50.9% |
| path zbb fall | 75 | 0.30 | 200 | 55.48 ± 1.2 | 60.68 | +9.4% | 16.4 ± 0.82 | 28.6 | +74.8% |
| path fbb rise | 75 | 0.40 | 200 | 3.901 ± 0.11 | 4.026 | +3.2% | 1.5 ± 0.075 | 1.87 | +24.6% |
| path fbb fall | 75 | 0.40 | 200 | 4.498 ± 0.1 | 4.808 | +6.9% | 1.46 ± 0.073 | 2.43 | +66.8% |
| path zbb rise | 75 | 0.40 | 200 | 5.794 ± 0.11 | 6.166 | +6.4% | 1.59 ± 0.08 | 2.34 | +46.5% |
| path zbb fall | 75 | 0.40 | 200 | 6.013 ± 0.13 | 6.486 | +7.9% | 1.87 ± 0.094 | 2.85 | +51.9% |
| path fbb rise | 75 | 0.50 | 200 | 0.6692 ± 0.016 | 0.6864 | +2.6% | 0.223 ± 0.011 | 0.314 | +40.9% |
| path fbb fall | 75 | 0.50 | 200 | 0.7337 ± 0.018 | 0.7585 | +3.4% | 0.251 ± 0.013 | 0.346 | +37.5% |
| path zbb rise | 75 | 0.50 | 200 | 0.7485 ± 0.015 | 0.8077 | +7.9% | 0.206 ± 0.01 | 0.326 | +58.1% |
| path zbb fall | 75 | 0.50 | 200 | 0.8083 ± 0.018 | 0.875 | +8.2% | 0.249 ± 0.013 | 0.358 | +43.5% |
| path fbb rise | 75 | 0.60 | 200 | 0.1288 ± 0.0024 | 0.1403 | +8.9% | 0.0339 ± 0.0017 | 0.0616 | +81.7% |
| path fbb fall | 75 | 0.60 | 200 | 0.1476 ± 0.003 | 0.1599 | +8.3% | 0.0427 ± 0.0021 | 0.0639 | +49.5% |
| path zbb rise | 75 | 0.60 | 200 | 0.1311 ± 0.0025 | 0.1441 | +9.9% | 0.0357 ± 0.0018 | 0.062 | +73.7% |
| path zbb fall | 75 | 0.60 | 200 | 0.1503 ± 0.0032 | 0.1644 | +9.3% | 0.0451 ± 0.0023 | 0.0646 | +43.3% |
| path fbb rise | 75 | 0.80 | 200 | 0.01543 ± 0.00015 | 0.01703 | +10.4% | 0.00206 ± 0.0001 | 0.00628 | +205.2% |
| path fbb fall | 75 | 0.80 | 200 | 0.01713 ± 0.00019 | 0.01929 | +12.6% | 0.00262 ± 0.00013 | 0.00945 | +260.4% |
| path zbb rise | 75 | 0.80 | 200 | 0.01543 ± 0.00015 | 0.01703 | +10.4% | 0.00206 ± 0.0001 | 0.00628 | +205.4% |
| path zbb fall | 75 | 0.80 | 200 | 0.01713 ± 0.00019 | 0.01929 | +12.6% | 0.00262 ± 0.00013 | 0.00945 | +260.7% |

### Stage model on each sample

Each timed sample's delay over the stage model at the sample's own generator state (its V_N2 against VDD/2) and its own threshold shifts, so that the spread of the die is taken out: the median and sigma of that ratio, and the samples whose deciding thresholds put both networks on the side that their V_N2 shows.

| delay | temp (C) | VDD (V) | median ratio | sigma of the ratio | states decided alike |
|---|---|---|---|---|---|
| path fbb rise | -15 | 0.30 | 0.964 | 0.115 | 197 of 200 |
| path fbb fall | -15 | 0.30 | 0.946 | 0.148 | 197 of 200 |
| path zbb rise | -15 | 0.30 | 0.984 | 0.113 | 197 of 200 |
| path zbb fall | -15 | 0.30 | 0.971 | 0.166 | 197 of 200 |
| path fbb rise | -15 | 0.40 | 0.974 | 0.179 | 187 of 200 |
| path fbb fall | -15 | 0.40 | 0.946 | 0.191 | 187 of 200 |
| path zbb rise | -15 | 0.40 | 0.988 | 0.171 | 187 of 200 |
| path zbb fall | -15 | 0.40 | 0.968 | 0.254 | 187 of 200 |
| path fbb rise | -15 | 0.50 | 0.990 | 0.262 | 190 of 200 |
| path fbb fall | -15 | 0.50 | 0.971 | 0.207 | 190 of 200 |
| path zbb rise | -15 | 0.50 | 1.008 | 0.176 | 190 of 200 |
| path zbb fall | -15 | 0.50 | 0.999 | 0.275 | 190 of 200 |
| path fbb rise | -15 | 0.60 | 0.911 | 1.187 | 171 of 200 |
| path fbb fall | -15 | 0.60 | 0.899 | 1.633 | 171 of 200 |
| path zbb rise | -15 | 0.60 | 0.975 | 0.176 | 171 of 200 |
| path zbb fall | -15 | 0.60 | 0.984 | 0.247 | 171 of 200 |
| path fbb rise | -15 | 0.80 | 0.968 | 0.252 | 200 of 200 |
| path fbb fall | -15 | 0.80 | 0.971 | 0.265 | 200 of 200 |
| path zbb rise | -15 | 0.80 | 0.968 | 0.252 | 200 of 200 |
| path zbb fall | -15 | 0.80 | 0.971 | 0.265 | 200 of 200 |
| path fbb rise | 25 | 0.30 | 0.987 | 0.131 | 197 of 200 |
| path fbb fall | 25 | 0.30 | 0.989 | 0.149 | 197 of 200 |
| path zbb rise | 25 | 0.30 | 1.004 | 0.097 | 197 of 200 |
| path zbb fall | 25 | 0.30 | 0.991 | 0.184 | 197 of 200 |
| path fbb rise | 25 | 0.40 | 0.950 | 0.388 | 187 of 200 |
| path fbb fall | 25 | 0.40 | 0.952 | 0.493 | 187 of 200 |
| path zbb rise | 25 | 0.40 | 1.009 | 0.105 | 187 of 200 |
| path zbb fall | 25 | 0.40 | 0.996 | 0.222 | 187 of 200 |
| inv_8 A->Y fall | 25 | 0.40 | 1.051 | 0.451 | 187 of 200 |
| inv_8 A->Y rise | 25 | 0.40 | 1.052 | 0.979 | 187 of 200 |
| nand2_1 A->Y fall | 25 | 0.40 | 1.021 | 0.652 | 187 of 200 |
| nand2_1 A->Y rise | 25 | 0.40 | 1.048 | 1.065 | 187 of 200 |
| nand2_1 B->Y fall | 25 | 0.40 | 1.022 | 0.631 | 187 of 200 |
| nand2_1 B->Y rise | 25 | 0.40 | 1.047 | 1.088 | 187 of 200 |
| path fbb rise | 25 | 0.50 | 0.978 | 0.354 | 187 of 200 |
| path fbb fall | 25 | 0.50 | 0.928 | 0.543 | 187 of 200 |
| path zbb rise | 25 | 0.50 | 0.982 | 0.108 | 187 of 200 |
| path zbb fall | 25 | 0.50 | 1.014 | 0.216 | 187 of 200 |
| path fbb rise | 25 | 0.60 | 0.980 | 0.162 | 199 of 200 |
| path fbb fall | 25 | 0.60 | 0.979 | 0.216 | 199 of 200 |
| path zbb rise | 25 | 0.60 | 0.979 | 0.157 | 199 of 200 |
| path zbb fall | 25 | 0.60 | 0.980 | 0.213 | 199 of 200 |
| path fbb rise | 25 | 0.80 | 1.000 | 0.232 | 200 of 200 |
| path fbb fall | 25 | 0.80 | 0.988 | 0.231 | 200 of 200 |
| path zbb rise | 25 | 0.80 | 1.000 | 0.232 | 200 of 200 |
| path zbb fall | 25 | 0.80 | 0.988 | 0.231 | 200 of 200 |
| path fbb rise | 75 | 0.30 | 1.000 | 0.202 | 191 of 200 |
| path fbb fall | 75 | 0.30 | 1.045 | 0.284 | 191 of 200 |
| path zbb rise | 75 | 0.30 | 1.008 | 0.131 | 191 of 200 |
| path zbb fall | 75 | 0.30 | 1.017 | 0.166 | 191 of 200 |
| path fbb rise | 75 | 0.40 | 1.006 | 0.208 | 193 of 200 |
| path fbb fall | 75 | 0.40 | 1.015 | 0.235 | 193 of 200 |
| path zbb rise | 75 | 0.40 | 1.012 | 0.125 | 193 of 200 |
| path zbb fall | 75 | 0.40 | 1.005 | 0.134 | 193 of 200 |
| path fbb rise | 75 | 0.50 | 1.011 | 0.172 | 195 of 200 |
| path fbb fall | 75 | 0.50 | 1.016 | 0.161 | 195 of 200 |
| path zbb rise | 75 | 0.50 | 1.008 | 0.128 | 195 of 200 |
| path zbb fall | 75 | 0.50 | 1.000 | 0.129 | 195 of 200 |
| path fbb rise | 75 | 0.60 | 1.007 | 0.160 | 199 of 200 |
| path fbb fall | 75 | 0.60 | 0.995 | 0.170 | 199 of 200 |
| path zbb rise | 75 | 0.60 | 1.007 | 0.143 | 199 of 200 |
| path zbb fall | 75 | 0.60 | 0.995 | 0.157 | 199 of 200 |
| path fbb rise | 75 | 0.80 | 1.016 | 0.255 | 200 of 200 |
| path fbb fall | 75 | 0.80 | 1.033 | 0.308 | 200 of 200 |
| path zbb rise | 75 | 0.80 | 1.016 | 0.255 | 200 of 200 |
| path zbb fall | 75 | 0.80 | 1.033 | 0.308 | 200 of 200 |

### Lognormal fits

| delay | temp (C) | VDD (V) | sigma of ln t | median (us) | KS distance |
|---|---|---|---|---|---|
| path fbb rise | -15 | 0.30 | 0.6772 | 2892 | 0.041 |
| path fbb fall | -15 | 0.30 | 0.6445 | 3253 | 0.034 |
| path zbb rise | -15 | 0.30 | 0.7501 | 4.588e+04 | 0.043 |
| path zbb fall | -15 | 0.30 | 0.7107 | 5.204e+04 | 0.041 |
| path fbb rise | -15 | 0.40 | 0.6550 | 79.01 | 0.039 |
| path fbb fall | -15 | 0.40 | 0.6180 | 90.12 | 0.037 |
| path zbb rise | -15 | 0.40 | 0.7422 | 1995 | 0.041 |
| path zbb fall | -15 | 0.40 | 0.7246 | 2428 | 0.047 |
| path fbb rise | -15 | 0.50 | 0.6175 | 5.022 | 0.077 |
| path fbb fall | -15 | 0.50 | 0.5801 | 5.331 | 0.071 |
| path zbb rise | -15 | 0.50 | 0.6822 | 93.31 | 0.039 |
| path zbb fall | -15 | 0.50 | 0.6742 | 117.8 | 0.043 |
| path fbb rise | -15 | 0.60 | 1.2309 | 1.228 | 0.207 |
| path fbb fall | -15 | 0.60 | 1.3075 | 1.444 | 0.231 |
| path zbb rise | -15 | 0.60 | 0.5454 | 6.578 | 0.041 |
| path zbb fall | -15 | 0.60 | 0.5389 | 8.463 | 0.043 |
| path fbb rise | -15 | 0.80 | 0.4031 | 0.1394 | 0.043 |
| path fbb fall | -15 | 0.80 | 0.3979 | 0.1782 | 0.043 |
| path zbb rise | -15 | 0.80 | 0.4031 | 0.1394 | 0.043 |
| path zbb fall | -15 | 0.80 | 0.3979 | 0.1782 | 0.043 |
| path fbb rise | 25 | 0.30 | 0.4094 | 131.6 | 0.071 |
| path fbb fall | 25 | 0.30 | 0.3953 | 149.6 | 0.072 |
| path zbb rise | 25 | 0.30 | 0.5528 | 895.2 | 0.042 |
| path zbb fall | 25 | 0.30 | 0.5640 | 1027 | 0.039 |
| path fbb rise | 25 | 0.40 | 0.7130 | 11.97 | 0.108 |
| path fbb fall | 25 | 0.40 | 0.7027 | 13.31 | 0.102 |
| path zbb rise | 25 | 0.40 | 0.5292 | 65.52 | 0.048 |
| path zbb fall | 25 | 0.40 | 0.5528 | 77.4 | 0.037 |
| inv_8 A->Y fall | 25 | 0.40 | 0.6118 | 0.9893 | 0.306 |
| inv_8 A->Y rise | 25 | 0.40 | 0.7214 | 2.818 | 0.198 |
| nand2_1 A->Y fall | 25 | 0.40 | 0.9783 | 2.366 | 0.280 |
| nand2_1 A->Y rise | 25 | 0.40 | 0.7489 | 4.905 | 0.195 |
| nand2_1 B->Y fall | 25 | 0.40 | 0.9559 | 2.522 | 0.279 |
| nand2_1 B->Y rise | 25 | 0.40 | 0.7504 | 5.019 | 0.195 |
| path fbb rise | 25 | 0.50 | 0.6972 | 3.364 | 0.131 |
| path fbb fall | 25 | 0.50 | 0.7390 | 3.94 | 0.118 |
| path zbb rise | 25 | 0.50 | 0.4668 | 5.689 | 0.051 |
| path zbb fall | 25 | 0.50 | 0.4872 | 6.91 | 0.041 |
| path fbb rise | 25 | 0.60 | 0.3803 | 0.7216 | 0.039 |
| path fbb fall | 25 | 0.60 | 0.3904 | 0.8986 | 0.043 |
| path zbb rise | 25 | 0.60 | 0.3904 | 0.7371 | 0.052 |
| path zbb fall | 25 | 0.60 | 0.4005 | 0.9236 | 0.043 |
| path fbb rise | 25 | 0.80 | 0.3006 | 0.03318 | 0.047 |
| path fbb fall | 25 | 0.80 | 0.3119 | 0.0409 | 0.043 |
| path zbb rise | 25 | 0.80 | 0.3006 | 0.03317 | 0.047 |
| path zbb fall | 25 | 0.80 | 0.3120 | 0.04088 | 0.043 |
| path fbb rise | 75 | 0.30 | 0.3302 | 26.22 | 0.085 |
| path fbb fall | 75 | 0.30 | 0.2268 | 38.34 | 0.064 |
| path zbb rise | 75 | 0.30 | 0.2374 | 51.93 | 0.083 |
| path zbb fall | 75 | 0.30 | 0.2617 | 53.5 | 0.079 |
| path fbb rise | 75 | 0.40 | 0.3716 | 3.638 | 0.082 |
| path fbb fall | 75 | 0.40 | 0.3017 | 4.291 | 0.070 |
| path zbb rise | 75 | 0.40 | 0.2469 | 5.611 | 0.079 |
| path zbb fall | 75 | 0.40 | 0.2733 | 5.777 | 0.080 |
| path fbb rise | 75 | 0.50 | 0.3391 | 0.633 | 0.073 |
| path fbb fall | 75 | 0.50 | 0.3312 | 0.6946 | 0.046 |
| path zbb rise | 75 | 0.50 | 0.2512 | 0.7242 | 0.078 |
| path zbb fall | 75 | 0.50 | 0.2775 | 0.7762 | 0.066 |
| path fbb rise | 75 | 0.60 | 0.2487 | 0.1248 | 0.049 |
| path fbb fall | 75 | 0.60 | 0.2715 | 0.1421 | 0.046 |
| path zbb rise | 75 | 0.60 | 0.2538 | 0.1268 | 0.065 |
| path zbb fall | 75 | 0.60 | 0.2782 | 0.1445 | 0.052 |
| path fbb rise | 75 | 0.80 | 0.1266 | 0.0153 | 0.081 |
| path fbb fall | 75 | 0.80 | 0.1443 | 0.01695 | 0.071 |
| path zbb rise | 75 | 0.80 | 0.1265 | 0.01531 | 0.081 |
| path zbb fall | 75 | 0.80 | 0.1441 | 0.01695 | 0.071 |

### Error histograms

Each sample's delay over the model's mean delay at its point, less one; counts per bin, the edge bins holding all beyond.

| delay | below -15% | -15% to -10% | -10% to -5% | -5% to +0% | +0% to +5% | +5% to +10% | +10% to +15% | from +15% |
|---|---|---|---|---|---|---|---|---|
| path fbb rise | 1566 | 208 | 167 | 122 | 114 | 122 | 77 | 624 |
| path fbb fall | 1608 | 178 | 175 | 146 | 124 | 106 | 79 | 584 |
| path zbb rise | 1616 | 241 | 195 | 138 | 106 | 126 | 74 | 504 |
| path zbb fall | 1638 | 227 | 160 | 148 | 111 | 104 | 91 | 521 |
| inv_8 A->Y fall | 137 | 0 | 0 | 0 | 0 | 1 | 2 | 60 |
| inv_8 A->Y rise | 130 | 4 | 2 | 3 | 1 | 1 | 3 | 56 |
| nand2_1 A->Y fall | 137 | 0 | 0 | 0 | 0 | 0 | 1 | 62 |
| nand2_1 A->Y rise | 130 | 3 | 3 | 2 | 1 | 1 | 2 | 58 |
| nand2_1 B->Y fall | 137 | 0 | 0 | 0 | 0 | 0 | 1 | 62 |
| nand2_1 B->Y rise | 129 | 4 | 2 | 2 | 2 | 1 | 2 | 58 |

### Library at the reference point

The tt_025C_0v40_fbb library's delay at each table centre beside the typical deck, whose wells follow its own loaded generators.

| arc | output edge | library (us) | typical deck (us) | difference |
|---|---|---|---|---|
| inv_8 A->Y | fall | 0.6689 | 0.6691 | +0.0% |
| inv_8 A->Y | rise | 1.669 | 1.615 | -3.3% |
| nand2_1 A->Y | fall | 1.22 | 1.22 | +0.0% |
| nand2_1 A->Y | rise | 2.836 | 2.736 | -3.5% |
| nand2_1 B->Y | fall | 1.321 | 1.321 | -0.0% |
| nand2_1 B->Y | rise | 2.902 | 2.799 | -3.6% |

### Headline figures at 0.30 V, -15 C

The inverter path on its sample's generators against the same path at zero bias, 200 samples, delay the mean of rise and fall, energy the charge from VDD over both transients beyond the standing current, times VDD. Reported beside the FBB paper's Table I, never judged.

| figure | these samples | FBB paper |
|---|---|---|
| delay_sigma_ratio | 19.6 | 7 to 9 |
| relative_sigma_ratio | 1.17 | - |
| delay_reduction | +94.0% | 63%, 75% |
| energy_increase | -0.4% | 33%, 23% |
| edp_improvement | +94.1% | 23% (-15 to 75 C), 42% (-15 to 45 C) |

### Headline figures at 0.40 V, -15 C

The inverter path on its sample's generators against the same path at zero bias, 200 samples, delay the mean of rise and fall, energy the charge from VDD over both transients beyond the standing current, times VDD. Reported beside the FBB paper's Table I, never judged.

| figure | these samples | FBB paper |
|---|---|---|
| delay_sigma_ratio | 36.6 | 7 to 9 |
| relative_sigma_ratio | 1.3 | - |
| delay_reduction | +96.5% | 63%, 75% |
| energy_increase | +1.7% | 33%, 23% |
| edp_improvement | +96.4% | 23% (-15 to 75 C), 42% (-15 to 45 C) |

### Headline figures at 0.50 V, -15 C

The inverter path on its sample's generators against the same path at zero bias, 200 samples, delay the mean of rise and fall, energy the charge from VDD over both transients beyond the standing current, times VDD. Reported beside the FBB paper's Table I, never judged.

| figure | these samples | FBB paper |
|---|---|---|
| delay_sigma_ratio | 22.5 | 7 to 9 |
| relative_sigma_ratio | 1.06 | - |
| delay_reduction | +95.3% | 63%, 75% |
| energy_increase | +2.1% | 33%, 23% |
| edp_improvement | +95.2% | 23% (-15 to 75 C), 42% (-15 to 45 C) |

### Headline figures at 0.60 V, -15 C

The inverter path on its sample's generators against the same path at zero bias, 200 samples, delay the mean of rise and fall, energy the charge from VDD over both transients beyond the standing current, times VDD. Reported beside the FBB paper's Table I, never judged.

| figure | these samples | FBB paper |
|---|---|---|
| delay_sigma_ratio | 2 | 7 to 9 |
| relative_sigma_ratio | 0.626 | - |
| delay_reduction | +68.7% | 63%, 75% |
| energy_increase | +0.7% | 33%, 23% |
| edp_improvement | +68.6% | 23% (-15 to 75 C), 42% (-15 to 45 C) |

### Headline figures at 0.80 V, -15 C

The inverter path on its sample's generators against the same path at zero bias, 200 samples, delay the mean of rise and fall, energy the charge from VDD over both transients beyond the standing current, times VDD. Reported beside the FBB paper's Table I, never judged.

| figure | these samples | FBB paper |
|---|---|---|
| delay_sigma_ratio | 1 | 7 to 9 |
| relative_sigma_ratio | 1 | - |
| delay_reduction | +0.0% | 63%, 75% |
| energy_increase | +0.0% | 33%, 23% |
| edp_improvement | +0.0% | 23% (-15 to 75 C), 42% (-15 to 45 C) |

### Headline figures at 0.30 V, 25 C

The inverter path on its sample's generators against the same path at zero bias, 200 samples, delay the mean of rise and fall, energy the charge from VDD over both transients beyond the standing current, times VDD. Reported beside the FBB paper's Table I, never judged.

| figure | these samples | FBB paper |
|---|---|---|
| delay_sigma_ratio | 10.7 | 7 to 9 |
| relative_sigma_ratio | 1.45 | - |
| delay_reduction | +86.5% | 63%, 75% |
| energy_increase | -3.8% | 33%, 23% |
| edp_improvement | +87.1% | 23% (-15 to 75 C), 42% (-15 to 45 C) |

### Headline figures at 0.40 V, 25 C

The inverter path on its sample's generators against the same path at zero bias, 200 samples, delay the mean of rise and fall, energy the charge from VDD over both transients beyond the standing current, times VDD. Reported beside the FBB paper's Table I, never judged.

| figure | these samples | FBB paper |
|---|---|---|
| delay_sigma_ratio | 4.03 | 7 to 9 |
| relative_sigma_ratio | 0.799 | - |
| delay_reduction | +80.2% | 63%, 75% |
| energy_increase | -2.0% | 33%, 23% |
| edp_improvement | +80.5% | 23% (-15 to 75 C), 42% (-15 to 45 C) |

### Headline figures at 0.50 V, 25 C

The inverter path on its sample's generators against the same path at zero bias, 200 samples, delay the mean of rise and fall, energy the charge from VDD over both transients beyond the standing current, times VDD. Reported beside the FBB paper's Table I, never judged.

| figure | these samples | FBB paper |
|---|---|---|
| delay_sigma_ratio | 1.6 | 7 to 9 |
| relative_sigma_ratio | 1.01 | - |
| delay_reduction | +36.7% | 63%, 75% |
| energy_increase | -1.2% | 33%, 23% |
| edp_improvement | +37.0% | 23% (-15 to 75 C), 42% (-15 to 45 C) |

### Headline figures at 0.60 V, 25 C

The inverter path on its sample's generators against the same path at zero bias, 200 samples, delay the mean of rise and fall, energy the charge from VDD over both transients beyond the standing current, times VDD. Reported beside the FBB paper's Table I, never judged.

| figure | these samples | FBB paper |
|---|---|---|
| delay_sigma_ratio | 1.06 | 7 to 9 |
| relative_sigma_ratio | 1.03 | - |
| delay_reduction | +2.9% | 63%, 75% |
| energy_increase | -0.2% | 33%, 23% |
| edp_improvement | +3.1% | 23% (-15 to 75 C), 42% (-15 to 45 C) |

### Headline figures at 0.80 V, 25 C

The inverter path on its sample's generators against the same path at zero bias, 200 samples, delay the mean of rise and fall, energy the charge from VDD over both transients beyond the standing current, times VDD. Reported beside the FBB paper's Table I, never judged.

| figure | these samples | FBB paper |
|---|---|---|
| delay_sigma_ratio | 1 | 7 to 9 |
| relative_sigma_ratio | 1 | - |
| delay_reduction | -0.0% | 63%, 75% |
| energy_increase | +0.0% | 33%, 23% |
| edp_improvement | -0.0% | 23% (-15 to 75 C), 42% (-15 to 45 C) |

### Headline figures at 0.30 V, 75 C

The inverter path on its sample's generators against the same path at zero bias, 200 samples, delay the mean of rise and fall, energy the charge from VDD over both transients beyond the standing current, times VDD. Reported beside the FBB paper's Table I, never judged.

| figure | these samples | FBB paper |
|---|---|---|
| delay_sigma_ratio | 1.55 | 7 to 9 |
| relative_sigma_ratio | 0.955 | - |
| delay_reduction | +38.4% | 63%, 75% |
| energy_increase | -7.9% | 33%, 23% |
| edp_improvement | +43.6% | 23% (-15 to 75 C), 42% (-15 to 45 C) |

### Headline figures at 0.40 V, 75 C

The inverter path on its sample's generators against the same path at zero bias, 200 samples, delay the mean of rise and fall, energy the charge from VDD over both transients beyond the standing current, times VDD. Reported beside the FBB paper's Table I, never judged.

| figure | these samples | FBB paper |
|---|---|---|
| delay_sigma_ratio | 1.17 | 7 to 9 |
| relative_sigma_ratio | 0.836 | - |
| delay_reduction | +28.9% | 63%, 75% |
| energy_increase | -6.4% | 33%, 23% |
| edp_improvement | +33.0% | 23% (-15 to 75 C), 42% (-15 to 45 C) |

### Headline figures at 0.50 V, 75 C

The inverter path on its sample's generators against the same path at zero bias, 200 samples, delay the mean of rise and fall, energy the charge from VDD over both transients beyond the standing current, times VDD. Reported beside the FBB paper's Table I, never judged.

| figure | these samples | FBB paper |
|---|---|---|
| delay_sigma_ratio | 0.96 | 7 to 9 |
| relative_sigma_ratio | 0.865 | - |
| delay_reduction | +9.9% | 63%, 75% |
| energy_increase | -1.7% | 33%, 23% |
| edp_improvement | +11.0% | 23% (-15 to 75 C), 42% (-15 to 45 C) |

### Headline figures at 0.60 V, 75 C

The inverter path on its sample's generators against the same path at zero bias, 200 samples, delay the mean of rise and fall, energy the charge from VDD over both transients beyond the standing current, times VDD. Reported beside the FBB paper's Table I, never judged.

| figure | these samples | FBB paper |
|---|---|---|
| delay_sigma_ratio | 1.05 | 7 to 9 |
| relative_sigma_ratio | 1.04 | - |
| delay_reduction | +1.8% | 63%, 75% |
| energy_increase | -0.3% | 33%, 23% |
| edp_improvement | +2.0% | 23% (-15 to 75 C), 42% (-15 to 45 C) |

### Headline figures at 0.80 V, 75 C

The inverter path on its sample's generators against the same path at zero bias, 200 samples, delay the mean of rise and fall, energy the charge from VDD over both transients beyond the standing current, times VDD. Reported beside the FBB paper's Table I, never judged.

| figure | these samples | FBB paper |
|---|---|---|
| delay_sigma_ratio | 0.999 | 7 to 9 |
| relative_sigma_ratio | 0.999 | - |
| delay_reduction | +0.0% | 63%, 75% |
| energy_increase | +0.0% | 33%, 23% |
| edp_improvement | +0.0% | 23% (-15 to 75 C), 42% (-15 to 45 C) |

### Failures

| seed | what | point | reason |
|---|---|---|---|
| 1312 | deck | - | deck ce96094f3566 (log /tmp/snap1/build/failed/ce96094f35660d0d1cda5f832616ccc742adcabd87f1d6895296e6a676cf695f/deck.log): ngspice exited 1: Fatal error: detected during BSIM4v5.5.0 parameter checking for |


### Figures

| figure | value |
|---|---|
| mc_pbb_mean_bias_v | 0.02202 |
| mc_nbb_mean_bias_v | 0.02029 |
| mc_delay_mean_pct | 24.99 |
| mc_delay_sigma_pct | 260.7 |
| mc_reduced_load_mv | 6.839 |
| mc_failed_samples | 1 |


## Die with the kit's mismatch

200 sample decks, seeds 1000 to 1199, a die each from the kit's process statistics with the kit's mismatch (die_mm section); 200 of them carry the inverter path and the reference arcs. The generators are loaded with the mapped adder's wells as one cell an input state (6.84 mV from the whole adder at the typical corner, against 10 mV).

### Delay

These delays are reported, not compared with eq. 20 and 22: the kit's mismatch gives each cell device a draw of its own, which the generator does not sense.

| delay | temp (C) | VDD (V) | samples | mean (us) | predicted (us) | error | sigma (us) | predicted (us) | error |
|---|---|---|---|---|---|---|---|---|---|
| path fbb rise | -15 | 0.30 | 200 | 3432 ± 2e+02 | - | - | 2.82e+03 ± 1.4e+02 | - | - |
| path fbb fall | -15 | 0.30 | 200 | 3717 ± 2e+02 | - | - | 2.77e+03 ± 1.4e+02 | - | - |
| path zbb rise | -15 | 0.30 | 200 | 5.489e+04 ± 3.8e+03 | - | - | 5.43e+04 ± 2.7e+03 | - | - |
| path zbb fall | -15 | 0.30 | 200 | 5.837e+04 ± 3.5e+03 | - | - | 4.92e+04 ± 2.5e+03 | - | - |
| path fbb rise | -15 | 0.40 | 200 | 90.08 ± 4.3 | - | - | 60.8 ± 3 | - | - |
| path fbb fall | -15 | 0.40 | 200 | 101.1 ± 4.9 | - | - | 68.7 ± 3.4 | - | - |
| path zbb rise | -15 | 0.40 | 200 | 2396 ± 1.6e+02 | - | - | 2.33e+03 ± 1.2e+02 | - | - |
| path zbb fall | -15 | 0.40 | 200 | 2800 ± 1.7e+02 | - | - | 2.45e+03 ± 1.2e+02 | - | - |
| path fbb rise | -15 | 0.50 | 200 | 6.888 ± 0.7 | - | - | 9.9 ± 0.5 | - | - |
| path fbb fall | -15 | 0.50 | 200 | 7.782 ± 0.84 | - | - | 11.8 ± 0.59 | - | - |
| path zbb rise | -15 | 0.50 | 200 | 109.5 ± 6.9 | - | - | 97.8 ± 4.9 | - | - |
| path zbb fall | -15 | 0.50 | 200 | 134.4 ± 7.8 | - | - | 110 ± 5.5 | - | - |
| path fbb rise | -15 | 0.60 | 200 | 2.562 ± 0.18 | - | - | 2.56 ± 0.13 | - | - |
| path fbb fall | -15 | 0.60 | 200 | 3.27 ± 0.23 | - | - | 3.31 ± 0.17 | - | - |
| path zbb rise | -15 | 0.60 | 200 | 7.27 ± 0.35 | - | - | 4.96 ± 0.25 | - | - |
| path zbb fall | -15 | 0.60 | 200 | 9.176 ± 0.41 | - | - | 5.83 ± 0.29 | - | - |
| path fbb rise | -15 | 0.80 | 200 | 0.1464 ± 0.0046 | - | - | 0.0657 ± 0.0033 | - | - |
| path fbb fall | -15 | 0.80 | 200 | 0.185 ± 0.0056 | - | - | 0.0789 ± 0.004 | - | - |
| path zbb rise | -15 | 0.80 | 200 | 0.1464 ± 0.0046 | - | - | 0.0657 ± 0.0033 | - | - |
| path zbb fall | -15 | 0.80 | 200 | 0.185 ± 0.0056 | - | - | 0.0789 ± 0.004 | - | - |
| path fbb rise | 25 | 0.30 | 200 | 145.5 ± 5.4 | - | - | 75.9 ± 3.8 | - | - |
| path fbb fall | 25 | 0.30 | 200 | 165.2 ± 5.9 | - | - | 83.6 ± 4.2 | - | - |
| path zbb rise | 25 | 0.30 | 200 | 958.5 ± 48 | - | - | 683 ± 34 | - | - |
| path zbb fall | 25 | 0.30 | 200 | 1092 ± 51 | - | - | 724 ± 36 | - | - |
| path fbb rise | 25 | 0.40 | 200 | 17.92 ± 1.1 | - | - | 15.5 ± 0.78 | - | - |
| path fbb fall | 25 | 0.40 | 200 | 20.21 ± 1.3 | - | - | 18 ± 0.9 | - | - |
| path zbb rise | 25 | 0.40 | 200 | 69.81 ± 3.4 | - | - | 47.5 ± 2.4 | - | - |
| path zbb fall | 25 | 0.40 | 200 | 82.96 ± 3.9 | - | - | 54.5 ± 2.7 | - | - |
| inv_8 A->Y fall | 25 | 0.40 | 200 | 1.219 ± 0.067 | - | - | 0.948 ± 0.048 | - | - |
| inv_8 A->Y rise | 25 | 0.40 | 200 | 4.642 ± 0.32 | - | - | 4.48 ± 0.22 | - | - |
| nand2_1 A->Y fall | 25 | 0.40 | 200 | 6.36 ± 0.6 | - | - | 8.47 ± 0.42 | - | - |
| nand2_1 A->Y rise | 25 | 0.40 | 200 | 8.824 ± 0.68 | - | - | 9.57 ± 0.48 | - | - |
| nand2_1 B->Y fall | 25 | 0.40 | 200 | 6.981 ± 0.87 | - | - | 12.2 ± 0.61 | - | - |
| nand2_1 B->Y rise | 25 | 0.40 | 200 | 8.986 ± 0.72 | - | - | 10.2 ± 0.51 | - | - |
| path fbb rise | 25 | 0.50 | 200 | 3.571 ± 0.15 | - | - | 2.05 ± 0.1 | - | - |
| path fbb fall | 25 | 0.50 | 200 | 4.271 ± 0.19 | - | - | 2.62 ± 0.13 | - | - |
| path zbb rise | 25 | 0.50 | 200 | 5.971 ± 0.25 | - | - | 3.48 ± 0.17 | - | - |
| path zbb fall | 25 | 0.50 | 200 | 7.302 ± 0.29 | - | - | 4.16 ± 0.21 | - | - |
| path fbb rise | 25 | 0.60 | 200 | 0.7445 ± 0.024 | - | - | 0.343 ± 0.017 | - | - |
| path fbb fall | 25 | 0.60 | 200 | 0.9279 ± 0.029 | - | - | 0.416 ± 0.021 | - | - |
| path zbb rise | 25 | 0.60 | 200 | 0.7628 ± 0.025 | - | - | 0.349 ± 0.017 | - | - |
| path zbb fall | 25 | 0.60 | 200 | 0.9558 ± 0.03 | - | - | 0.425 ± 0.021 | - | - |
| path fbb rise | 25 | 0.80 | 200 | 0.03398 ± 0.0008 | - | - | 0.0113 ± 0.00057 | - | - |
| path fbb fall | 25 | 0.80 | 200 | 0.04179 ± 0.00098 | - | - | 0.0139 ± 0.0007 | - | - |
| path zbb rise | 25 | 0.80 | 200 | 0.03397 ± 0.0008 | - | - | 0.0113 ± 0.00057 | - | - |
| path zbb fall | 25 | 0.80 | 200 | 0.04177 ± 0.00098 | - | - | 0.0139 ± 0.0007 | - | - |
| path fbb rise | 75 | 0.30 | 200 | 27.04 ± 0.84 | - | - | 11.9 ± 0.6 | - | - |
| path fbb fall | 75 | 0.30 | 200 | 39.17 ± 0.74 | - | - | 10.5 ± 0.53 | - | - |
| path zbb rise | 75 | 0.30 | 200 | 49.36 ± 0.97 | - | - | 13.7 ± 0.69 | - | - |
| path zbb fall | 75 | 0.30 | 200 | 52.39 ± 1.1 | - | - | 15.3 ± 0.77 | - | - |
| path fbb rise | 75 | 0.40 | 200 | 3.864 ± 0.11 | - | - | 1.53 ± 0.077 | - | - |
| path fbb fall | 75 | 0.40 | 200 | 4.463 ± 0.1 | - | - | 1.48 ± 0.074 | - | - |
| path zbb rise | 75 | 0.40 | 200 | 5.387 ± 0.11 | - | - | 1.54 ± 0.077 | - | - |
| path zbb fall | 75 | 0.40 | 200 | 5.675 ± 0.12 | - | - | 1.76 ± 0.088 | - | - |
| path fbb rise | 75 | 0.50 | 200 | 0.6142 ± 0.015 | - | - | 0.217 ± 0.011 | - | - |
| path fbb fall | 75 | 0.50 | 200 | 0.6842 ± 0.017 | - | - | 0.247 ± 0.012 | - | - |
| path zbb rise | 75 | 0.50 | 200 | 0.7033 ± 0.014 | - | - | 0.202 ± 0.01 | - | - |
| path zbb fall | 75 | 0.50 | 200 | 0.7698 ± 0.017 | - | - | 0.238 ± 0.012 | - | - |
| path fbb rise | 75 | 0.60 | 200 | 0.1231 ± 0.0025 | - | - | 0.0349 ± 0.0018 | - | - |
| path fbb fall | 75 | 0.60 | 200 | 0.142 ± 0.003 | - | - | 0.0423 ± 0.0021 | - | - |
| path zbb rise | 75 | 0.60 | 200 | 0.1254 ± 0.0025 | - | - | 0.0355 ± 0.0018 | - | - |
| path zbb fall | 75 | 0.60 | 200 | 0.1448 ± 0.0031 | - | - | 0.0434 ± 0.0022 | - | - |
| path fbb rise | 75 | 0.80 | 200 | 0.0152 ± 0.00015 | - | - | 0.00207 ± 0.0001 | - | - |
| path fbb fall | 75 | 0.80 | 200 | 0.01695 ± 0.00018 | - | - | 0.00255 ± 0.00013 | - | - |
| path zbb rise | 75 | 0.80 | 200 | 0.01521 ± 0.00015 | - | - | 0.00207 ± 0.0001 | - | - |
| path zbb fall | 75 | 0.80 | 200 | 0.01695 ± 0.00018 | - | - | 0.00255 ± 0.00013 | - | - |

### Lognormal fits

| delay | temp (C) | VDD (V) | sigma of ln t | median (us) | KS distance |
|---|---|---|---|---|---|
| path fbb rise | -15 | 0.30 | 0.6860 | 2686 | 0.043 |
| path fbb fall | -15 | 0.30 | 0.6566 | 2980 | 0.046 |
| path zbb rise | -15 | 0.30 | 0.7624 | 4.038e+04 | 0.047 |
| path zbb fall | -15 | 0.30 | 0.7132 | 4.504e+04 | 0.043 |
| path fbb rise | -15 | 0.40 | 0.6343 | 73.99 | 0.053 |
| path fbb fall | -15 | 0.40 | 0.6097 | 83.84 | 0.039 |
| path zbb rise | -15 | 0.40 | 0.7540 | 1774 | 0.040 |
| path zbb fall | -15 | 0.40 | 0.7252 | 2136 | 0.036 |
| path fbb rise | -15 | 0.50 | 0.7545 | 4.658 | 0.119 |
| path fbb fall | -15 | 0.50 | 0.7476 | 5.165 | 0.129 |
| path zbb rise | -15 | 0.50 | 0.6901 | 84.75 | 0.040 |
| path zbb fall | -15 | 0.50 | 0.6706 | 106.2 | 0.042 |
| path fbb rise | -15 | 0.60 | 1.2668 | 1.293 | 0.192 |
| path fbb fall | -15 | 0.60 | 1.3278 | 1.565 | 0.206 |
| path zbb rise | -15 | 0.60 | 0.5504 | 6.176 | 0.044 |
| path zbb fall | -15 | 0.60 | 0.5348 | 7.889 | 0.045 |
| path fbb rise | -15 | 0.80 | 0.4090 | 0.1344 | 0.039 |
| path fbb fall | -15 | 0.80 | 0.3976 | 0.1708 | 0.056 |
| path zbb rise | -15 | 0.80 | 0.4090 | 0.1344 | 0.039 |
| path zbb fall | -15 | 0.80 | 0.3976 | 0.1708 | 0.056 |
| path fbb rise | 25 | 0.30 | 0.4438 | 130.8 | 0.069 |
| path fbb fall | 25 | 0.30 | 0.4231 | 149.8 | 0.082 |
| path zbb rise | 25 | 0.30 | 0.5656 | 805.5 | 0.049 |
| path zbb fall | 25 | 0.30 | 0.5646 | 924.4 | 0.038 |
| path fbb rise | 25 | 0.40 | 0.7570 | 13.26 | 0.089 |
| path fbb fall | 25 | 0.40 | 0.7635 | 14.78 | 0.113 |
| path zbb rise | 25 | 0.40 | 0.5425 | 59.46 | 0.054 |
| path zbb fall | 25 | 0.40 | 0.5532 | 70.6 | 0.048 |
| inv_8 A->Y fall | 25 | 0.40 | 0.6118 | 0.9842 | 0.235 |
| inv_8 A->Y rise | 25 | 0.40 | 0.8345 | 3.175 | 0.164 |
| nand2_1 A->Y fall | 25 | 0.40 | 1.1783 | 3.042 | 0.185 |
| nand2_1 A->Y rise | 25 | 0.40 | 0.8941 | 5.691 | 0.125 |
| nand2_1 B->Y fall | 25 | 0.40 | 1.1108 | 3.288 | 0.194 |
| nand2_1 B->Y rise | 25 | 0.40 | 0.8699 | 5.813 | 0.144 |
| path fbb rise | 25 | 0.50 | 0.7033 | 2.905 | 0.123 |
| path fbb fall | 25 | 0.50 | 0.7464 | 3.382 | 0.120 |
| path zbb rise | 25 | 0.50 | 0.4771 | 5.278 | 0.050 |
| path zbb fall | 25 | 0.50 | 0.4857 | 6.446 | 0.052 |
| path fbb rise | 25 | 0.60 | 0.4225 | 0.6811 | 0.047 |
| path fbb fall | 25 | 0.60 | 0.4264 | 0.849 | 0.057 |
| path zbb rise | 25 | 0.60 | 0.3979 | 0.7017 | 0.048 |
| path zbb fall | 25 | 0.60 | 0.3994 | 0.88 | 0.047 |
| path fbb rise | 25 | 0.80 | 0.3039 | 0.03238 | 0.047 |
| path fbb fall | 25 | 0.80 | 0.3096 | 0.03978 | 0.050 |
| path zbb rise | 25 | 0.80 | 0.3039 | 0.03238 | 0.047 |
| path zbb fall | 25 | 0.80 | 0.3097 | 0.03977 | 0.050 |
| path fbb rise | 75 | 0.30 | 0.4249 | 24.72 | 0.075 |
| path fbb fall | 75 | 0.30 | 0.2518 | 37.91 | 0.079 |
| path zbb rise | 75 | 0.30 | 0.2458 | 47.79 | 0.084 |
| path zbb fall | 75 | 0.30 | 0.2623 | 50.52 | 0.084 |
| path fbb rise | 75 | 0.40 | 0.3845 | 3.587 | 0.075 |
| path fbb fall | 75 | 0.40 | 0.3063 | 4.25 | 0.066 |
| path zbb rise | 75 | 0.40 | 0.2518 | 5.207 | 0.094 |
| path zbb fall | 75 | 0.40 | 0.2752 | 5.452 | 0.087 |
| path fbb rise | 75 | 0.50 | 0.3554 | 0.5776 | 0.084 |
| path fbb fall | 75 | 0.50 | 0.3442 | 0.6447 | 0.048 |
| path zbb rise | 75 | 0.50 | 0.2572 | 0.6791 | 0.086 |
| path zbb fall | 75 | 0.50 | 0.2802 | 0.7389 | 0.075 |
| path fbb rise | 75 | 0.60 | 0.2656 | 0.1187 | 0.049 |
| path fbb fall | 75 | 0.60 | 0.2823 | 0.1363 | 0.050 |
| path zbb rise | 75 | 0.60 | 0.2602 | 0.121 | 0.069 |
| path zbb fall | 75 | 0.60 | 0.2797 | 0.1391 | 0.057 |
| path fbb rise | 75 | 0.80 | 0.1286 | 0.01507 | 0.078 |
| path fbb fall | 75 | 0.80 | 0.1424 | 0.01677 | 0.079 |
| path zbb rise | 75 | 0.80 | 0.1285 | 0.01508 | 0.079 |
| path zbb fall | 75 | 0.80 | 0.1422 | 0.01678 | 0.079 |

### Quantiles

The sampled delay and slew at the probabilities of -3 to +3 standard normal deviates, linear between the order statistics, in us.

| quantity | kind | temp (C) | VDD (V) | 0.00135 | 0.02275 | 0.15866 | 0.5 | 0.84134 | 0.97725 | 0.99865 |
|---|---|---|---|---|---|---|---|---|---|---|
| path fbb rise | delay | -15 | 0.30 | 496.5 | 744.4 | 1365 | 2647 | 4953 | 1.11e+04 | 1.993e+04 |
| path fbb fall | delay | -15 | 0.30 | 555 | 833.6 | 1708 | 2920 | 5758 | 1.24e+04 | 1.63e+04 |
| path zbb rise | delay | -15 | 0.30 | 6352 | 9208 | 1.993e+04 | 3.937e+04 | 7.727e+04 | 1.826e+05 | 4.191e+05 |
| path zbb fall | delay | -15 | 0.30 | 6803 | 1.107e+04 | 2.319e+04 | 4.459e+04 | 8.825e+04 | 1.997e+05 | 3.436e+05 |
| path fbb rise | delay | -15 | 0.40 | 13.9 | 19.85 | 37.66 | 79.13 | 141.9 | 257.9 | 367.6 |
| path fbb fall | delay | -15 | 0.40 | 16.2 | 23.38 | 45.88 | 84.39 | 151.2 | 282.6 | 477.3 |
| path zbb rise | delay | -15 | 0.40 | 292.3 | 414.3 | 878.4 | 1721 | 3384 | 8169 | 1.79e+04 |
| path zbb fall | delay | -15 | 0.40 | 323.1 | 516.2 | 1086 | 2099 | 4140 | 9950 | 1.714e+04 |
| path fbb rise | delay | -15 | 0.50 | 1.029 | 1.324 | 2.3 | 4.391 | 7.679 | 46.21 | 73.95 |
| path fbb fall | delay | -15 | 0.50 | 1.24 | 1.763 | 2.714 | 4.677 | 8.237 | 45.64 | 86.67 |
| path zbb rise | delay | -15 | 0.50 | 17.18 | 22.86 | 44.75 | 81.02 | 153.3 | 357.7 | 748.4 |
| path zbb fall | delay | -15 | 0.50 | 19.76 | 29.41 | 57.17 | 103.4 | 195.9 | 465 | 774.4 |
| path fbb rise | delay | -15 | 0.60 | 0.1679 | 0.2316 | 0.3308 | 1.262 | 5.411 | 8.607 | 11.19 |
| path fbb fall | delay | -15 | 0.60 | 0.19 | 0.27 | 0.3799 | 1.495 | 6.753 | 11.12 | 14.05 |
| path zbb rise | delay | -15 | 0.60 | 1.757 | 2.165 | 3.702 | 5.96 | 9.951 | 20.09 | 37.33 |
| path zbb fall | delay | -15 | 0.60 | 2.11 | 2.852 | 4.766 | 7.73 | 12.86 | 26.89 | 40.9 |
| path fbb rise | delay | -15 | 0.80 | 0.04951 | 0.0583 | 0.0905 | 0.1358 | 0.1925 | 0.3128 | 0.464 |
| path fbb fall | delay | -15 | 0.80 | 0.05988 | 0.07582 | 0.1161 | 0.1683 | 0.2478 | 0.4024 | 0.5367 |
| path zbb rise | delay | -15 | 0.80 | 0.04951 | 0.05831 | 0.09051 | 0.1358 | 0.1925 | 0.3128 | 0.464 |
| path zbb fall | delay | -15 | 0.80 | 0.05988 | 0.07582 | 0.1161 | 0.1683 | 0.2478 | 0.4024 | 0.5367 |
| path fbb rise | delay | 25 | 0.30 | 56.77 | 65.18 | 83.55 | 124.6 | 203.2 | 353.2 | 482.4 |
| path fbb fall | delay | 25 | 0.30 | 66.66 | 76.12 | 99.4 | 139.8 | 233.5 | 378.8 | 587.6 |
| path zbb rise | delay | 25 | 0.30 | 222.2 | 279.1 | 484.9 | 762.3 | 1344 | 2585 | 5111 |
| path zbb fall | delay | 25 | 0.30 | 220.3 | 308.2 | 565.8 | 893.4 | 1591 | 3243 | 4997 |
| path fbb rise | delay | 25 | 0.40 | 3.691 | 4.471 | 5.859 | 12.33 | 29.8 | 59.58 | 89.11 |
| path fbb fall | delay | 25 | 0.40 | 4.184 | 5.071 | 6.6 | 12.06 | 34.22 | 71.03 | 101 |
| path zbb rise | delay | 25 | 0.40 | 17.35 | 21.65 | 36.75 | 56.58 | 97.28 | 186.7 | 355.7 |
| path zbb fall | delay | 25 | 0.40 | 17.58 | 24.27 | 43.58 | 68.42 | 118.5 | 249.1 | 377.8 |
| inv_8 A->Y fall | delay | 25 | 0.40 | 0.4387 | 0.5031 | 0.5902 | 0.7104 | 2.145 | 3.787 | 6.374 |
| inv_8 A->Y fall | slew | 25 | 0.40 | 0.2222 | 0.2251 | 0.2306 | 0.2606 | 2.224 | 4.609 | 8.176 |
| inv_8 A->Y rise | delay | 25 | 0.40 | 1.024 | 1.188 | 1.421 | 2.259 | 9.23 | 18 | 19.81 |
| inv_8 A->Y rise | slew | 25 | 0.40 | 0.6326 | 0.8313 | 1.161 | 2.297 | 12.08 | 24.63 | 27.72 |
| nand2_1 A->Y fall | delay | 25 | 0.40 | 0.5691 | 0.7661 | 1.024 | 1.816 | 13.14 | 32.69 | 42.23 |
| nand2_1 A->Y fall | slew | 25 | 0.40 | 0.3678 | 0.4054 | 0.5752 | 1.454 | 17.3 | 42.61 | 59.32 |
| nand2_1 A->Y rise | delay | 25 | 0.40 | 1.414 | 1.809 | 2.29 | 4.422 | 16.67 | 36.35 | 53.41 |
| nand2_1 A->Y rise | slew | 25 | 0.40 | 0.8995 | 1.421 | 2.137 | 5.157 | 23.42 | 57.82 | 76.96 |
| nand2_1 B->Y fall | delay | 25 | 0.40 | 0.7627 | 0.9177 | 1.24 | 1.953 | 12.93 | 41.62 | 99.45 |
| nand2_1 B->Y fall | slew | 25 | 0.40 | 0.3162 | 0.3489 | 0.6686 | 1.566 | 15.17 | 53.28 | 122.2 |
| nand2_1 B->Y rise | delay | 25 | 0.40 | 1.55 | 1.854 | 2.625 | 4.263 | 16.15 | 44.91 | 56.71 |
| nand2_1 B->Y rise | slew | 25 | 0.40 | 1.114 | 1.499 | 2.597 | 5.052 | 23.51 | 70.41 | 93.89 |
| path fbb rise | delay | 25 | 0.50 | 0.4141 | 0.648 | 1.144 | 3.595 | 5.467 | 8.217 | 9.538 |
| path fbb fall | delay | 25 | 0.50 | 0.5504 | 0.7277 | 1.2 | 3.862 | 6.899 | 10.52 | 12.02 |
| path zbb rise | delay | 25 | 0.50 | 1.776 | 2.152 | 3.436 | 5.048 | 8.148 | 14.67 | 26.04 |
| path zbb fall | delay | 25 | 0.50 | 1.924 | 2.526 | 4.224 | 6.222 | 10.11 | 19.89 | 29.07 |
| path fbb rise | delay | 25 | 0.60 | 0.1346 | 0.2992 | 0.4763 | 0.6666 | 0.9943 | 1.567 | 2.58 |
| path fbb fall | delay | 25 | 0.60 | 0.1601 | 0.3581 | 0.585 | 0.8393 | 1.264 | 2.019 | 2.992 |
| path zbb rise | delay | 25 | 0.60 | 0.273 | 0.3202 | 0.4853 | 0.6892 | 1.005 | 1.63 | 2.579 |
| path zbb fall | delay | 25 | 0.60 | 0.316 | 0.3996 | 0.6103 | 0.8564 | 1.279 | 2.164 | 2.991 |
| path fbb rise | delay | 25 | 0.80 | 0.01613 | 0.01786 | 0.02438 | 0.03212 | 0.04279 | 0.06306 | 0.08538 |
| path fbb fall | delay | 25 | 0.80 | 0.01834 | 0.02167 | 0.02983 | 0.03899 | 0.05342 | 0.0798 | 0.1005 |
| path zbb rise | delay | 25 | 0.80 | 0.01614 | 0.01786 | 0.02438 | 0.03211 | 0.04278 | 0.06306 | 0.08538 |
| path zbb fall | delay | 25 | 0.80 | 0.01833 | 0.02166 | 0.02982 | 0.03898 | 0.05341 | 0.07978 | 0.1005 |
| path fbb rise | delay | 75 | 0.30 | 6.012 | 10.91 | 16.07 | 23.83 | 38.51 | 58.46 | 67.51 |
| path fbb fall | delay | 75 | 0.30 | 20.59 | 23.81 | 30.33 | 37.1 | 48.4 | 66.35 | 79.46 |
| path zbb rise | delay | 75 | 0.30 | 28.99 | 31.24 | 37.68 | 46.55 | 60.02 | 88.9 | 116.8 |
| path zbb fall | delay | 75 | 0.30 | 26.6 | 30.91 | 40.74 | 49.66 | 63.63 | 95.22 | 125.1 |
| path fbb rise | delay | 75 | 0.40 | 1.543 | 1.774 | 2.428 | 3.572 | 5.42 | 7.78 | 8.241 |
| path fbb fall | delay | 75 | 0.40 | 2.157 | 2.458 | 3.199 | 4.075 | 5.696 | 8.327 | 9.789 |
| path zbb rise | delay | 75 | 0.40 | 3.201 | 3.396 | 4.192 | 5.087 | 6.621 | 9.837 | 12.78 |
| path zbb fall | delay | 75 | 0.40 | 2.961 | 3.31 | 4.318 | 5.344 | 6.963 | 10.8 | 14.06 |
| path fbb rise | delay | 75 | 0.50 | 0.2167 | 0.2842 | 0.3985 | 0.6042 | 0.8127 | 1.051 | 1.627 |
| path fbb fall | delay | 75 | 0.50 | 0.256 | 0.3352 | 0.4507 | 0.6645 | 0.9067 | 1.278 | 1.846 |
| path zbb rise | delay | 75 | 0.50 | 0.3938 | 0.4341 | 0.542 | 0.6706 | 0.8815 | 1.283 | 1.627 |
| path zbb fall | delay | 75 | 0.50 | 0.3751 | 0.4325 | 0.5833 | 0.7254 | 0.9525 | 1.472 | 1.846 |
| path fbb rise | delay | 75 | 0.60 | 0.05808 | 0.07347 | 0.09384 | 0.1173 | 0.1555 | 0.2086 | 0.2817 |
| path fbb fall | delay | 75 | 0.60 | 0.06581 | 0.07665 | 0.107 | 0.1337 | 0.1782 | 0.2444 | 0.3291 |
| path zbb rise | delay | 75 | 0.60 | 0.06637 | 0.07536 | 0.0973 | 0.1198 | 0.1572 | 0.2173 | 0.2817 |
| path zbb fall | delay | 75 | 0.60 | 0.06706 | 0.07921 | 0.1105 | 0.1362 | 0.1792 | 0.2706 | 0.3291 |
| path fbb rise | delay | 75 | 0.80 | 0.01152 | 0.01196 | 0.01348 | 0.01492 | 0.01708 | 0.02023 | 0.02398 |
| path fbb fall | delay | 75 | 0.80 | 0.01212 | 0.01289 | 0.01485 | 0.01655 | 0.01906 | 0.02415 | 0.02724 |
| path zbb rise | delay | 75 | 0.80 | 0.01154 | 0.01197 | 0.01349 | 0.01493 | 0.01708 | 0.02024 | 0.02399 |
| path zbb fall | delay | 75 | 0.80 | 0.01213 | 0.01289 | 0.01486 | 0.01655 | 0.01906 | 0.02414 | 0.02723 |

### Failures

No sample failed.


### Figures

| figure | value |
|---|---|
| mc_die_mm_reduced_load_mv | 6.839 |
| mc_die_mm_failed_samples | 0 |


## Mismatch

200 sample decks, seeds 1000 to 1199, the kit's tt_mm section; 200 of them carry the inverter path and the reference arcs. The generators are loaded with the mapped adder's wells as one cell an input state (6.84 mV from the whole adder at the typical corner, against 10 mV).

### Threshold shifts

Each sample's equivalent threshold less the typical one, fitted over the typical window at VDS = 0.2 V from the sample's own sweep.

| device | temp (C) | mean (mV) | sigma (mV) | mc mean (mV) | mc sigma (mV) |
|---|---|---|---|---|---|
| pfet_01v8_hvt 1/0.15 um (PBB M_A2) | 25 | -1.08 | 13.25 | - | - |
| nfet_01v8 0.42/20 um (PBB M_B2) | 25 | +0.25 | 1.65 | - | - |
| nfet_01v8 0.65/0.15 um (NBB M_A2) | 25 | -2.36 | 34.16 | - | - |
| pfet_01v8_lvt 1/8 um (NBB M_B2) | 25 | -0.13 | 3.55 | - | - |
| pfet_01v8 1/0.15 um (PBB M_A1) | 25 | +0.95 | 13.64 | - | - |
| nfet_01v8 1/0.15 um (NBB M_A1) | 25 | +2.28 | 21.70 | - | - |

### Mean bias

The sampled mean of V_BSP and V_BSN with its standard error, beside eq. 11 and 12 with the typical deck's V_th0 and forced on and off levels and the spreads from the samples' own sweeps. Every device draws on its own, so the sensing spread is combined with the sink's over the root of its copies. V_N1 is the typical deck's in eq. 10; its sigma over the samples is shown. The share applied counts the samples whose V_N2 lies on the applied side. The bound is 0.05 V.

| network | temp (C) | VDD (V) | samples | sampled (V) | predicted (V) | error (V) | sensing sigma (mV) | deciding sigma (mV) | V_N1 sigma (mV) | share applied | within |
|---|---|---|---|---|---|---|---|---|---|---|---|
| PBB | 25 | 0.30 | 200 | 0.2963 ± 0.0015 | 0.2977 | +0.0013 | 13.25 | 13.32 | 7.07 | 0.995 | yes |
| PBB | 25 | 0.40 | 200 | 0.3379 ± 0.0099 | 0.3494 | +0.0115 | 13.25 | 13.32 | 6.86 | 0.855 | yes |
| PBB | 25 | 0.50 | 200 | 0.0355 ± 0.0089 | 0.0245 | -0.0110 | 13.25 | 13.32 | 6.15 | 0.075 | yes |
| PBB | 25 | 0.60 | 200 | 0.0000 ± 0.0000 | 0.0000 | +0.0000 | 13.25 | 13.32 | 5.71 | 0.000 | yes |
| PBB | 25 | 0.80 | 200 | 0.0000 ± 0.0000 | 0.0000 | -0.0000 | 13.25 | 13.32 | 4.86 | 0.000 | yes |
| NBB | 25 | 0.30 | 200 | 0.2911 ± 0.0021 | 0.2908 | -0.0003 | 34.16 | 34.35 | 7.91 | 0.990 | yes |
| NBB | 25 | 0.40 | 200 | 0.3079 ± 0.0114 | 0.2996 | -0.0083 | 34.16 | 34.35 | 8.68 | 0.785 | yes |
| NBB | 25 | 0.50 | 200 | 0.1070 ± 0.0142 | 0.0937 | -0.0133 | 34.16 | 34.35 | 8.82 | 0.215 | yes |
| NBB | 25 | 0.60 | 200 | 0.0057 ± 0.0040 | 0.0040 | -0.0017 | 34.16 | 34.35 | 8.87 | 0.010 | yes |
| NBB | 25 | 0.80 | 200 | 0.0000 ± 0.0000 | 0.0000 | +0.0000 | 34.16 | 34.35 | 8.92 | 0.000 | yes |

The same mean counted a second way: the share of samples whose V_N2 lies on the applied side of VDD/2, times the forced on level, plus the off level for the rest.

| network | temp (C) | VDD (V) | sampled mean (V) | by the count (V) | difference (V) |
|---|---|---|---|---|---|
| PBB | 25 | 0.30 | 0.2963 | 0.2963 | +0.0000 |
| PBB | 25 | 0.40 | 0.3379 | 0.3383 | +0.0004 |
| PBB | 25 | 0.50 | 0.0355 | 0.0367 | +0.0013 |
| PBB | 25 | 0.60 | 0.0000 | 0.0000 | -0.0000 |
| PBB | 25 | 0.80 | 0.0000 | 0.0000 | -0.0000 |
| NBB | 25 | 0.30 | 0.2911 | 0.2915 | +0.0004 |
| NBB | 25 | 0.40 | 0.3079 | 0.3082 | +0.0003 |
| NBB | 25 | 0.50 | 0.1070 | 0.1045 | -0.0025 |
| NBB | 25 | 0.60 | 0.0057 | 0.0057 | +0.0000 |
| NBB | 25 | 0.80 | 0.0000 | 0.0000 | -0.0000 |

### Delay

These delays are reported, not compared with eq. 20 and 22: the kit's mismatch gives each cell device a draw of its own, which the generator does not sense.

| delay | temp (C) | VDD (V) | samples | mean (us) | predicted (us) | error | sigma (us) | predicted (us) | error |
|---|---|---|---|---|---|---|---|---|---|
| path fbb rise | 25 | 0.40 | 200 | 5.64 ± 0.022 | - | - | 0.31 ± 0.016 | - | - |
| path fbb fall | 25 | 0.40 | 200 | 6.618 ± 0.026 | - | - | 0.37 ± 0.019 | - | - |
| path zbb rise | 25 | 0.40 | 200 | 62.96 ± 0.38 | - | - | 5.37 ± 0.27 | - | - |
| path zbb fall | 25 | 0.40 | 200 | 77.05 ± 0.48 | - | - | 6.86 ± 0.34 | - | - |
| inv_8 A->Y fall | 25 | 0.40 | 200 | 0.6374 ± 0.0032 | - | - | 0.0456 ± 0.0023 | - | - |
| inv_8 A->Y rise | 25 | 0.40 | 200 | 1.637 ± 0.0083 | - | - | 0.117 ± 0.0059 | - | - |
| nand2_1 A->Y fall | 25 | 0.40 | 200 | 1.363 ± 0.033 | - | - | 0.472 ± 0.024 | - | - |
| nand2_1 A->Y rise | 25 | 0.40 | 200 | 2.907 ± 0.04 | - | - | 0.565 ± 0.028 | - | - |
| nand2_1 B->Y fall | 25 | 0.40 | 200 | 1.534 ± 0.038 | - | - | 0.54 ± 0.027 | - | - |
| nand2_1 B->Y rise | 25 | 0.40 | 200 | 3.042 ± 0.05 | - | - | 0.709 ± 0.036 | - | - |

### Lognormal fits

| delay | temp (C) | VDD (V) | sigma of ln t | median (us) | KS distance |
|---|---|---|---|---|---|
| path fbb rise | 25 | 0.40 | 0.0555 | 5.632 | 0.065 |
| path fbb fall | 25 | 0.40 | 0.0555 | 6.608 | 0.041 |
| path zbb rise | 25 | 0.40 | 0.0869 | 62.73 | 0.056 |
| path zbb fall | 25 | 0.40 | 0.0881 | 76.75 | 0.028 |
| inv_8 A->Y fall | 25 | 0.40 | 0.0724 | 0.6357 | 0.069 |
| inv_8 A->Y rise | 25 | 0.40 | 0.0710 | 1.633 | 0.032 |
| nand2_1 A->Y fall | 25 | 0.40 | 0.3011 | 1.298 | 0.082 |
| nand2_1 A->Y rise | 25 | 0.40 | 0.1920 | 2.854 | 0.045 |
| nand2_1 B->Y fall | 25 | 0.40 | 0.2963 | 1.462 | 0.066 |
| nand2_1 B->Y rise | 25 | 0.40 | 0.2248 | 2.965 | 0.041 |

### Quantiles

The sampled delay and slew at the probabilities of -3 to +3 standard normal deviates, linear between the order statistics, in us.

| quantity | kind | temp (C) | VDD (V) | 0.00135 | 0.02275 | 0.15866 | 0.5 | 0.84134 | 0.97725 | 0.99865 |
|---|---|---|---|---|---|---|---|---|---|---|
| path fbb rise | delay | 25 | 0.40 | 4.736 | 4.955 | 5.359 | 5.662 | 5.949 | 6.212 | 6.437 |
| path fbb fall | delay | 25 | 0.40 | 5.719 | 6.031 | 6.246 | 6.594 | 6.981 | 7.403 | 7.734 |
| path zbb rise | delay | 25 | 0.40 | 46.76 | 51.08 | 57.95 | 63.34 | 68.11 | 73.06 | 77.11 |
| path zbb fall | delay | 25 | 0.40 | 61.2 | 66.39 | 69.95 | 76.66 | 83.62 | 91.87 | 98.8 |
| inv_8 A->Y fall | delay | 25 | 0.40 | 0.5166 | 0.5391 | 0.5944 | 0.6391 | 0.6829 | 0.7213 | 0.7612 |
| inv_8 A->Y fall | slew | 25 | 0.40 | 0.2303 | 0.2305 | 0.2312 | 0.2327 | 0.2457 | 0.2715 | 0.309 |
| inv_8 A->Y rise | delay | 25 | 0.40 | 1.375 | 1.431 | 1.524 | 1.632 | 1.749 | 1.895 | 1.981 |
| inv_8 A->Y rise | slew | 25 | 0.40 | 1.118 | 1.193 | 1.319 | 1.467 | 1.628 | 1.83 | 1.945 |
| nand2_1 A->Y fall | delay | 25 | 0.40 | 0.722 | 0.823 | 0.9721 | 1.244 | 1.723 | 2.579 | 3.665 |
| nand2_1 A->Y fall | slew | 25 | 0.40 | 0.3871 | 0.4119 | 0.522 | 0.8021 | 1.381 | 2.566 | 3.908 |
| nand2_1 A->Y rise | delay | 25 | 0.40 | 1.872 | 2.056 | 2.276 | 2.863 | 3.517 | 4.18 | 4.567 |
| nand2_1 A->Y rise | slew | 25 | 0.40 | 1.574 | 1.835 | 2.159 | 2.99 | 3.95 | 4.913 | 5.487 |
| nand2_1 B->Y fall | delay | 25 | 0.40 | 0.8536 | 0.9165 | 1.094 | 1.398 | 1.915 | 2.837 | 4.612 |
| nand2_1 B->Y fall | slew | 25 | 0.40 | 0.314 | 0.3478 | 0.5036 | 0.8489 | 1.493 | 2.899 | 4.937 |
| nand2_1 B->Y rise | delay | 25 | 0.40 | 1.665 | 1.957 | 2.335 | 2.962 | 3.667 | 4.718 | 5.681 |
| nand2_1 B->Y rise | slew | 25 | 0.40 | 1.279 | 1.697 | 2.229 | 3.136 | 4.165 | 5.714 | 7.175 |

### Failures

No sample failed.


### Figures

| figure | value |
|---|---|
| mc_mismatch_pbb_mean_bias_v | 0.01152 |
| mc_mismatch_nbb_mean_bias_v | 0.0133 |
| mc_mismatch_reduced_load_mv | 6.839 |
| mc_mismatch_failed_samples | 0 |
