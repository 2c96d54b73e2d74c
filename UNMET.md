# Figures not yet met

One row a figure; CI prints this file at the end of every run. No release while
a row stands. Written by `python -m rovecrl.reports` from what the build measured;
CI holds the committed file against it.

| figure | measured | why it is not met yet |
|---|---|---|
| ECRL sequential energy against sg13g2_dfrbp_1 | ecrl_buf inner stage only: 2.641 and 0.916 fJ/stage/cycle at activity 0.5 and 0.1 (tt, 10 MHz, extracted) against 50.3 and 39.32 fJ/cycle for dfrbp_1 (reports/energy.md) | no ECRL D flip-flop or trigger generator yet, and the four-phase sources are ideal: the power-clock generator's own loss is not counted, so the question "do ECRL sequential cells earn their area" is still open |
