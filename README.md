# Rovecrl

Quasi-adiabatic ECRL standard cells for IHP SG13G2 (1.2 V `sg13_lv` devices),
with every view a library user expects, and the numbers to judge them against
the kit's own `sg13g2_dfrbp_1`.

## Two commands

On a fresh machine of this kind (the kit in `$PDK_ROOT/ihp-sg13g2`, the EDA
tools on PATH, `$PYTHON_EXE` with klayout, `../shared/spec.toml` beside the
clone for the spec test):

    make          # build every cell, its sign-off, every view, the routed blocks, the reports
    make check    # the same, then every test (CI runs this through .ci/run)

Both write only into `build/` (a test holds the tree to what git saw before
`make` began). The committed views (`views/`), reports (`reports/`) and
`UNMET.md` change through one target only, which CI never runs:

    make update   # copy build/views, build/reports and build/UNMET.md over the committed files

CI holds every committed file against the fresh build instead: LEF text
equal, every Liberty figure within 1 % (or 0.5 ps), the Verilog's specify
delays equal to the Liberty's, every report figure within 1 %, and UNMET.md
against what the build measured (rules and limits: `rovecrl/gates.py`,
`library.toml [gates]`).

**Cores.** One tool run a core: the cells' flows run side by side (`JOBS`,
default `nproc`), and every ngspice run of a process holds one of
`rovecrl.spice.cores()` slots, the cores the process may use (its CPU
affinity: `taskset -c 0,1 make check` is a two-core run; `ROVECRL_CORES=N`
sets it), so the pools of the characterizers, the re-simulation, the
benches and the block's sims never run more ngspice at once than that.
Results do not depend on the count (each deck stands alone). A clean
`make check` took 29 minutes on 8 cores (build 12.5, tests 16) and 147
CPU-minutes, so at least 74 minutes on 2 cores: past the spec's 60, a row
of UNMET.md (`library.toml [measured]`). Most of it is the trigger
generators' constraint searches, in the characterizer and again in the
independent re-simulation.

`make` creates its own venvs: `build/venv` (on `$PYTHON_EXE`, plus pytest) and
`build/venv-hdl21` (hdl21 7.0.0 and ihp-hdl21 7.0.0 with the pydantic and
protobuf they need, in a venv of their own; PyPI serves both as named).

## Where things are

| place | what it holds |
|---|---|
| `library.toml` | every project-wide value: template, corners with their RC corner, power clock, SDC, gates, bench loads (held against `../shared/spec.toml` by `tests/test_spec.py`) |
| `cells/<cell>/` | a cell's whole story: `cell.toml` (its description: pins and roles, well, function; `docs/cells.md`), `schematic.py` (the Hdl21 module, the LVS reference), `<cell>.stk` (the stick diagram, `docs/sticks.md`) |
| `block/<top>.v` | a block: a structural netlist with a `(* phase = k *)` per instance |
| `rovecrl/` | one module a flow step, none holding a cell or pin name: `describe` (descriptions), `config` (library.toml), `sticks`, `layout`, `netlist_export`, `cellflow` (one cell's steps), `signoff` (kit DRC, `template`, kit LVS, netgen), `drc`, `lvs`, `extract` (Magic), `abut`, `netlist` (block netlists and chains), `spice` (ngspice), `bench` (four-phase bench against the Verilog models), `baseline` (dfrbp_1), `characterize`, `lef`, `liberty`, `verilog_model`, `views`, `kitxor`, `block` (OpenROAD, OpenRCX, OpenSTA), `power` (OpenSTA report_power with the VCD of the block's model run, against its ngspice energy), `sdc`, `reports`, `gates` (every pass/fail rule), `update`, `damage` (broken copies for the tests) |
| `views/` | committed LEF (with our site), Liberty (tt, ss), Verilog |
| `reports/` | committed short reports: energy, one per block |
| `tests/` | pytest; `tests/cases/` inputs we wrote (a throwaway AND2, a second block netlist, stick errors); files from elsewhere would go to `tests/fixtures/` (none yet) |
| `UNMET.md` | figures not met yet, printed at the end of every CI run |

