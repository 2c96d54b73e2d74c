# Trigger generators: the cell bench

Written by `python -m rovecrl.reports` (`make`) from each generator's sign-off (`python -m rovecrl.trigbench CELL`: build/<cell>/trigbench.json); do not edit by hand.

- Bench (rovecrl.trigbench): the generator's netlist (its Magic extraction where it has one, else its schematic), ideal trapezoid power clocks (quarter-period ramp, hold, ramp, wait): its power clock, each clock_in pin its phase after it; the DC supply at the corner's voltage.
- The enable: a full-swing source (0 V to the supply), one value a cycle, changing in the middle of the enable-window clock's wait with a 0.25 ns ramp (the Liberty's smallest data transition: the enable of a static gate; a slow edge adds a crowbar in the generator's static input stage that these figures do not hold). 18 cycles, the first 2 left out (16 counted): rovecrl.bench.bits at activity 0.5 from the first seed at or after 1 whose counted cycles are half pulsing and half blocked and hold a run of 4 or more and a single cycle of each kind (seed 8).
- Load: 8 x ecrl_dffn_6t (library.toml [energy] trigger_load, its schematic) on the pulsing rail (their trigger pin), their power clock a source of its own with the generator's power-clock waveform, fixed-seed data of their own shaped as a previous ECRL stage drives it, 2 fF on each of their output rails; 2 fF on every trigger_out rail. A complement rail carries its 2 fF only: what the holding flip-flop of a later issue puts there is not known yet.
- Checks, every cycle after the first: every trigger_out rail against the cell's Verilog model in iverilog (a 1 crosses 50 % of the supply within the rise clock's ramp up and stays above it to the ramp's end; a 0 stays at most 5 % through the ramp up and the hold); every flip-flop written in a pulsing cycle (its value and the swing gate at mid-hold) and keeping its value in a blocked one. The bench verdict is the model comparison and the writes; held values lost are listed apart (the load holds by residue alone).
- Energy per cycle: delivered minus returned by each of the cell's sources over a cycle window of one period of the enable-window clock, from its rise 0.25 of a period before the power clock's ramp up; the enable's change to the next cycle's value (in the window's last eighth) counts with the cycle it leaves. 'held low' / 'held high': the steady cycles (the enable the same before, in and after the cycle); 'per change': what the cycles around a change of the enable cost above the steady ones, per change (an ECRL output's residue, the charge on the load, is thrown away when the other rail pulses next); 'mean': over all counted cycles (activity 0.5, half of each kind). A figure below 0: the source took back more than it gave in those windows (charge an edge of the enable or of another clock pushes into it through gate capacitance); the mean is the cell's. The enable's source and the loads' clock and data sources are not the cell's; the loads' clock is listed apart.
- Corners: tt = mos_tt 1.20 V 25 C; ss = mos_ss 1.08 V 125 C.

## ecrl_trig

trigger generator: static gates on the DC VDD (the NOR of EN and PCLK4 through a NAND) open a pass device from PCLK1 to NEGTRIGG.

- Netlist: extraction (build/ecrl_trig/ecrl_trig.ext.spice); area: 75 um^2.
- Pulse: NEGTRIGG rises with PCLK1's ramp up and falls with PCLK4's fall (clamped); EN held against PCLK4.

Energy per cycle (fJ):

