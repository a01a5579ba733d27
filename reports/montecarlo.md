# Monte Carlo

The sections below are the Monte Carlo report of the clean run of `bash .ci/run` on commit 3d78126 (an empty HOME, CI=true, 8 cores), written again from the samples that run kept in build/montecarlo/ by `montecarlo.report_text` of the commit that adds this file, whose wording of the method differs. The histogram plots are under build/report/montecarlo/ of a run and are not committed.

Made by `ridge-bias --jobs 8 ci`.

## Process (mc section)

200 sample decks, seeds 1000 to 1199; 10 of them carry the inverter path and the reference arcs. The generators are loaded with the mapped adder's wells as one cell an input state (6.84 mV from the whole adder at the typical corner, against 10 mV).

### Mean bias

The sampled mean of V_BSP and V_BSN with its standard error, beside eq. 11 and 12 with the typical deck's V_th0 and forced on and off levels, and the spread of the sensing device combined with the sink's, both from the samples' own sweeps, as every device draws on its own. The share applied counts the samples whose V_N2 lies on the applied side. The bound is 0.05 V.

| network | temp (C) | VDD (V) | samples | sampled (V) | predicted (V) | error (V) | spread (mV) | share applied | within |
|---|---|---|---|---|---|---|---|---|---|
| PBB | 25 | 0.30 | 200 | 0.2978 ± 0.0000 | 0.2967 | -0.0010 | 5.09 | 1.000 | yes |
| PBB | 25 | 0.40 | 200 | 0.3895 ± 0.0034 | 0.3937 | +0.0042 | 5.09 | 0.985 | yes |
| PBB | 25 | 0.50 | 200 | 0.0024 ± 0.0024 | 0.0000 | -0.0024 | 5.09 | 0.005 | yes |
| PBB | 25 | 0.60 | 200 | 0.0000 ± 0.0000 | 0.0000 | -0.0000 | 5.09 | 0.000 | yes |
| PBB | 25 | 0.80 | 200 | 0.0000 ± 0.0000 | 0.0000 | +0.0000 | 5.09 | 0.000 | yes |
| NBB | 25 | 0.30 | 200 | 0.2944 ± 0.0001 | 0.2936 | -0.0009 | 1.70 | 1.000 | yes |
| NBB | 25 | 0.40 | 200 | 0.3926 ± 0.0001 | 0.3915 | -0.0010 | 1.70 | 1.000 | yes |
| NBB | 25 | 0.50 | 200 | 0.0000 ± 0.0000 | 0.0000 | +0.0000 | 1.70 | 0.000 | yes |
| NBB | 25 | 0.60 | 200 | 0.0000 ± 0.0000 | 0.0000 | -0.0000 | 1.70 | 0.000 | yes |
| NBB | 25 | 0.80 | 200 | 0.0000 ± 0.0000 | 0.0000 | -0.0000 | 1.70 | 0.000 | yes |

The same mean counted a second way: the share of samples whose V_N2 lies on the applied side of VDD/2, times the forced on level, plus the off level for the rest.

| network | temp (C) | VDD (V) | sampled mean (V) | by the count (V) | difference (V) |
|---|---|---|---|---|---|
| PBB | 25 | 0.30 | 0.2978 | 0.2967 | -0.0010 |
| PBB | 25 | 0.40 | 0.3895 | 0.3879 | -0.0016 |
| PBB | 25 | 0.50 | 0.0024 | 0.0024 | +0.0000 |
| PBB | 25 | 0.60 | 0.0000 | 0.0000 | -0.0000 |
| PBB | 25 | 0.80 | 0.0000 | 0.0000 | +0.0000 |
| NBB | 25 | 0.30 | 0.2944 | 0.2936 | -0.0009 |
| NBB | 25 | 0.40 | 0.3926 | 0.3915 | -0.0010 |
| NBB | 25 | 0.50 | 0.0000 | 0.0000 | +0.0000 |
| NBB | 25 | 0.60 | 0.0000 | 0.0000 | -0.0000 |
| NBB | 25 | 0.80 | 0.0000 | 0.0000 | -0.0000 |

