# Energy: ECRL cells against sg13g2_dfrbp_1

Written by `python -m rovecrl.reports` (`make`); do not edit by hand.

- ECRL: each cell in a 4-stage chain of itself (rovecrl.netlist.chain) on its Magic extraction, ideal trapezoid power clocks (quarter-period ramp, hold, ramp, wait) at the corner's supply, 2 fF on every output rail; energy = net (delivered - returned) of the four power-clock sources over whole cycles / (stages x cycles). Data: ideal dual-rail sources into the first stage; every stage is compared with the Verilog model in every cycle.
- 40 cycles per run, the first 2 left out of the energy (38 counted); random data (activity 0.5), seed 1; max step T/200.
- dfrbp_1: kit netlist, its clock through sg13g2_buf_1 on its own supply, Q with 2 fF, RESET_B high, input edges 100 ps, one data bit per clock.
- Corners: tt = mos_tt 1.20 V 25 C; ss = mos_ss 1.08 V 125 C.

| cell | corner | rate | ECRL fJ/stage/cycle | ECRL data fJ/cycle | ECRL pass | dfrbp VDD fJ | dfrbp clock-buffer fJ | dfrbp total fJ | dfrbp pass | dfrbp / ECRL |
|---|---|---|---|---|---|---|---|---|---|---|
| ecrl_buf | tt | 10 MHz | 2.216 | 0.06433 | yes | 37.73 | 16.34 | 54.07 | yes | 24.4 |
| ecrl_buf | tt | 100 MHz | 2.862 | 0.1005 | yes | 38.54 | 16.09 | 54.63 | yes | 19.09 |
| ecrl_buf | ss | 10 MHz | 1.501 | 0.05134 | yes | 30.91 | 13.02 | 43.93 | yes | 29.27 |
| ecrl_buf | ss | 100 MHz | 2.437 | 0.09055 | yes | 30.26 | 12.91 | 43.17 | yes | 17.71 |

ECRL energy per phase (fJ/cycle, stages 1..4; stage 1 has ideal inputs, stage 4 no next stage):

- ecrl_buf tt 10 MHz: 0.7786, 3.029, 3.18, 1.875
- ecrl_buf tt 100 MHz: 1.673, 3.501, 3.693, 2.582
- ecrl_buf ss 10 MHz: 0.779, 1.937, 2.043, 1.244
- ecrl_buf ss 100 MHz: 1.672, 2.938, 3.009, 2.131