| corner | rate | cycles | VDD | PCLK1 | PCLK4 | total |
|---|---|---|---|---|---|---|
| tt | 1 MHz | EN held 0, pulsing | 95.68 | 13.67 | 0.03643 | 109.4 |
| tt | 1 MHz | EN held 1, blocked | 0.1566 | 0.0878 | -0.06278 | 0.1816 |
| tt | 1 MHz | per change of EN | 2.425 | 0.05705 | -0.05228 | 2.43 |
| tt | 1 MHz | mean at activity 0.5 | 48.98 | 6.902 | -0.03604 | 55.85 |
| tt | 10 MHz | EN held 0, pulsing | 30.99 | 13.9 | 1.024 | 45.91 |
| tt | 10 MHz | EN held 1, blocked | 0.04691 | 0.08179 | -0.04056 | 0.08814 |
| tt | 10 MHz | per change of EN | 2.474 | 0.03468 | -0.05152 | 2.457 |
| tt | 10 MHz | mean at activity 0.5 | 16.6 | 7.004 | 0.4691 | 24.08 |
| tt | 100 MHz | EN held 0, pulsing | 23.33 | 7.603 | 2.091 | 33.03 |
| tt | 100 MHz | EN held 1, blocked | 0.02483 | 0.08199 | 0.1624 | 0.2692 |
| tt | 100 MHz | per change of EN | 2.426 | 0.1096 | 0.4061 | 2.942 |
| tt | 100 MHz | mean at activity 0.5 | 12.74 | 3.89 | 1.305 | 17.93 |
| ss | 1 MHz | EN held 0, pulsing | 50.26 | 10.47 | 0.1194 | 60.85 |
| ss | 1 MHz | EN held 1, blocked | 0.426 | 0.09999 | -0.05118 | 0.4748 |
| ss | 1 MHz | per change of EN | 1.95 | 0.07111 | -0.04025 | 1.981 |
| ss | 1 MHz | mean at activity 0.5 | 26.2 | 5.317 | 0.01649 | 31.53 |
| ss | 10 MHz | EN held 0, pulsing | 21.48 | 10.89 | 1.109 | 33.48 |
| ss | 10 MHz | EN held 1, blocked | 0.06694 | 0.0692 | -0.02831 | 0.1078 |
| ss | 10 MHz | per change of EN | 2.014 | 0.03918 | -0.04312 | 2.01 |
| ss | 10 MHz | mean at activity 0.5 | 11.66 | 5.495 | 0.5217 | 17.67 |
| ss | 100 MHz | EN held 0, pulsing | 16.58 | 4.87 | 0.8678 | 22.32 |
| ss | 100 MHz | EN held 1, blocked | 0.02328 | 0.06711 | 0.1762 | 0.2666 |
| ss | 100 MHz | per change of EN | 1.997 | 0.9901 | 0.8939 | 3.881 |
| ss | 100 MHz | mean at activity 0.5 | 9.176 | 2.902 | 0.9131 | 12.99 |

Levels and checks:

| corner | rate | bench | NEGTRIGG peak to mid-hold (V) | peak / supply (%) | NEGTRIGG max in blocked cycles (% supply) | in quarter | NEGTRIGG max in PCLK1's wait (% supply) | after a cycle | flip-flops written | held values lost | loads' clock fJ/cycle |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 MHz | pass | 1.2 | 100 | 0.01905 | wait | 0.01958 | pulsing | yes | 0 of 64 | 79.95 |
| tt | 10 MHz | pass | 1.2 | 100 | 0.1071 | wait | 0.1158 | pulsing | yes | 0 of 64 | 59.96 |
| tt | 100 MHz | pass | 1.2 | 100 | 0.2003 | ramp_up | 0.1455 | pulsing | yes | 0 of 64 | 55.45 |
| ss | 1 MHz | pass | 1.08 | 100 | 0.02935 | wait | 0.0306 | pulsing | yes | 6 of 64 | 19.67 |
| ss | 10 MHz | pass | 1.08 | 100 | 0.1087 | wait | 0.1165 | pulsing | yes | 0 of 64 | 40.95 |
| ss | 100 MHz | pass | 1.08 | 99.99 | 0.3093 | ramp_up | 2.222 | pulsing | yes | 0 of 64 | 50.98 |

## ecrl_trig_a

adiabatic trigger generator: ECRL gate on PCLK1, pull-downs EN (ENB) in series with PCLK4.

- Netlist: extraction (build/ecrl_trig_a/ecrl_trig_a.ext.spice); area: 41.13 um^2.
- Pulse: NEGTRIGG rises with PCLK1's ramp up and falls with PCLK1's ramp down (its charge returns); EN held against PCLK4. NEGTRIGGB: the complement, 2 fF.

Energy per cycle (fJ):

