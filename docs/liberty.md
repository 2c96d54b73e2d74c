# What each Liberty entry of an ECRL cell means

The contract between `rovecrl.characterize` (which writes the numbers),
`rovecrl.liberty` (which writes the file) and the independent re-simulation
that holds every entry type against its own ngspice bench. Units: ns, pF, pJ,
nW. Every value comes from a simulation of the cell's Magic extraction with
the kit's models; none is written by hand. Indices and limits:
`library.toml [liberty]` (held against `../shared/spec.toml [liberty]`).

## The power clock and the data in the benches

- A PCLK transition p (20-80 %) is a linear ramp r = p / 0.6 from 0 to the
  corner's supply. The clock is the four-phase trapezoid: ramp r, hold r,
  ramp r, wait r (period T = 4 r).
- A data rail that carries a 1 in a cycle is a trapezoid of the previous
  phase (the clock shifted T/4 earlier): it rises a quarter before the clock
  and falls while the clock holds. A rail that carries 0 stays at 0 V.
- The table load c sits on every output rail.

## Arcs (timing group `related_pin : PCLK`, `timing_type : rising_edge`)

A dual-rail output says 1 when its true rail rises and 0 when its false rail
rises; both rails return to 0 V while the clock falls (that return is no
logical event). So, for an output rail X with complement X':

- `cell_rise(X)`: PCLK rise 50 % to X rise 50 % in a cycle where X evaluates
  high; `rise_transition(X)`: X's 20-80 % time in that cycle (from its last
  rise through 20 % before it reaches 80 %). A history in which X starts the
  cycle (at the clock's ramp start) above 10 % of the peak, on the residue of
  its previous high, gives no transition: that rise does not start from the
  low level.
- `cell_fall(X) = cell_rise(X')`, `fall_transition(X) = rise_transition(X')`
  (X logically falls when X' rises).
- Each entry is the maximum over three data histories: from rest (the first
  cycle after every node sat at 0 V), value repeated, value alternating. The
  bench runs, per output pair and load, the schedules a a b a and b b a b
  (a: an input vector with f = 1, b: one with f = 0, as far apart as the
  function allows, the first such pair in binary order with the first input
  pair most significant); X is measured in cycles 1 (rest), 2 (repeated)
  and 4 (alternating) of the schedule that starts with its own value.
- An operating point where the cell does not work: if, in any history, X's
  high is below swing_high_min_fraction of the peak at mid-hold or X' is
  above swing_low_max_fraction there (library.toml [gates]), X gives no
  valid level at that PCLK transition and load (judged per rail: on the
  AND2 the series side can fail where the parallel side does not). Then
  `cell_rise(X)` is the time from PCLK rise 50 % to the start of the
  clock's fall (1.5 r; a next stage's setup check fails there), and
  `rise_transition(X)` is the time from X's 20 % crossing (the clock's 50 %
  if X never reaches 20 %) to that same instant.

## The state of an output pair (`ff`)

