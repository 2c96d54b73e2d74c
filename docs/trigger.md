# The trigger generators: what they do and what each Liberty entry means

A trigger generator (`kind = "trigger"`, docs/cells.md) makes the pulse that
tells the negative-edge ECRL flip-flops on its power clock's phase to take
their data. This page is the contract between the characterizer, the Liberty
writer, the Verilog model, the cell benches and the independent
re-simulation, as docs/liberty.md is for the ECRL gates. Units: ns, pF, pJ,
nW. Every value comes from a simulation of the cell's Magic extraction with
the kit's models. Names below are the description's roles; the library's two
generators call them EN (enable), PCLK1 (power_clock), PCLK4 (clock_in,
three quarters after PCLK1), NEGTRIGG / NEGTRIGGB (trigger_out) and VDD
(supply).

## What the pulse is

- In a cycle whose EN is low, NEGTRIGG rises with the clock named by
  `[trigger] rise` (PCLK1's ramp up: the flip-flops' evaluation) and is high
  through it and the first half of PCLK1's hold. It returns to 0 with the
  clock named by `[trigger] fall`: in ecrl_trig when PCLK4 falls (the window
  shuts and a clamp pulls NEGTRIGG to VSS), in ecrl_trig_a with PCLK1's ramp
  down (the charge goes back to PCLK1).
- In a cycle whose EN is high, NEGTRIGG stays at most swing_low_max_fraction
  (5 %) of the supply through PCLK1's ramp up and hold. NEGTRIGGB, where the
  cell has it, is the complement: it pulses in the cycles whose EN is high.
- EN may change only while the `enable_window` clock (PCLK4) is low: set up
  before it rises, held until after it falls (the setup and hold entries
  below). A change while PCLK4 is high changes the pulse mid-flight: the
  model gives X for that cycle, and in ecrl_trig_a it costs a crowbar.
- Both pulses are full swing: ecrl_trig passes PCLK1 through an NMOS and a
  PMOS beside it (an NMOS alone stops at VDD - Vtn, README), ecrl_trig_a is
  an ECRL gate. Each report states the peak (reports/triggers.md).

## Accuracy

Every bench of this page (characterizer and re-simulation alike) runs with
`.options reltol=1e-5 trtol=1`: with ngspice's defaults a clamped fall at a
200 ns ramp came out 1.0-2.0 ns where the converged value is 0.09 ns,
energies 5-9 % off and a hold boundary at 52 ns where it lies near 175 ns;
these options match a ten times finer step within about 1 %.
The delay and energy decks go further: `reltol=1e-6` and a step of at most
0.3 ns (characterizer) or 0.2 ns (re-simulation) besides the ramp's share.
An energy entry is a difference of whole cycles; at the 200 ns ramp a step
of r / 100 (3.3 ns) put the EN edge's transient into `ecrl_trig_a`'s
NEGTRIGGB entry at 1 fF as 0.038 fJ where a 0.1 ns step with `reltol=1e-7`
gives 0.0195 fJ (and its NEGTRIGG entries 4-18 % off); at 0.3 ns it is
0.0179 fJ, at 0.2 ns 0.0185 fJ: about 0.002 fJ of numerical noise stays on
entries that are the difference of cycles of 0.4-8 fJ.

## The bench

- A PCLK transition p (20-80 %) is a linear ramp r = p / 0.6 from 0 to the
  corner's supply; each clock is the four-phase trapezoid (ramp r, hold r,
  ramp r, wait r; period T = 4 r), PCLK4 three quarters after PCLK1 (one
  quarter before it). Both clocks of a bench share p.
- EN is a full-swing source of the DC supply; in the delay and energy
  benches its transition is the smallest data transition of the index (the
  edge of a static gate: a slower EN draws a crowbar through the
  generator's static input stage, which no table here holds; the README
  says so), in the constraint benches the index's q,
  changing in the middle of PCLK4's low time, so that every cycle is settled.
  It starts at 0 V with the clocks (rest) and takes cycle 0's value before
  cycle 0's PCLK4 pulse.
- The table load c sits on every trigger_out rail. Every load of the index
  is an instance with its own sources (both clocks, EN, the DC supply) in
  one deck per PCLK transition.
- Cycle schedule `b e e b b b e` (b: EN high, blocked; e: EN low, enabled):
  an enabled cycle from blocked (cycle 1) and from enabled (2), a blocked
  cycle from enabled (3) and from blocked (4); cycle 4 is followed by a
  blocked cycle, so no EN edge falls in its period (an EN edge of ecrl_trig
  switches its static chain: about 4.5 fJ that cycle 4, the clock_in
  entry, would otherwise carry in every cycle). Cycle n's PCLK1 ramp starts
  at S_n; its PCLK4 pulse starts at S_n - r.