### Threshold shifts

Each sample's threshold less the typical one, fitted over the typical window at VDS = 0.2 V.

| device | temp (C) | mean (mV) | sigma (mV) |
|---|---|---|---|
| PBB M_A2 | 25 | +0.02 | 4.93 |
| PBB M_B2 | 25 | -0.13 | 1.46 |
| NBB M_A2 | 25 | +0.06 | 1.68 |
| NBB M_B2 | 25 | +0.01 | 0.24 |

### Delay

The sampled mean and sigma of each delay with their standard errors, beside eq. 20 and 22 with the typical deck's delays at the forced levels in place of D_0 e^(-gamma V_BS / (m v_T)), m from the device fits, the spread of the cells' device over the root of the devices in parallel, and the share of each network applied from eq. 11 and 12, independent of the cells. A path sums its stages over the joint states of the two networks. Bounds: mean 10%, sigma 25%.

| delay | temp (C) | VDD (V) | samples | mean (us) | predicted (us) | error | sigma (us) | predicted (us) | error |
|---|---|---|---|---|---|---|---|---|---|
| path fbb rise | 25 | 0.40 | 10 | 5.816 ± 0.028 | 5.883 | +1.1% | 0.0895 ± 0.021 | 0.778 | +768.6% |
| path fbb fall | 25 | 0.40 | 10 | 6.756 ± 0.019 | 6.816 | +0.9% | 0.0614 ± 0.014 | 0.717 | +1067.8% |
| path zbb rise | 25 | 0.40 | 10 | 68.14 ± 0.69 | 69.46 | +1.9% | 2.18 ± 0.51 | 1.67 | -23.6% |
| path zbb fall | 25 | 0.40 | 10 | 81.9 ± 0.56 | 83.94 | +2.5% | 1.76 ± 0.41 | 1.61 | -8.7% |
| inv_8 A->Y fall | 25 | 0.40 | 10 | 0.6693 ± 0.0011 | 0.6716 | +0.3% | 0.00333 ± 0.00079 | 0.0108 | +223.7% |
| inv_8 A->Y rise | 25 | 0.40 | 10 | 1.624 ± 0.0087 | 1.635 | +0.7% | 0.0276 ± 0.0065 | 0.293 | +959.1% |
| nand2_1 A->Y fall | 25 | 0.40 | 10 | 1.25 ± 0.014 | 1.231 | -1.6% | 0.0442 ± 0.01 | 0.0559 | +26.6% |
| nand2_1 A->Y rise | 25 | 0.40 | 10 | 2.725 ± 0.051 | 2.808 | +3.0% | 0.16 ± 0.038 | 0.703 | +338.1% |
| nand2_1 B->Y fall | 25 | 0.40 | 10 | 1.314 ± 0.013 | 1.332 | +1.4% | 0.0398 ± 0.0094 | 0.0605 | +52.2% |
| nand2_1 B->Y rise | 25 | 0.40 | 10 | 2.816 ± 0.035 | 2.874 | +2.1% | 0.112 ± 0.026 | 0.749 | +568.4% |

### Lognormal fits

| delay | temp (C) | VDD (V) | sigma of ln t | median (us) | KS distance |
|---|---|---|---|---|---|
| path fbb rise | 25 | 0.40 | 0.0145 | 5.816 | 0.223 |
| path fbb fall | 25 | 0.40 | 0.0086 | 6.755 | 0.232 |
| path zbb rise | 25 | 0.40 | 0.0305 | 68.11 | 0.170 |
| path zbb fall | 25 | 0.40 | 0.0204 | 81.88 | 0.198 |
| inv_8 A->Y fall | 25 | 0.40 | 0.0047 | 0.6693 | 0.117 |
| inv_8 A->Y rise | 25 | 0.40 | 0.0161 | 1.624 | 0.238 |
| nand2_1 A->Y fall | 25 | 0.40 | 0.0329 | 1.249 | 0.187 |
| nand2_1 A->Y rise | 25 | 0.40 | 0.0578 | 2.721 | 0.254 |
| nand2_1 B->Y fall | 25 | 0.40 | 0.0286 | 1.313 | 0.152 |
| nand2_1 B->Y rise | 25 | 0.40 | 0.0386 | 2.814 | 0.196 |

