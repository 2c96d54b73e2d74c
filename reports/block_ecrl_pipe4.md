# Block: ecrl_pipe4

Written by `python -m rovecrl.block block/ecrl_pipe4.v`; numbers from build/block/ecrl_pipe4/block.json.

## Place and route (plain OpenROAD, site rovecrl_site 0.48 x 5.04 um)

| figure | value |
|---|---|
| die | 26.88 x 22.68 um = 609.6 um^2 |
| core | (1.44, 1.26) to (25.44, 21.42) um, 483.8 um^2 |
| rows | 4, one per phase in use, R0/MX alternating, 50 sites each |
| cells | 7 (ecrl_buf, ecrl_trig, ecrl_trig_a, tap_1) + 106 fill_1 |
| routed wire length | 178 um (Metal2-Metal4) |
| detailed-route violations | 0 |
| power-clock NDR width | 0.3 um |

| row | phase | orient | instances (x um) |
|---|---|---|---|
| 1 | 1 | R0 | s1 (2.88), g1 (9.12) |
| 2 | 2 | MX | s2 (6.72), t2 (17.28) |
| 3 | 3 | R0 | s3 (5.28), g3 (13.44) |
| 4 | 4 | MX | s4 (11.04) |

## Parasitics (OpenRCX, the kit's rules of each corner's RC corner)

| corner | RC | rules | nets | total C (fF) |
|---|---|---|---|---|
| tt | nom | ihp-sg13g2.nom.magic.rules | 20 | 30.54 |
| ss | max | ihp-sg13g2.max.magic.rules | 20 | 34.1 |

## DRC and LVS

- kit DRC (run_drc.py --no_density) on ecrl_pipe4.gds: 0 violations
- NW.b1 (1.8 um) between the NWells of different rows (phases): 0 violations
- kit LVS (deep) against ecrl_pipe4.cdl (from the netlist): PASS; ports equal: EN1, EN3, IN, INB, OUT, OUTB, PCLK1, PCLK2, PCLK3, PCLK4, TRIG1, TRIG3, TRIG3B, VDD, VSS

## Static timing (OpenSTA: corner Liberty + OpenRCX SPEF + rovecrl.sdc)

| corner | MHz | errors | warnings | worst setup slack (ns) | worst hold slack (ns) | paths (max/min) | clean |
|---|---|---|---|---|---|---|---|
| tt | 1 | 0 | 7 | 249.4 | 32.97 | 15/15 | yes |
| tt | 10 | 0 | 7 | 11.16 | 6.096 | 15/15 | yes |
| tt | 100 | 0 | 7 | 0.9341 | 1.347 | 15/15 | yes |
| ss | 1 | 0 | 7 | 248.9 | 34.86 | 15/15 | yes |
| ss | 10 | 0 | 7 | 12.32 | 6.188 | 15/15 | yes |
| ss | 100 | 0 | 7 | 1.011 | 1.555 | 15/15 | yes |

## Simulation of the extracted block (Magic, 297 capacitors)

rovecrl.bench against the cells' Verilog models, 20 cycles, 6 fF on every output port.

| corner | MHz | pass | fails | worst high / peak | worst low / peak | E per instance per cycle (fJ) |
|---|---|---|---|---|---|---|
| tt | 1 | yes | 0 | 1 | 6.722e-06 | 11.35 |
| tt | 10 | yes | 0 | 0.9999 | 9.127e-04 | 5.888 |
| tt | 100 | yes | 0 | 0.9993 | 0.002285 | 5.841 |
| ss | 1 | yes | 0 | 1 | 2.045e-05 | 6.473 |
| ss | 10 | yes | 0 | 0.9999 | 0.002205 | 4.335 |
| ss | 100 | yes | 0 | 0.9989 | 9.057e-04 | 4.832 |

## Power (OpenSTA report_power against the extracted block in ngspice)

OpenSTA: the corner's Liberty, OpenRCX SPEF and rovecrl.sdc, with the activity (VCD) of the bench's Verilog-model run stretched to the real period (rovecrl.power). ngspice: the net energy of the power-clock sources per cycle x frequency, the same stimulus. Gate: within 15 % at the corners paired with the nominal RC (ngspice runs on Magic's nominal extraction); the others are reported only.

| corner | MHz | internal (nW) | switching (nW) | leakage (nW) | OpenSTA (nW) | ngspice (nW) | OpenSTA / ngspice | within |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | 66.39 | 0 | 0.4681 | 66.86 | 68.09 | 0.982 | yes |
| tt | 10 | 310.2 | 0 | 0.4681 | 310.7 | 353.3 | 0.8794 | yes |
| tt | 100 | 3130 | 0 | 0.4681 | 3130 | 3505 | 0.8931 | yes |
| ss | 1 | 35 | 0 | 1.404 | 36.41 | 38.84 | 0.9373 | not gated |
| ss | 10 | 228.2 | 0 | 1.404 | 229.7 | 260.1 | 0.883 | not gated |
| ss | 100 | 2657 | 0 | 1.404 | 2658 | 2899 | 0.917 | not gated |

Verdict: clean.