Each output pair is an `ff (IQ, IQN)` (IQ0/IQN0, IQ1/IQN1... with more
pairs) clocked on PCLK with `next_state` the pair's function; the true rail
has `function : "IQ"`, the false rail `"IQN"`. That is what the stage does
(it takes its function on the clock's rise and holds it), and OpenSTA
carries a VCD's activity to the outputs of sequential cells only.

## Internal power (`internal_power`, related_pin PCLK)

`rise_power(X)`: net energy (delivered minus returned) of the cell's PCLK
source over one period starting at the clock's rise ramp, in cycles where X
evaluates high. The table load is a receiving stage of the same cell on the
next phase (its first input pair on X's pair, its other pairs held at a
sensitising assignment, the index's smallest load on its outputs) plus a
capacitor for the rest of the load; the receiver counts as the larger pin
capacitance of its first input pair, and a load not above that is the
capacitor alone. An ECRL output drives ECRL inputs, and a real input costs
its driver more than a capacitor of the same capacitance. The histories
are weighted for the data activity a = `energy_activity` (0.5): (1 - a) x
the repeated one + a x the alternating one; less the leakage energy of the
period (T = 4 r; `cell_leakage_power` x T, below), which the leakage groups
carry; divided by the number of output pairs (one rail of every pair rises
each cycle, so a tool that sums the rise events of one cycle counts the
cell's energy once). `fall_power` is 0. The input rails' energy belongs to
the driving stage and is not counted.

The output rails carry `related_power_pin` = the ground pin (the DC supply
pin in a cell that has one): a rail is charged from the power clock, and
its whole cost, load included, is in the table above; with the 0 V of the
ground a tool adds no 0.5 C V^2 switching power on top.

## Pin capacitance

Every input (each data rail and PCLK): the charge its source delivers over
its own rising ramp divided by the peak voltage, the maximum over every
rising ramp of the delay bench (both schedules, every history) and every
load of the index. `max_transition`: data rails and outputs, the largest
constrained-pin transition of the constraint index (what a next stage's
tables reach); PCLK, the largest PCLK transition. `max_capacitance` of an
output rail: the largest load of the index.

## Setup and hold (`setup_rising`, `hold_rising`, related_pin PCLK)

Index_1 is the constrained (data) rail's transition q (linear ramp d = q /
0.6), index_2 the PCLK transition. The bench: two cycles of a clock with
ramp r, a hold phase of r and a wait of r (of 3 d - 2 r where that is
longer: the data ramps of both cycles must fit). The other input pairs
hold a sensitising assignment (the first, in binary order, under which the
tested pair decides an output) as trapezoids of the previous phase in both
cycles.

Pass rule, on every output pair the tested pair decides, in cycle 2: the low
rail stays at most hold_low_max_fraction of the peak through the whole hold
phase (the clock at its top), and the high rail is at least
hold_high_min_fraction of the peak from mid-hold to the end of the hold
phase. That is what the next stage needs while it evaluates.

For an input rail P with complement P':

- setup `rise_constraint(P)`: P carries the cycle-2 value and rises (50 %) a
  time s before PCLK's rise 50 %; it falls when the clock starts to fall
  (not before it is fully up). The entry is the smallest s that passes.
- setup `fall_constraint(P)`: the same for P' (P logically falls when P'
  rises).
- hold `fall_constraint(P)`: P carries the cycle-2 value, fully up a data
  ramp d before the clock starts to rise (its rise ends at the clock's ramp
  start minus d), and returns to 0 (50 %) a time h after PCLK's rise 50 %.
  The entry is the smallest h that passes.
- hold `rise_constraint(P)`: the same for P'.
- Each entry is the bound over the cycle-1 history of the tested pair (rest:
  both rails 0; repeated; alternating) and over two loads on every output
  rail: the smallest of the index, and the largest at which the delay bench
  passes the swing gate at that PCLK transition. The search stops on the
  pass side and the entry lies a guard further (1 ps or 1 %, whichever is
  larger: more than a finer bench moves the boundary), so data that arrive
  at the setup time or leave at the hold time give the right value with
  the rule's margin.

## Leakage

DC operating point at each state; the power is the sum over the cell's pins
of the power their sources deliver (nW). One `leakage_power` group per
state: PCLK parked at the peak, and PCLK parked at 0, each with every valid
input assignment and with every input rail at 0 (`when`: PCLK or !PCLK and
every input rail's literal). With PCLK at the peak and the inputs at 0 (the
hold phase after the inputs returned) the outputs hold the value of the
all-0 vector (in DC the high rail stays at the peak; the low one, pulled
down by nothing, floats up to where the leakage currents balance, about
0.65 of the peak: a clock parked long, tens of pW from a real hold phase);
with PCLK at 0 they are 0. `cell_leakage_power` is the mean
over a four-phase cycle, the clock up half of it: 0.5 x the mean of the
PCLK-high states + 0.5 x the mean of the PCLK-low states. A tool applies it
where it knows no state (OpenSTA: to 1 - the sum of the duties of the groups
with a power above 0).