### Error histograms

Each sample's delay over the model's mean delay at its point, less one; counts per bin, the edge bins holding all beyond.

| delay | below -15% | -15% to -10% | -10% to -5% | -5% to +0% | +0% to +5% | +5% to +10% | +10% to +15% | from +15% |
|---|---|---|---|---|---|---|---|---|
| path fbb rise | 0 | 0 | 0 | 9 | 1 | 0 | 0 | 0 |
| path fbb fall | 0 | 0 | 0 | 9 | 1 | 0 | 0 | 0 |
| path zbb rise | 0 | 0 | 1 | 7 | 2 | 0 | 0 | 0 |
| path zbb fall | 0 | 0 | 1 | 7 | 2 | 0 | 0 | 0 |
| inv_8 A->Y fall | 0 | 0 | 0 | 7 | 3 | 0 | 0 | 0 |
| inv_8 A->Y rise | 0 | 0 | 0 | 8 | 2 | 0 | 0 | 0 |
| nand2_1 A->Y fall | 0 | 0 | 0 | 4 | 5 | 1 | 0 | 0 |
| nand2_1 A->Y rise | 1 | 0 | 1 | 5 | 3 | 0 | 0 | 0 |
| nand2_1 B->Y fall | 0 | 0 | 1 | 6 | 3 | 0 | 0 | 0 |
| nand2_1 B->Y rise | 0 | 1 | 0 | 7 | 2 | 0 | 0 | 0 |

### Library at the reference point

The tt_025C_0v40_fbb library's delay at each table centre beside the typical deck, whose wells follow its own loaded generators.

| arc | output edge | library (us) | typical deck (us) | difference |
|---|---|---|---|---|
| inv_8 A->Y | fall | 0.6689 | 0.6704 | +0.2% |
| inv_8 A->Y | rise | 1.669 | 1.627 | -2.5% |
| nand2_1 A->Y | fall | 1.22 | 1.227 | +0.6% |
| nand2_1 A->Y | rise | 2.836 | 2.767 | -2.4% |
| nand2_1 B->Y | fall | 1.321 | 1.328 | +0.5% |
| nand2_1 B->Y | rise | 2.902 | 2.831 | -2.4% |

### Headline figures at 0.40 V, 25 C

The inverter path on its sample's generators against the same path at zero bias, 10 samples, delay the mean of rise and fall, energy the charge from VDD over both transients beyond the standing current, times VDD. Reported beside the FBB paper's Table I, never judged.

| figure | these samples | FBB paper |
|---|---|---|
| delay_sigma_ratio | 24.2 | 7 to 9 |
| relative_sigma_ratio | 2.03 | - |
| delay_reduction | +91.6% | 63%, 75% |
| energy_increase | -1.0% | 33%, 23% |
| edp_improvement | +91.7% | 23% (-15 to 75 C), 42% (-15 to 45 C) |

### Failures

No sample failed.


### Figures

| figure | value |
|---|---|
| mc_pbb_mean_bias_v | 0.004161 |
| mc_nbb_mean_bias_v | 0.001029 |
| mc_delay_mean_pct | 3.036 |
| mc_delay_sigma_pct | 1068 |
| mc_reduced_load_mv | 6.839 |
| mc_failed_samples | 0 |


## Mismatch (tt_mm section)

50 sample decks, seeds 1000 to 1049; 0 of them carry the inverter path and the reference arcs. The generators are loaded with the mapped adder's wells as one cell an input state (6.84 mV from the whole adder at the typical corner, against 10 mV).

### Mean bias

