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
| tt | 1 | 0 | 2 | 207.5 | 787.3 | 10/10 | yes |
| tt | 10 | 0 | 2 | 20.37 | 78.64 | 10/10 | yes |
| tt | 100 | 0 | 0 | 1.254 | 7.05 | 10/10 | yes |
| ss | 1 | 0 | 2 | 189.9 | 803.1 | 10/10 | yes |
| ss | 10 | 0 | 2 | 18.57 | 80.26 | 10/10 | yes |
| ss | 100 | 0 | 0 | 1.06 | 6.81 | 10/10 | yes |

## Simulation of the extracted block (Magic, 90 capacitors)

rovecrl.bench against the cells' Verilog models, 20 cycles, 6 fF on every output port.

| corner | MHz | pass | fails | worst high / peak | worst low / peak | E per instance per cycle (fJ) |
|---|---|---|---|---|---|---|
| tt | 1 | yes | 0 | 1 | 8.145e-06 | 1.603 |
| tt | 10 | yes | 0 | 0.9999 | 0.0013 | 2.409 |
| tt | 100 | yes | 0 | 0.9993 | 5.579e-04 | 3.576 |
| ss | 1 | yes | 0 | 1 | 2.494e-05 | 0.9906 |
| ss | 10 | yes | 0 | 0.9999 | 0.001423 | 1.84 |
| ss | 100 | yes | 0 | 0.9989 | 4.671e-04 | 3.322 |

Verdict: clean.
