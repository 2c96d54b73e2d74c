# Energy: ECRL cells against sg13g2_dfrbp_1

Written by `python -m rovecrl.reports` (`make`); do not edit by hand.

- ECRL: each cell in a 4-stage chain of itself (rovecrl.netlist.chain) on its Magic extraction, ideal trapezoid power clocks (quarter-period ramp, hold, ramp, wait) at the corner's supply, 2 fF on every output rail. Data into stage 1 as a real ECRL stage gives it: a rail that carries 1 in a cycle is the trapezoid of the previous phase's power clock in that cycle (it rises in the quarter before stage 1's clock rises and falls while that clock holds), a rail that carries 0 stays at 0 V. Every stage is compared with the Verilog model in every cycle.
- ECRL fJ/stage/cycle (the headline): an inner stage's energy, the mean of stages 2 and 3, which are fed by an ECRL stage and loaded by one (stage 1 is fed by the sources, stage 4 drives only its rail loads); a stage's energy is the net (delivered - returned) energy of its power-clock source over whole cycles. Every stage's figure is listed below the tables.
- Data activity a: the probability that a bit differs from the one before (rovecrl.bench.bits, seed 1); in the counted cycles exactly round(a x 38) bits differ. Two column groups: a = 0.5, a = 0.1. The dfrbp_1's D carries the same bits as the chain's first input pair.
- 40 cycles per run, the first 2 left out of the energy (38 counted); max step T/200.
- dfrbp_1: kit netlist, its clock through sg13g2_buf_1 on its own supply, Q with 2 fF, RESET_B high, input edges 100 ps, one data bit per clock; its energy: its supply plus the clock buffer's supply.
- Corners: tt = mos_tt 1.20 V 25 C; ss = mos_ss 1.08 V 125 C.

| cell | corner | rate | a 0.5: ECRL fJ/stage/cycle | a 0.5: dfrbp fJ/cycle | a 0.5: dfrbp / ECRL | a 0.1: ECRL fJ/stage/cycle | a 0.1: dfrbp fJ/cycle | a 0.1: dfrbp / ECRL |
|---|---|---|---|---|---|---|---|---|
| ecrl_buf | tt | 10 MHz | 2.641 | 50.3 | 19.04 | 0.916 | 39.32 | 42.93 |
| ecrl_buf | tt | 100 MHz | 3.088 | 50.65 | 16.4 | 1.255 | 39.01 | 31.08 |
| ecrl_buf | ss | 10 MHz | 1.725 | 40.86 | 23.69 | 0.7013 | 31.89 | 45.47 |
| ecrl_buf | ss | 100 MHz | 2.55 | 40.07 | 15.72 | 1.131 | 30.96 | 27.38 |

Every run: the activity the counted cycles realise, the chain's mean over all 4 stages, the net energy of the data sources (what stage 1's inputs take from a previous stage; below 0 they give back more than they take), the dfrbp_1's two supplies.

| cell | corner | rate | activity | realised | ECRL chain mean fJ/stage/cycle | ECRL data fJ/cycle | ECRL pass | dfrbp supply fJ | dfrbp clock-buffer fJ | dfrbp total fJ | dfrbp pass |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ecrl_buf | tt | 10 MHz | 0.5 | 0.5 | 2.366 | -0.04366 | yes | 33.96 | 16.34 | 50.3 | yes |
| ecrl_buf | tt | 10 MHz | 0.1 | 0.1053 | 0.8469 | -0.05399 | yes | 22.98 | 16.34 | 39.32 | yes |
| ecrl_buf | tt | 100 MHz | 0.5 | 0.5 | 2.819 | -0.03899 | yes | 34.55 | 16.09 | 50.65 | yes |
| ecrl_buf | tt | 100 MHz | 0.1 | 0.1053 | 1.16 | -0.06031 | yes | 22.91 | 16.09 | 39.01 | yes |
| ecrl_buf | ss | 10 MHz | 0.5 | 0.5 | 1.553 | -0.03372 | yes | 27.83 | 13.02 | 40.86 | yes |
| ecrl_buf | ss | 10 MHz | 0.1 | 0.1053 | 0.6521 | -0.04315 | yes | 18.87 | 13.02 | 31.89 | yes |
| ecrl_buf | ss | 100 MHz | 0.5 | 0.5 | 2.335 | -0.02597 | yes | 27.15 | 12.91 | 40.07 | yes |
| ecrl_buf | ss | 100 MHz | 0.1 | 0.1053 | 1.043 | -0.04732 | yes | 18.04 | 12.91 | 30.96 | yes |

ECRL energy per stage (fJ/cycle, stages 1..4, stage k on phase k; the headline is the mean of stages 2 and 3):

- ecrl_buf tt 10 MHz a 0.5: 2.602, 2.645, 2.638, 1.58
- ecrl_buf tt 10 MHz a 0.1: 0.9124, 0.9186, 0.9133, 0.6434
- ecrl_buf tt 100 MHz a 0.5: 2.926, 3.064, 3.111, 2.173
- ecrl_buf tt 100 MHz a 0.1: 1.226, 1.253, 1.257, 0.902
- ecrl_buf ss 10 MHz a 0.5: 1.694, 1.727, 1.723, 1.068
- ecrl_buf ss 10 MHz a 0.1: 0.6974, 0.703, 0.6996, 0.5084
- ecrl_buf ss 100 MHz a 0.5: 2.433, 2.541, 2.558, 1.807
- ecrl_buf ss 100 MHz a 0.1: 1.103, 1.13, 1.131, 0.8067