- A cycle's period, for its energy, for every source of the cell alike:
  [S_n - r, S_n + 3 r) (from PCLK4's ramp start: no clock pulse of the
  cycle is cut; EN's change to the next cycle's value, in the middle of
  PCLK4's wait at S_n + 2.5 r, counts in the cycle it leaves). EN's own
  source is the driver's and is not counted.

## Arcs

Thresholds are the library's (50 % of the supply for delays). NEGTRIGG of
ecrl_trig tops out below 80 % of the supply, so a trigger_out transition is
**twice its 20-50 % time** (rising) or twice its 50-20 % time (falling): the
20-80 % time of a linear ramp with the same slope, defined for any pulse
that crosses 50 %.

- `timing () { related_pin : <rise clock>; timing_type : rising_edge; }`
  on each trigger_out rail X: `cell_rise` = the rise clock's 50 % to X's
  rising 50 %, `rise_transition` as above, each the maximum over the cycles
  in which X pulses (1 and 2 for NEGTRIGG, 3 and 4 for NEGTRIGGB).
- `timing () { related_pin : <fall clock>; timing_type : falling_edge; }`:
  `cell_fall` = the fall clock's falling 50 % to X's falling 50 %, and
  `fall_transition`, the maximum over the same cycles.
- Where X's rise starts above 20 % (ecrl_trig_a's rail on the residue of
  its previous pulse) that cycle gives no rise_transition; the entry is the
  other cycle's. X's falling 20 % crossing is looked for up to the end of
  the cycle's last clock ramp (S_n + 3 r, where the next PCLK4 pulse
  starts): an ECRL rail stalls on a residue that may sit just above 20 %
  (0.26 V at tt, 15 ns, 16 fF) and reaches 20 % only by subthreshold
  leakage or the next cycle's pull-down, so a rail still above 20 % there
  counts as reaching it there. (A fall whose 50 % crossing itself comes
  after that instant is looked for until the next cycle's S.)
- A point where X does not cross 50 % upward before the rise clock starts
  to fall and back down before the next cycle's S, in a cycle where it
  should pulse, or is above 5 % of the supply through PCLK1's ramp up and
  hold in one where it should not (every cycle of the schedule, 0 to 6),
  has no valid level: its cell_rise is the time from the rise clock's 50 %
  to the start of that clock's fall (1.5 r), its rise_transition twice the
  time from X's 20 % crossing (the clock's 50 % if X never reaches 20 %) to
  that instant, its cell_fall and fall_transition the largest measured in
  its two cycles (r / 2 and r where neither falls through 50 %), and the
  point is marked invalid in the characterization (as docs/liberty.md does
  for the gates).

## The state (`ff`) and the function

One `ff (IQ, IQN)` clocked on the rise clock with `next_state : "!EN"` (the
description's function); NEGTRIGG has `function : "IQ"`, NEGTRIGGB
`"IQN"`. OpenSTA carries a VCD's activity to the outputs of sequential
cells only, and NEGTRIGG does take EN's complement once per cycle.

## Internal power

- The clock_in pin (PCLK4) carries the energy of a blocked cycle:
  `internal_power () { rise_power (...) }` with a one-dimensional table over
  its transition: the net energy of every source of the cell (DC supply and
  both clocks, delivered minus returned) over one period of a blocked cycle
  from blocked (cycle 4) with the smallest load, less the leakage energy of
  the period (`cell_leakage_power` x T). The static gates of ecrl_trig draw
  it whether or not the cell triggers.
- Each trigger_out rail X: `internal_power () { related_pin : <rise clock>;
  rise_power }` over (p, c): the energy of the cycles in which X pulses
  (the mean of its two cycles) less the PCLK4 entry at that p and less the
  leakage energy of the period; `fall_power` is 0. The enable edges of the
  schedule fall in cycles 0, 2 and 5: the mean of cycles 1 and 2 holds half
  an EN rise, what a pulse costs at enable activity 0.5. In a cell whose
  complement rail pulses in blocked cycles (ecrl_trig_a), cycle 4 holds
  that pulse, so the clock_in entry carries a pulse's energy and each
  rail's entry is the small difference between its pulses and that one (it
  may be below 0): a tool that adds the clock_in entry and the rail that
  rises gets each cycle's energy.
- EN's own edges: the benches give EN the smallest data transition, so the
  tables hold no crowbar of a slow EN edge (ecrl_trig_a's static inverter
  draws one through EN's whole ramp: about 17-20 fJ at a 15 ns edge, tt);
  drive EN from a static gate (README).
- The outputs' `related_power_pin` is the ground (as for the gates: the
  charge comes from the clocks and is in the tables).

## Pin capacitance

