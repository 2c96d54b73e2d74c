# The cell description (`cells/<cell>/cell.toml`)

A cell's whole story lives in its folder: `schematic.py` (the Hdl21 module, the
LVS reference), `<cell>.stk` (the stick diagram, docs/sticks.md) and
`cell.toml`, the description that every other step reads: the benches, the
Verilog model, the LEF pin directions and uses, the Liberty pin groups and
the block flow. `rovecrl/` holds no cell name and no pin name (a test greps
for them); a new cell needs only its folder (tests/cases/ecrl_and2 shows it).

```toml
kind = "ecrl"                 # ecrl | static | physical
summary = "ECRL dual-rail buffer"
well = "PCLK"                 # the net of the NWell (PMOS bodies)

[pins]
IN   = { role = "dual_in",  pair = "INB",  rail = "true" }
INB  = { role = "dual_in",  pair = "IN",   rail = "false" }
OUT  = { role = "dual_out", pair = "OUTB", rail = "true" }
OUTB = { role = "dual_out", pair = "OUT",  rail = "false" }
PCLK = { role = "power_clock", phase = 1 }
VSS  = { role = "ground" }

[function]
OUT = "IN"
```

## Keys

| key | meaning |
|---|---|
| `kind` | `ecrl`: dual-rail logic on a power clock; `trigger`: a trigger generator (docs/trigger.md); `static`: static CMOS on the DC VDD; `physical`: no logic (fill, tap) |
| `summary` | one line for the datasheet and the LEF comment |
| `well` | the pin whose net the NWell is on; an ECRL cell's is its power clock. A list where the cell has wells on two nets (a generator's static PMOS on the DC supply beside ECRL PMOS on its power clock): the sticks name each well's columns (docs/sticks.md) |
| `use` | physical cells only: `fill` (LEF `CORE SPACER`) or `tap` (`CORE WELLTAP`) |
| `[pins]` | every pin, one line each, in the order the views list them |
| `[function]` | for each output: the true rail of the pair as a Boolean expression of the inputs' true rails: `~` (or `!`), `&`, `^`, `\|`, parentheses, `0`, `1`; binding as in Verilog |
| `[sequential]` | a flip-flop: `state` (its output pair's true rail), `next` (an expression), `trigger` (the trigger pin), `sampled` (when the trigger is sampled, in words) |
| `[targets]` | a generator: the figures its issue set, held by its bench (`rovecrl.trigbench`): `fj_per_cycle_max` (MHz = fJ per cycle at tt with the enable held low or high), `correct_at` ([[corner, MHz]] besides every sign-off point), `why` (where the energy goes); a miss is a row of UNMET.md |
| `[trigger]` | a generator: `rise` and `fall` (the clock pins whose edges shape the pulse), `enable_window` (the clock the enable's setup and hold are against: the enable may change only while it is low), `serves` (which flip-flops the pulse serves, in words); docs/trigger.md |

## Pin roles

| role | LEF | Liberty | benches |
|---|---|---|---|
| `dual_in` | INPUT SIGNAL | input with capacitance, setup/hold against the power clock | a trapezoid of the previous phase (docs/liberty.md), or the previous stage |
| `dual_out` | OUTPUT SIGNAL | output, `rising_edge` arcs from the power clock, internal power | compared with the model in the middle of every hold phase |
| `power_clock` | INPUT CLOCK | input with `clock : true` (never a pg_pin: it would drop out of timing) | a four-phase trapezoid |
| `trigger` | INPUT SIGNAL | input, setup/hold against the power clock | the trigger generator |
| `clock_in` | INPUT CLOCK | input with `clock : true`; a generator's second clock (`phase`: quarters after its own power clock), a routed pin | a four-phase trapezoid |
| `enable` | INPUT SIGNAL | input, setup/hold against the `enable_window` clock | fixed-seed bits, full swing of the DC supply, changing while that clock is low |
| `trigger_out` | OUTPUT SIGNAL | output, arcs from the `rise` and `fall` clocks (docs/trigger.md); a pair (`pair`, `rail`) where the cell gives the complement too | compared with the model every cycle |
| `static_in` / `static_out` | INPUT / OUTPUT SIGNAL | static pins | full-swing sources |
| `supply` | INOUT POWER | pg_pin primary_power | the DC VDD |
| `ground` | INOUT GROUND | pg_pin primary_ground | 0 V; the template's rail net (library.toml) |

Dual-rail pins come in pairs: `pair` names the other rail, `rail` says which
is the true one. A power clock's `phase` is how many quarter periods it runs
after the power clock of the stage that drives the cell's inputs (1 for an
ECRL gate); the block flow checks every instance against it.

## Checks

A description is checked when it is read (`rovecrl.describe.load`), and held
against the other views of the folder: its pins must be the schematic
module's ports (schematic export) and the stick diagram's pins, its `well` the
sticks' `well` line (layout). Every miss stops the step with
`cells/<cell>/cell.toml:<line>: why` and leaves nothing half-written.

## Blocks

A block is a flat structural Verilog netlist, `block/<top>.v`, of ECRL cells
with named connections and a phase per instance:

```verilog
(* phase = 2 *) ecrl_buf s2 (.IN(d1), .INB(d1b), .OUT(d2), .OUTB(d2b), .PCLK(PCLK2));
```

Phase k puts the instance in row k (one row a phase) and its power clock must
be the block port `library.toml [power_clock] names[k-1]`; each input pair
must come from one output pair of an instance on the phase its description
expects, or from a pair of block inputs. Ground pins are left out: the
template's rails tie them. A trigger generator sits on the row of the phase
it outputs on, its `clock_in` on the port of its own phase plus the pin's
`phase`, its enable on a block input; a supply pin goes to an `inout` port
(VDD, routed: README). Taps (`use = "tap"`) go in the netlist too, with a
phase for their row, since their ntap needs the supply; the flow places the
fill.