Per cell, `build/<cell>/` holds `<cell>.gds`, `<cell>.cdl` (M-form, for the
kit's KLayout LVS), `<cell>.spice` (X-form, for ngspice and netgen),
`<cell>.ext.spice` (Magic extraction with coupling caps, listed in one
order: Magic's own changes from run to run, and ngspice's figures with it), `signoff.json` and
the runs, each in its own folder with its own TMPDIR. `build/views/`,
`build/reports/`, `build/UNMET.md` and `build/block/<top>/` hold the rest.

## Order of the build (and of CI)

1. Each cell (`python -m rovecrl.cellflow CELL`): schematic export, layout,
   sign-off, extraction. A cell that is not clean stops the build there,
   naming the DRC rule and place, the template miss, or the LVS miss and the
   mismatching property, before anything is built on it.
2. Views into `build/views/`: LEF from the GDS and the description, Liberty
   per corner from ngspice on the extraction, Verilog per cell from the
   description with specify delays from the Liberty.
3. Blocks (`python -m rovecrl.block block/<top>.v`): placed and routed in
   OpenROAD, one row a phase (several instances a row), kit DRC and the row
   NWell check, kit LVS against a reference made from the netlist, OpenRCX per
   corner, OpenSTA per corner and sign-off frequency, Magic extraction and the
   bench against the netlist of Verilog models, OpenSTA's report_power with
   the VCD of that model run against the bench's energy. A failing block prints each
   cause.
4. Reports into `build/reports/` and `build/UNMET.md`.
5. `make check`: the tests, the committed files against the fresh build last.

## Template

5.04 um tall (12 Metal1 tracks of 0.42), width a multiple of the 0.48 um
site `rovecrl_site` (all in `library.toml [template]`). The ground (VSS) on
Metal1 rails centred on both edges, each reaching a ptap of the cell. The
power clock on its own horizontal Metal2 strip at y = 2.67; the DC VDD track at
y = 3.75 stays free in every cell without a supply pin. PMOS bodies on the
power clock through the cell's own ntap; static PMOS (a generator's gates) in
a well of their own on VDD, NW.b1 apart from the power clock's well.