The sampled mean of V_BSP and V_BSN with its standard error, beside eq. 11 and 12 with the typical deck's V_th0 and forced on and off levels, and the spread of the sensing device combined with the sink's, both from the samples' own sweeps, as every device draws on its own. The share applied counts the samples whose V_N2 lies on the applied side. The bound is 0.05 V.

| network | temp (C) | VDD (V) | samples | sampled (V) | predicted (V) | error (V) | spread (mV) | share applied | within |
|---|---|---|---|---|---|---|---|---|---|
| PBB | 25 | 0.30 | 50 | 0.2918 ± 0.0060 | 0.2974 | +0.0056 | 13.80 | 0.980 | yes |
| PBB | 25 | 0.40 | 50 | 0.3315 ± 0.0207 | 0.3265 | -0.0050 | 13.80 | 0.840 | yes |
| PBB | 25 | 0.50 | 50 | 0.0277 ± 0.0157 | 0.0175 | -0.0101 | 13.80 | 0.040 | yes |
| PBB | 25 | 0.60 | 50 | 0.0000 ± 0.0000 | 0.0000 | +0.0000 | 13.80 | 0.000 | yes |
| PBB | 25 | 0.80 | 50 | 0.0000 ± 0.0000 | 0.0000 | +0.0000 | 13.80 | 0.000 | yes |
| NBB | 25 | 0.30 | 50 | 0.2886 ± 0.0059 | 0.2875 | -0.0011 | 37.06 | 0.980 | yes |
| NBB | 25 | 0.40 | 50 | 0.2985 ± 0.0240 | 0.2801 | -0.0184 | 37.06 | 0.760 | yes |
| NBB | 25 | 0.50 | 50 | 0.0984 ± 0.0279 | 0.0889 | -0.0095 | 37.06 | 0.200 | yes |
| NBB | 25 | 0.60 | 50 | 0.0114 ± 0.0114 | 0.0049 | -0.0065 | 37.06 | 0.020 | yes |
| NBB | 25 | 0.80 | 50 | 0.0000 ± 0.0000 | 0.0000 | +0.0000 | 37.07 | 0.000 | yes |

The same mean counted a second way: the share of samples whose V_N2 lies on the applied side of VDD/2, times the forced on level, plus the off level for the rest.

| network | temp (C) | VDD (V) | sampled mean (V) | by the count (V) | difference (V) |
|---|---|---|---|---|---|
| PBB | 25 | 0.30 | 0.2918 | 0.2919 | +0.0001 |
| PBB | 25 | 0.40 | 0.3315 | 0.3323 | +0.0008 |
| PBB | 25 | 0.50 | 0.0277 | 0.0196 | -0.0081 |
| PBB | 25 | 0.60 | 0.0000 | 0.0000 | +0.0000 |
| PBB | 25 | 0.80 | 0.0000 | 0.0000 | +0.0000 |
| NBB | 25 | 0.30 | 0.2886 | 0.2886 | +0.0000 |
| NBB | 25 | 0.40 | 0.2985 | 0.2984 | -0.0001 |
| NBB | 25 | 0.50 | 0.0984 | 0.0972 | -0.0012 |
| NBB | 25 | 0.60 | 0.0114 | 0.0113 | -0.0001 |
| NBB | 25 | 0.80 | 0.0000 | 0.0000 | -0.0000 |

### Threshold shifts

Each sample's threshold less the typical one, fitted over the typical window at VDS = 0.2 V.

| device | temp (C) | mean (mV) | sigma (mV) |
|---|---|---|---|
| PBB M_A2 | 25 | -3.91 | 13.75 |
| PBB M_B2 | 25 | +0.38 | 1.46 |
| NBB M_A2 | 25 | -5.85 | 36.85 |
| NBB M_B2 | 25 | +0.08 | 3.93 |

### Failures

No sample failed.


### Figures

| figure | value |
|---|---|
| mc_mismatch_pbb_mean_bias_v | 0.01014 |
| mc_mismatch_nbb_mean_bias_v | 0.01838 |
| mc_mismatch_reduced_load_mv | 6.839 |
| mc_mismatch_failed_samples | 0 |
