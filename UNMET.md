# Figures not yet met

One row a figure; CI prints this file at the end of every run. No release while
a row stands. Written by `python -m rovecrl.reports` from what the build measured;
CI holds the committed file against it.

| figure | measured | why it is not met yet |
|---|---|---|
| ecrl_trig: <= 100 fJ per cycle at 1 MHz tt, enable held low or high | 109.4 fJ per cycle (reports/triggers.md) | with the enable held low each cycle pays the NAND's crowbar while PCLK4 ramps slowly (its PCLK4 PMOS is 0.30/4.21; longer costs more chain switching) and the clamp dumps the full-swing pulse and its load; held high, it costs under 1 fJ: the mean at enable activity 0.5 is half |
| ecrl_trig: <= 20 fJ per cycle at 10 MHz tt, enable held low or high | 45.91 fJ per cycle (reports/triggers.md) | with the enable held low each cycle pays the NAND's crowbar while PCLK4 ramps slowly (its PCLK4 PMOS is 0.30/4.21; longer costs more chain switching) and the clamp dumps the full-swing pulse and its load; held high, it costs under 1 fJ: the mean at enable activity 0.5 is half |
| ecrl_trig_a: <= 3 fJ per cycle at 100 MHz tt, enable held low or high | 5.455 fJ per cycle (reports/triggers.md) | at 100 MHz the eight flip-flops' trigger gates (about 20 fF) charge through a minimum PMOS within a 2.5 ns ramp; wider PMOS add their own capacitance and cost as much (sizing study) |
| CI within 60 minutes on 2 cores | 147 CPU-minutes for a clean make check, at least 73.5 minutes on 2 cores (library.toml [measured]) | the trigger generators' constraint searches take most of it, once in the characterizer and again in the independent re-simulation; on 8 cores it runs in about half an hour |
| ECRL sequential energy against sg13g2_dfrbp_1 | ecrl_buf inner stage only: 2.641 and 0.916 fJ/stage/cycle at activity 0.5 and 0.1 (tt, 10 MHz, extracted) against 50.3 and 39.32 fJ/cycle for dfrbp_1 (reports/energy.md) | no ECRL D flip-flop yet (the trigger generators: reports/triggers.md), and the four-phase sources are ideal: the power-clock generator's own loss is not counted, so the question "do ECRL sequential cells earn their area" is still open |