**The DC VDD is routed, not run by abutment.** Only the cells that use it
carry the track at y = 3.75 (the trigger generators' static gates, `tap_1`'s
ntap); every other cell keeps the band free and has no VDD pin. The ECRL
cells, nearly all of a block, draw nothing from a DC supply: a strip in each
would add a second horizontal Metal2 blockage to every cell (the router
already crosses the power clock's strip on Metal3/Metal4) and a VDD pin to
cells that do not use it, for the one generator a register needs, whose
static gates draw microamperes. So VDD is one net from the block's `inout`
port to the few supply pins, routed like a signal (`rovecrl.block`:
TritonRoute routes no POWER net, so the supply pins read as signals while it
routes; the net stays a routed signal net, its wires in the SPEF). Cells that do sit side by side
with a supply pin still join through the track. The LEF marks only the
ground `SHAPE ABUTMENT`. The NWell keeps NW.b1/2 = 0.90 um
from every cell edge (read from the kit's rule table), so cells on different
power-clock phases abut; the kit's deck cannot see NW.b1 between cells, so
`rovecrl.template` checks it, with the rest of the template, on every cell.

## Cells

| cell | size (um) | what |
|---|---|---|
| `ecrl_buf` | 4.80 x 5.04 | ECRL dual-rail buffer: NMOS 0.50/0.13, PMOS 0.30/0.13 |
| `ecrl_trig` | 14.88 x 5.04 | the paper's trigger generator: static gates on VDD (EN's inverter, NAND(ENB, PCLK4), the NOR of EN and it, two inverters) open a pass device from PCLK1 to NEGTRIGG, a clamp holds NEGTRIGG low otherwise; the NAND's PCLK4 PMOS 0.30/4.21 cuts the crowbar of PCLK4's slow ramps |
| `ecrl_trig_a` | 8.16 x 5.04 | adiabatic trigger generator: an ECRL gate on PCLK1, pull-downs PCLK4 in series with EN (ENB), NEGTRIGG and NEGTRIGGB full swing; EN's inverter on VDD 0.30/1.15 |
| `tap_1` | 2.88 x 5.04 | tap: a ptap to VSS at each rail and an ntap to the VDD track, for rows of cells without taps of their own (static cells); 6 sites, as the NWell keeps NW.b1/2 from both edges |
| `fill_1` | 0.48 x 5.04 | filler: VSS rails and ptaps, no power-clock strip |

A new cell is a folder (`docs/cells.md`); nothing in `rovecrl/` changes.

**Trigger generators.** What they do and what each Liberty entry means:
`docs/trigger.md`. Both serve the flip-flops on their PCLK1's phase: NEGTRIGG
is high across PCLK1's ramp up (the flip-flops' evaluation); EN may change
only while PCLK4 is low (the Liberty's setup and hold of EN against PCLK4).
A generator sits in the row of its PCLK1 phase; PCLK4 is a routed pin. Their
cell bench (`python -m rovecrl.trigbench`, `make triggers`) drives each on its
extraction with 8 flip-flops of the paper's 6T form as the load
(`loads/ecrl_dffn_6t`, a schematic until the flip-flop issue), at tt and ss,
1, 10 and 100 MHz, with fixed-seed runs of enabled and blocked cycles,
against the Verilog model; `reports/triggers.md` holds the energies per
source, the pulse levels, the residue and the targets.

**Deviation from the paper's form.** `ecrl_trig` passes PCLK1 through an NMOS
*and* a PMOS beside it (a transmission gate): one NMOS carries PCLK1 only to
VDD - Vtn, 0.62 V at ss, and the 6T flip-flop needs at least 0.735 V even
from an ideal trigger at ss 100 MHz (0.76 V at tt 100 MHz); with the NMOS
alone the flip-flops fail to write at tt 100, ss 10 and ss 100 MHz.

**Abutment.** `rovecrl.abut` places every cell beside every other (each
ordered pair, each left/right orientation) on two rows sharing the VSS rail,
the upper row mirrored, as IHP's `check_abutment` does; the kit's DRC and our
NW.b1 check between wells of different nets run on it.

## Using the views

- **OpenROAD:** read the tech LEF, `views/rovecrl_site.lef` and the cell LEFs;
  the power clocks are ordinary signal nets (`USE CLOCK`), one row a phase.
- **Liberty** (`views/rovecrl_<corner>.lib`; every entry defined in
  `docs/liberty.md`, every entry type held against an independent ngspice
  bench by `tests/test_resim.py`):
  - tables from the 1 GHz to past the 1 MHz power-clock ramp (PCLK 20-80 %
    0.15 to 200 ns, 7 points), loads 1 to 16 fF (5 points, `max_capacitance`
    16 fF), constraints 4 x 4; `max_transition` on every pin is the last
    transition point (`library.toml [liberty]`, held against
    `../shared/spec.toml [liberty]`);
  - delays and slews are the worst of three data histories (from rest,
    value repeated, value alternating); where the cell gives no valid level
    (at 1 GHz above a few fF) the delay is the time to the clock's fall, so
    OpenSTA fails setup there instead of passing it;
  - setup and hold come from a pass rule on what the next stage sees (low
    rail <= 10 % through the hold phase, high rail >= 90 % from mid-hold),
    worst over histories and loads; data at the Liberty's setup or hold time
    pass it;
  - each output pair is an `ff` clocked on the power clock, so OpenSTA's
    `report_power` carries a VCD's activity to the outputs; the internal
    power is the cell's energy per cycle driving a stage of its own kind,
    the outputs' `related_power_pin` is the ground (no 0.5 C V^2 on top of
    an adiabatic charge), leakage per state with `when`;
  - `make bench-char` characterises one cell (`BENCH_CELL=...`, default the
    buffer) at both corners from scratch and prints the ngspice runs and
    the time.
- **The trigger generators' Liberty** (`docs/trigger.md`, held against its
  own independent bench by `tests/test_resim_trigger.py`): NEGTRIGG rises
  with PCLK1 (`rising_edge` arcs) and falls with PCLK4's fall (`ecrl_trig`,
  clamped) or PCLK1's ramp down (`ecrl_trig_a`) (`falling_edge` arcs); EN
  has `setup_rising` and `hold_falling` against PCLK4; PCLK4 carries a
  blocked cycle's energy, each trigger rail the rest of a pulsing cycle's.
  The tables assume EN comes from a static gate (its edge the smallest data
  transition): a slow EN edge draws a crowbar through the generators'
  static input stage that no table holds (about 17-20 fJ a change at a
  15 ns edge for `ecrl_trig_a`).
