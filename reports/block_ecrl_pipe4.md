# Block: ecrl_pipe4

Written by `python -m rovecrl.block block/ecrl_pipe4.v`; numbers from build/block/ecrl_pipe4/block.json.

## Place and route (plain OpenROAD, site rovecrl_site 0.48 x 5.04 um)

| figure | value |
|---|---|
| die | 10.56 x 22.68 um = 239.5 um^2 |
| core | (1.44, 1.26) to (9.12, 21.42) um, 154.8 um^2 |
| rows | 4, one per phase in use, R0/MX alternating, 16 sites each |
| cells | 4 (ecrl_buf) + 24 fill_1 |
| routed wire length | 86 um (Metal2-Metal4) |
| detailed-route violations | 0 |
| power-clock NDR width | 0.3 um |

| row | phase | orient | instances (x um) |
|---|---|---|---|
| 1 | 1 | R0 | s1 (2.88) |
| 2 | 2 | MX | s2 (2.88) |
| 3 | 3 | R0 | s3 (2.88) |
| 4 | 4 | MX | s4 (2.88) |

## Parasitics (OpenRCX, the kit's rules of each corner's RC corner)

| corner | RC | rules | nets | total C (fF) |
|---|---|---|---|---|
| tt | nom | ihp-sg13g2.nom.magic.rules | 14 | 26.94 |
| ss | max | ihp-sg13g2.max.magic.rules | 14 | 29.93 |

## DRC and LVS

- kit DRC (run_drc.py --no_density) on ecrl_pipe4.gds: 0 violations
- NW.b1 (1.8 um) between the NWells of different rows (phases): 0 violations
- kit LVS (deep) against ecrl_pipe4.cdl (from the netlist): PASS; ports equal: IN, INB, OUT, OUTB, PCLK1, PCLK2, PCLK3, PCLK4, VSS

## Static timing (OpenSTA: corner Liberty + OpenRCX SPEF + rovecrl.sdc)

| corner | MHz | errors | warnings | worst setup slack (ns) | worst hold slack (ns) | paths (max/min) | clean |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0 | 0 | 249.5 | 750 | 10/10 | yes |
| tt | 10 | 0 | 0 | 23.93 | 75.06 | 10/10 | yes |
| tt | 100 | 0 | 0 | 1.647 | 6.738 | 10/10 | yes |
| ss | 1 | 0 | 0 | 249 | 750.4 | 10/10 | yes |
| ss | 10 | 0 | 0 | 22.7 | 75.44 | 10/10 | yes |
| ss | 100 | 0 | 0 | 1.428 | 6.344 | 10/10 | yes |

## Simulation of the extracted block (Magic, 90 capacitors)

rovecrl.bench against the cells' Verilog models, 20 cycles, 6 fF on every output port.

| corner | MHz | pass | fails | worst high / peak | worst low / peak | E per instance per cycle (fJ) |
|---|---|---|---|---|---|---|
| tt | 1 | yes | 0 | 1 | 7.955e-06 | 1.917 |
| tt | 10 | yes | 0 | 0.9999 | 0.001307 | 2.867 |
| tt | 100 | yes | 0 | 0.9988 | 0.00146 | 3.747 |
| ss | 1 | yes | 0 | 1 | 2.496e-05 | 1.176 |
| ss | 10 | yes | 0 | 0.9998 | 0.00197 | 2.095 |
| ss | 100 | yes | 0 | 0.9982 | -3.052e-05 | 3.404 |

## Power (OpenSTA report_power against the extracted block in ngspice)

OpenSTA: the corner's Liberty, OpenRCX SPEF and rovecrl.sdc, with the activity (VCD) of the bench's Verilog-model run stretched to the real period (rovecrl.power). ngspice: the net energy of the power-clock sources per cycle x frequency, the same stimulus. Gate: within 15 % at the corners paired with the nominal RC (ngspice runs on Magic's nominal extraction); the others are reported only.

| corner | MHz | internal (nW) | switching (nW) | leakage (nW) | OpenSTA (nW) | ngspice (nW) | OpenSTA / ngspice | within |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 8.005 | 0 | 0.1005 | 8.105 | 7.668 | 1.057 | yes |
| tt | 10 | 109.3 | 0 | 0.1005 | 109.4 | 114.7 | 0.9536 | yes |
| tt | 100 | 1458 | 0 | 0.1005 | 1458 | 1499 | 0.9727 | yes |
| ss | 1 | 4.901 | 0 | 0.4027 | 5.303 | 4.703 | 1.128 | not gated |
| ss | 10 | 84.55 | 0 | 0.4027 | 84.95 | 83.8 | 1.014 | not gated |
| ss | 100 | 1389 | 0 | 0.4027 | 1390 | 1362 | 1.021 | not gated |

Verdict: clean.
