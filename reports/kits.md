# Body-bias generators of two kits

The section below is build/report/kits.md as `ridge-bias compare-kits` wrote it in a clean clone of commit 506a177, whose build held the SG13G2 generator study of `ridge-bias --jobs 3 generator --kit sg13g2` on commit 18ca76f in the same clone (reports/generator_sg13g2.md) and the sky130 generator study of the clean run of `bash .ci/run` on commit 215192f (`ridge-bias --jobs 2 ci`: the loaded and unloaded sweeps at -15, 25 and 75 C and CI's settling runs). The sky130 generator's decks render the same on both commits. reports/kits.svg is the figure of the same run.

## The two kits side by side

Both generators are loaded by the wells of rtl/ks8.v mapped onto each kit's own cells, from `ridge-bias compare-kits` on the generator studies of this build. A transition is the supply in V at which each output falls through half of VDD, the bias being applied below it; '-' is an output that does not cross from 0.30 to 0.80 V. Every temperature lies inside each kit's model range.

| temperature | sky130 V_BSP | sg13g2 V_BSP | sky130 V_BSN | sg13g2 V_BSN |
|---|---|---|---|---|
| -15 C | 0.615 | 0.445 | 0.445 | 0.625 |
| 25 C | 0.445 | 0.444 | 0.452 | 0.484 |
| 75 C | - | 0.335 | 0.445 | 0.505 |

Loaded outputs at 0.40 V and 25 C, and the latest time over the power-ups to 0.30 V at -15, 25, 75 C for each output to stay within 10 mV of its level.

| kit | V_BSP | V_BSN | V_BSP settles | V_BSN settles | power-ups that never settle |
|---|---|---|---|---|---|
| sky130 | 0.389 V | 0.393 V | 1.99 s | 0.107 s | none |
| sg13g2 | 0.400 V | 0.400 V | 0.000784 s | 7.97e-06 s | none |

reports/kits.svg plots both kits' loaded V_BSP and V_BSN against VDD at -15, 25 and 75 C.