- **OpenSTA** and **iverilog:** next section. A netlist that wires a
  generator's VDD needs `-DUSE_POWER_PINS` in iverilog (the models' supply
  ports sit under it, as the kit's do); `tap_1` and `fill_1` have empty
  models for that.

## Using the views in a simulator and in OpenSTA

**iverilog.** Compile the netlist with the cells' `views/<cell>.v` and give
`-gspecify`; without it iverilog drops the specify blocks and the model is
zero-delay (outputs switch on the power-clock edge itself). With it the
outputs switch the Liberty's `[0][0]` delay after the edge; iverilog says
"Timing checks are not supported" and ignores `$setup`/`$hold`.

    iverilog -g2005 -gspecify -o sim.vvp tb.v block/ecrl_pipe4.v views/ecrl_buf.v && vvp -n sim.vvp

On the power clock's rising edge every output pair takes the cell's function
of the input pairs (true rail f, false rail ~f), holds while the clock is high
and returns to 00 on its falling edge. An input pair that is not a dual-rail
value when the stage evaluates, both rails high or both low, gives X on both
rails of every output that depends on it, and the X runs down the pipeline.
Both low is what a stage hooked to the wrong phase sees (on its driver's own
phase, the driver's outputs are still 00 on that edge). Drive a block's input
pairs as a previous stage would: a rail takes its bit on the previous phase's
rising edge and returns to 0 on its falling edge (`rovecrl.bench.model_tb`
writes such a testbench).

**OpenSTA.** Read the corner's Liberty, the netlist, the SDC of
`rovecrl.sdc.sdc_text(netlist, freq_hz)` (one clock a phase, PCLK1..PCLK4, at
the 50 % edges of the trapezoids a quarter period apart; input pairs timed
against the previous phase, output pairs against the next) and the SPEF. The
block flow does this at every corner and sign-off frequency:
`build/block/<top>/sta/<corner>/<MHz>MHz/` holds its `sta.tcl`, `<top>.sdc`
and `sta.log`. `report_clock_min_period` says `period_min = 0.00 fmax = inf`
for every phase: every path starts on one phase clock and ends on the next,
none within one clock. Read the checks between the clocks instead:

    report_worst_slack -max
    report_worst_slack -min
    foreach {a b} {PCLK1 PCLK2 PCLK2 PCLK3 PCLK3 PCLK4 PCLK4 PCLK1} {
      puts "$a -> $b"
      report_checks -path_delay min_max -from [get_clocks $a] -to [get_clocks $b] -format end
    }

(`-format end` gives the worst endpoint of each pair under `max_delay/setup`
and `min_delay/hold`; leave it out for the full paths.) The highest
frequency: every edge and transition of the SDC scales with the period (the
clock uncertainty of `library.toml [sdc]` does not), so write the SDC again
at each frequency and bisect for the highest one with both worst slacks
>= 0:

    PYTHONPATH=. build/venv/bin/python -c "from rovecrl import netlist, sdc; \
      print(sdc.sdc_text(netlist.parse('block/ecrl_pipe4.v'), 250e6), end='')" > ecrl_pipe4_250MHz.sdc

## Sign-off, in CI

Per cell: kit DRC (`run_drc.py --no_density`), the template check, kit LVS
(`run_lvs.py`, verdict from its Outcome line, ports compared) against the
M-form reference, Magic + netgen against the X-form reference (property
errors named). An abutment array of every cell: kit DRC. ngspice on the Magic
extraction at mos_tt 1.20 V 25 C and mos_ss 1.08 V 125 C against the Verilog
model in iverilog (every stage, every cycle, 97 % / 5 % swing). Every
Liberty entry type re-simulated by a bench of its own (`rovecrl.resim`) at
three points or more of each table, both corners, within 5 % or 2 ps.
Blocks as above; OpenSTA's `report_power` (the VCD of the block's model run)
within 15 % of the extracted block's ngspice energy at the corner paired with
the nominal RC (tt; ss, with max RC in OpenSTA against Magic's nominal
wires, is reported). Damaged copies (a crossed input pair, an ntap contact removed, inputs
swapped, an inner node cut, a wrong PMOS width, a moved power-clock strip, a
removed ptap, wells one grid step too close, a Metal1 gap one grid step under
M1.b, a committed Liberty 10 % off) must each be caught. A run against an
unknown kit fails with `nokit:`.
