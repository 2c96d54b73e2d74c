# Figures not yet met

One row a figure; CI prints this file at the end of every run. No release while
a row stands. Written by `python -m rovecrl.reports` from what the build measured;
CI holds the committed file against it.

| figure | measured | why it is not met yet |
|---|---|---|
| ECRL sequential energy against sg13g2_dfrbp_1 | ecrl_buf stage only: 2.216 fJ/stage/cycle (tt, 10 MHz, extracted) against 54.07 fJ/cycle for dfrbp_1 (reports/energy.md) | no ECRL D flip-flop or trigger generator yet, and the four-phase sources are ideal: the power-clock generator's own loss is not counted, so the question "do ECRL sequential cells earn their area" is still open |
