# The stick diagram format (`cells/<cell>/<cell>.stk`)

A stick diagram is a grid of marks: every mark sits on a column of a virtual
grid (column k at `x0 + k * pitch` um) and on a row whose y (um) the row line
gives. The geometry step (`rovecrl/layout.py`) turns marks into shapes with the
kit's SG13_dev PCells, sizes every wire and pad by the kit's rules, and adds the
template: VSS Metal1 rails at both edges, the NWells (inset by NW.b1/2 from every
edge), the Metal2 strips, prBoundary, pin shapes and labels.

`#` starts a comment. Lines:

| line | meaning |
|---|---|
| `cell NAME` | the cell, same as the folder and the Hdl21 module |
| `sites N` | width in 0.48 um sites |
| `grid X0 PITCH` | x of column 0 and the column pitch; the pitch is the PCells' contact-to-gate pitch (0.255 um) so that a strip `xNx` is one PCell |
| `device LETTER MODEL w=.. l=..` | the transistor every LETTER mark is: any capital but `X` and `T`; MODEL (`sg13_lv_nmos`, `sg13_lv_pmos`) picks the PCell (nmos, pmos), not the letter |
| `metal2 NET Y` | a Metal2 strip across the cell at y (the power clock, or the DC VDD of static cells) |
| `well NET` | the cell's one NWell, on NET: it holds every PMOS and ntap, across the full inset width |
| `well NET COL0 COL1` | one of several NWells (one line each, columns not shared): it holds the PMOS strips and ntaps whose columns lie in COL0..COL1 |
| `row Y MARKS` | one row of marks, column 0 first |
| `pin NET Y COL` | the pin NET is the Metal1 under the mark at row Y, column COL |
| `pin NET metal2` / `pin NET rail` | the pin is the Metal2 strip / the VSS rails |

Marks:

| mark | layers | joins |
|---|---|---|
| `.` | nothing | |
| `x` | diffusion contact (Cont, Metal1) on a strip | up, down |
| `X` | diffusion contact with Via1 to the row's Metal2 strip | up, down |
| a device LETTER | a gate: the strip's device, poly column | poly up, down |
| `o` | gate contact: poly pad, Cont, Metal1 pad | poly all ways, Metal1 left/right |
| `\|` `-` | poly, vertical / horizontal | poly |
| `*` | poly corner | poly all ways |
| `!` `=` | Metal1, vertical / horizontal | Metal1 |
| `+` | Metal1 corner | Metal1 all ways |
| `T` | ntap (Activ, Cont, Metal1, Via1 to the Metal2 strip) in its NWell | Metal1 up, down |
| `t` | ptap (Activ, pSD, Cont, Metal1) outside the NWells | Metal1 up, down |
| `r` | on the rows at y 0 and at the cell height: joins to the VSS rail | Metal1 up, down |

Two marks on neighbouring columns of a row, or on the same column of
neighbouring rows (in file order), are wired when both join that way on a common
layer (a row of `.` and `!` keeps two poly marks apart). A strip is a run of
`x`/`X` and gate marks on one row, contacts and gates taking turns, a contact at
each end, every gate of one letter; each gate with its two contacts is one
PCell, neighbours sharing the contact between them.

**Crossings.** Joining goes by file order, not by y: a row may repeat an
earlier row's y, and a row of `.` before it keeps it from joining the row
above in the file. That is how Metal1 crosses poly: the Metal1 piece is a row
of its own at the end of the file, at the y of the poly it crosses
(`cells/ecrl_trig/ecrl_trig.stk` has two).

Rules the kit's DRC teaches (it names them; the layout step does not check
them first): a gate pad beside a wire of its own net, or a wire 0.04 um under
an ntap's Metal1, leaves an M1.b notch; a poly pad row 0.07 um above a long
gate of its net, a poly notch; PMOS strips whose contacts sit 3 columns apart
break pSD spacing (keep them 2 apart, or 4 and more); an inner node's bare
contact at W = 0.3 um is below the Metal1 minimum area (M1.d) without a stub.
A router's via cannot land on Metal1 between about y 2.2 and 3.1, where its
Metal2 would come too close to the power clock's and the DC supply's strips:
keep pins below that band.

**Long gates.** A run of 2k-1 marks of one letter between two contacts
(`xLLLx`: k = 2) is one gate whose contacts sit 2k columns apart. The
device's `l` must put the PCell's contacts exactly there: the layout step
measures the PCell and stops on the strip's line otherwise. At the 0.255 um
pitch and W >= 0.3 um (contact distance L + 0.38 um) that is
L = 0.51 k - 0.38 um: 0.13, 0.64, 1.15, 1.66, 2.17, 2.68, 3.19, 3.70 ...
Every column of the run is poly: a poly mark above or below any of them
joins the gate.

**Wells.** Each well's box encloses what it holds (pmos Activ by NW.c, ntap
Activ by NW.e) and reaches out to the inset line (NW.b1/2 from the edge) on
the left or right where no other well lies; `well NET` is one well reaching
both. Every PMOS strip lies in a well (all its columns), and a `T` ties its
well to the Metal2 strip on its own row: the two must be one net. A well
needs an ntap of its own: the kit's deck names one without (LU.a). Wells of
different nets keep NW.b1 (1.80 um) between them, which the kit's deck
cannot see (KIT-NOTES): the layout step stops on it, and the template check
(`template.nwell_spacing`) measures it again on the GDS, naming each well's
net from its ntap's metal and labels. The set of well nets must be the
description's `well` (`docs/cells.md`).

**Taps.** A tap stands (Activ 0.30 wide, 0.42 tall). Where standing breaks
the template (an ntap's NWell past the inset line, as on the DC VDD track at
3.75; a ptap's pSD within pSD.b/2 of the top or bottom edge) it lies:
0.42 wide, 0.30 tall, the same area (Act.d). A one-site cell's taps span the
site. On the DC VDD track only a lying ntap fits under the top inset line
(4.14): a PMOS centred there would take its well to 4.21. Put static PMOS
lower and join their source to the ntap by Metal1 (`two_wells.stk`: PMOS at
3.05, whose pSD keeps pSD.d1 from the ntap).

A bad file stops the build with `file:line: reason`: an unknown mark, a column
off the grid (past the cell's edge), a row or pin off the 5 nm grid, a contact
with no strip, a gate without a contact on each side, a gate run of even
length, a gate letter with no `device` line, a device letter or model that is
not allowed, a long gate whose `l` misses its columns (layout step), a PMOS
strip outside every well, a well holding nothing, wells sharing columns or
mixing the two forms of the `well` line, an ntap whose row's Metal2 strip is
not its well's net, wells of different nets closer than NW.b1 (layout step),
a tap that fits neither standing nor lying, a pin on an empty mark.

Test cases: `tests/cases/sticks/` (each bad case marks its line with
`# expect:`); `two_wells.stk` (also `tests/cases/two_wells/`, a folder the
whole cell flow runs on) has a long-channel NMOS, a static PMOS in a VDD well
and an ECRL PMOS pair in a PCLK well.