| corner | rate | cycles | VDD | PCLK1 | PCLK4 | total |
|---|---|---|---|---|---|---|
| tt | 1 MHz | EN held 0, pulsing | 0.1246 | 1.629 | -0.4114 | 1.342 |
| tt | 1 MHz | EN held 1, blocked | 7.060e-04 | 0.7075 | -0.396 | 0.3122 |
| tt | 1 MHz | per change of EN | 3.048 | 1.65 | -0.2167 | 4.481 |
| tt | 1 MHz | mean at activity 0.5 | 1.396 | 1.89 | -0.4985 | 2.787 |
| tt | 10 MHz | EN held 0, pulsing | 0.01243 | 2.409 | -0.3908 | 2.031 |
| tt | 10 MHz | EN held 1, blocked | 4.197e-05 | 0.6721 | -0.3529 | 0.3192 |
| tt | 10 MHz | per change of EN | 3.114 | 2.545 | -0.2621 | 5.397 |
| tt | 10 MHz | mean at activity 0.5 | 1.369 | 2.654 | -0.4865 | 3.536 |
| tt | 100 MHz | EN held 0, pulsing | 0.001243 | 5.798 | -0.3441 | 5.455 |
| tt | 100 MHz | EN held 1, blocked | -6.794e-06 | 0.7592 | -0.3132 | 0.446 |
| tt | 100 MHz | per change of EN | 3.025 | 5.048 | -0.2843 | 7.789 |
| tt | 100 MHz | mean at activity 0.5 | 1.324 | 5.487 | -0.453 | 6.358 |
| ss | 1 MHz | EN held 0, pulsing | 0.854 | 1.433 | -0.3208 | 1.966 |
| ss | 1 MHz | EN held 1, blocked | 0.04799 | 0.6445 | -0.3195 | 0.373 |
| ss | 1 MHz | per change of EN | 2.809 | 1.409 | -0.1558 | 4.061 |
| ss | 1 MHz | mean at activity 0.5 | 1.68 | 1.655 | -0.3883 | 2.946 |
| ss | 10 MHz | EN held 0, pulsing | 0.08537 | 2.25 | -0.2947 | 2.041 |
| ss | 10 MHz | EN held 1, blocked | 0.004781 | 0.5788 | -0.2746 | 0.309 |
| ss | 10 MHz | per change of EN | 2.583 | 2.383 | -0.2012 | 4.764 |
| ss | 10 MHz | mean at activity 0.5 | 1.175 | 2.457 | -0.3726 | 3.259 |
| ss | 100 MHz | EN held 0, pulsing | 0.008537 | 5.386 | -0.2487 | 5.146 |
| ss | 100 MHz | EN held 1, blocked | 4.703e-04 | 0.6758 | -0.2366 | 0.4397 |
| ss | 100 MHz | per change of EN | 2.489 | 5.064 | -0.2096 | 7.344 |
| ss | 100 MHz | mean at activity 0.5 | 1.093 | 5.247 | -0.3344 | 6.006 |

Levels and checks:

| corner | rate | bench | NEGTRIGG peak to mid-hold (V) | peak / supply (%) | NEGTRIGG max in blocked cycles (% supply) | in quarter | NEGTRIGG max in PCLK1's wait (% supply) | after a cycle | flip-flops written | held values lost | loads' clock fJ/cycle |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1 MHz | pass | 1.2 | 100 | 0.02005 | wait | 13.2 | pulsing | yes | 3 of 64 | 50.83 |
| tt | 10 MHz | pass | 1.2 | 100 | 0.2106 | ramp_up | 15.08 | pulsing | yes | 0 of 64 | 37 |
| tt | 100 MHz | pass | 1.199 | 99.95 | 2.009 | ramp_up | 21.22 | pulsing | yes | 0 of 64 | 49.83 |
| ss | 1 MHz | pass | 1.08 | 100 | 0.04803 | wait | 12.8 | pulsing | yes | 9 of 64 | 12.75 |
| ss | 10 MHz | pass | 1.08 | 100 | 0.2859 | ramp_up | 16.32 | pulsing | yes | 0 of 64 | 24.54 |
| ss | 100 MHz | pass | 1.079 | 99.9 | 2.75 | ramp_up | 24.63 | pulsing | yes | 0 of 64 | 52.1 |

## Targets (each generator's cell.toml [targets]; a miss is a row of UNMET.md)

| generator | target | measured | met |
|---|---|---|---|
| ecrl_trig | <= 100 fJ per cycle at 1 MHz tt, enable held low or high | 109.4 fJ | NO |
| ecrl_trig | <= 20 fJ per cycle at 10 MHz tt, enable held low or high | 45.91 fJ | NO |
| ecrl_trig | correct at every sign-off point and ss 100 MHz | passes everywhere | yes |
| ecrl_trig_a | <= 3 fJ per cycle at 1 MHz tt, enable held low or high | 1.342 fJ | yes |
| ecrl_trig_a | <= 3 fJ per cycle at 10 MHz tt, enable held low or high | 2.031 fJ | yes |
| ecrl_trig_a | <= 3 fJ per cycle at 100 MHz tt, enable held low or high | 5.455 fJ | NO |
| ecrl_trig_a | correct at every sign-off point and ss 100 MHz | passes everywhere | yes |