Each input (EN, and each clock): the largest charge its source delivers over
any of its rising ramps in the delay bench (every PCLK transition, every
load), divided by the peak. PCLK1's charge includes what it passes to
NEGTRIGG and its load (ecrl_trig's pass NMOS, ecrl_trig_a's PMOS).
`max_transition`: EN and the outputs, the largest data transition of the
constraint index; the clocks, the largest PCLK transition.
`max_capacitance` of an output: the largest load of the index.

## Setup and hold of EN (related_pin: the enable_window clock)

Index_1 is EN's transition q (ramp d = q / 0.6), index_2 the clock
transition p. Two cycles; cycle 1 settled with EN at the old value, the
change in cycle 2 at an offset from the window clock's edge; PCLK4's low
time between the cycles is max(r, d), so that every offset of the search
leaves cycle 1 alone. The reference of an enabling value is the same
bench (same load, same cycle-1 history) with the change at the search's
passing end (below: EN changes wholly inside PCLK4's low time), simulated
in the same deck as the point it judges: ecrl_trig's pulse ends with a
sharp edge inside the rule's window, and two runs on different time
points differ there by 0.2 V from interpolation alone. Not EN at
the cycle-2 value from the start: ecrl_trig_a's NEGTRIGG then starts cycle
2 on the residue of cycle 1's pulse, and an EN edge couples into it (to
-0.38 V at 1 GHz), so even an EN that changes in good time after a blocked
cycle differs from it by 0.3-0.65 V (schematic, tt and ss, 1 GHz to
10 MHz): the rule would fail where EN surely passes.

Pass rule, in cycle 2, on NEGTRIGG, from the start of PCLK1's ramp up to the
end of its hold: when the cycle-2 value enables, NEGTRIGG stays within
hold_low_max_fraction (10 %) of the supply of the reference's NEGTRIGG; when
it blocks, NEGTRIGG stays at most swing_low_max_fraction (5 %) of the
supply.

- `setup_rising` (the window clock's rise), `rise_constraint`: EN rises
  (blocks) at its 50 % a time s before the clock's rise 50 %.
  `fall_constraint`: the same for EN falling (enables).
- `hold_falling` (the window clock's fall): EN holds the cycle's value and
  changes (50 %) a time h after the clock's fall 50 %, to the other value;
  the pass rule is judged against the cycle's own value. `rise_constraint`:
  EN rises after an enabled cycle; `fall_constraint`: EN falls after a
  blocked one. A hold test's cycle 1 runs at the cycle's own value.
- The entry is the **outer boundary**: the smallest offset from which every
  larger offset, up to the passing end, passes (the rule need not be
  monotonic: ecrl_trig_a's setup with EN falling at 15 ns passes from -17.5
  to -5 ns, fails from 0 to 13 ns and passes again from 13.6 ns). The
  bracket: passing end where EN's ramp ends when PCLK4 starts to rise
  (setup) or starts when PCLK4 is down (hold); failing end where cycle 2
  runs wholly on the other value (setup: EN's ramp starts when PCLK1's
  hold ends; hold: it ends when PCLK4 starts to rise), i.e. offsets
  -(2.5 r + d / 2) to r / 2 + d / 2; both ends are simulated first. The
  search then scans 8 offsets strictly between the ends (a ninth of the
  window apart) from the passing end toward the failing end and stops at
  the first that fails; the boundary lies between it and the passing
  offset before it, where it is narrowed on the worst margin over the two
  loads down to rovecrl.characterize's tolerance (0.5 ps or 0.5 %). (A
  failing island narrower than the scan's step can hide; both sides of the
  contract scan alike.) In the constraint bench EN sits at cycle 1's value
  from the start.
- Each entry lies a guard past the search's passing end (1 ps or 1 %), and
  is the worst over the two loads (the index's smallest and largest).
- A load at which the rule fails even at the passing end (EN changed in
  good time: ecrl_trig_a at 1 GHz, where a blocked cycle after an enabled
  one starts on a 0.3-0.5 V residue of NEGTRIGG), or at which every load
  passes at the failing end (EN's value makes no difference), is one where
  the cell does not work: it leaves the search, and with neither load left
  the entry is the passing end plus the guard (EN changes wholly while
  PCLK4 is low, what the Verilog model demands anyway). The
  characterization marks such points (constraint_valid false) and names
  the loads.

## Leakage

DC operating point per state: PCLK1 and PCLK4 each parked at the peak or at
0 (the four quarters of a cycle: both high, PCLK1 high and PCLK4 low, both
low, PCLK1 low and PCLK4 high), EN at 0 and at the supply; the power is the
sum over the pins' sources of the power they deliver (nW): one deck, a
short flat transient read at its end, each trigger_out rail set
(.nodeset) to what it holds in that quarter (its pulse where the rise and
the fall clock are both up, else 0). One
`leakage_power` group per state (`when`: the literals of PCLK1, PCLK4 and
EN). `cell_leakage_power` is the mean over the eight states (each quarter of
a cycle alike, EN either way).
