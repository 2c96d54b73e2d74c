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

`make` creates its own venvs: `build/venv` (on `$PYTHON_EXE`, plus pytest) and
`build/venv-hdl21` (hdl21 7.0.0 and ihp-hdl21 7.0.0 with the pydantic and
protobuf they need, in a venv of their own; PyPI serves both as named).

## Where things are

| place | what it holds |
|---|---|
| `library.toml` | every project-wide value: template, corners with their RC corner, power clock, SDC, gates, bench loads (held against `../shared/spec.toml` by `tests/test_spec.py`) |
| `cells/<cell>/` | a cell's whole story: `cell.toml` (its description: pins and roles, well, function; `docs/cells.md`), `schematic.py` (the Hdl21 module, the LVS reference), `<cell>.stk` (the stick diagram, `docs/sticks.md`) |
| `block/<top>.v` | a block: a structural netlist with a `(* phase = k *)` per instance |
| `rovecrl/` | one module a flow step, none holding a cell or pin name: `describe` (descriptions), `config` (library.toml), `sticks`, `layout`, `netlist_export`, `cellflow` (one cell's steps), `signoff` (kit DRC, `template`, kit LVS, netgen), `drc`, `lvs`, `extract` (Magic), `abut`, `netlist` (block netlists and chains), `spice` (ngspice), `bench` (four-phase bench against the Verilog models), `baseline` (dfrbp_1), `characterize`, `lef`, `liberty`, `verilog_model`, `views`, `kitxor`, `block` (OpenROAD, OpenRCX, OpenSTA), `sdc`, `reports`, `gates` (every pass/fail rule), `update`, `damage` (broken copies for the tests) |
| `views/` | committed LEF (with our site), Liberty (tt, ss), Verilog |
| `reports/` | committed short reports: energy, one per block |
| `tests/` | pytest; `tests/cases/` inputs we wrote (a throwaway AND2, a second block netlist, stick errors); files from elsewhere would go to `tests/fixtures/` (none yet) |
| `UNMET.md` | figures not met yet, printed at the end of every CI run |

Per cell, `build/<cell>/` holds `<cell>.gds`, `<cell>.cdl` (M-form, for the
kit's KLayout LVS), `<cell>.spice` (X-form, for ngspice and netgen),
`<cell>.ext.spice` (Magic extraction with coupling caps), `signoff.json` and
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
   bench against the netlist of Verilog models. A failing block prints each
   cause.
4. Reports into `build/reports/` and `build/UNMET.md`.
5. `make check`: the tests, the committed files against the fresh build last.

## Template

5.04 um tall (12 Metal1 tracks of 0.42), width a multiple of the 0.48 um
site `rovecrl_site` (all in `library.toml [template]`). The ground (VSS) on
Metal1 rails centred on both edges, each reaching a ptap of the cell. The
power clock on its own horizontal Metal2 strip at y = 2.67; the DC VDD track at
y = 3.75 stays free in every cell without a supply pin. PMOS bodies on the
power clock through the cell's own ntap. The NWell keeps NW.b1/2 = 0.90 um
from every cell edge (read from the kit's rule table), so cells on different
power-clock phases abut; the kit's deck cannot see NW.b1 between cells, so
`rovecrl.template` checks it, with the rest of the template, on every cell.

## Cells

| cell | size (um) | what |
|---|---|---|
| `ecrl_buf` | 4.80 x 5.04 | ECRL dual-rail buffer: NMOS 0.50/0.13, PMOS 0.30/0.13 |
| `fill_1` | 0.48 x 5.04 | filler: VSS rails and ptaps, no power-clock strip |

A new cell is a folder (`docs/cells.md`); nothing in `rovecrl/` changes.

## Using the views

- **OpenROAD:** read the tech LEF, `views/rovecrl_site.lef` and the cell LEFs;
  the power clocks are ordinary signal nets (`USE CLOCK`), one row a phase.
- **OpenSTA:** each power clock is a clock with its edges at 50 % of the
  ramps (`library.toml [power_clock]`); `rovecrl.sdc` writes the SDC the
  blocks use. The Liberty tables reach PCLK transitions of 0.3 to 1.5 ns only
  (500 to 100 MHz ramps); slower ramps are extrapolated.
- **iverilog:** the models evaluate on the power clock's rising edge and
  return to zero on its falling edge; an input pair that is not a valid
  dual-rail value (both rails high, or both low as on a wrong phase) gives X.
  Delays apply only with `iverilog -gspecify`.

## Sign-off, in CI

Per cell: kit DRC (`run_drc.py --no_density`), the template check, kit LVS
(`run_lvs.py`, verdict from its Outcome line, ports compared) against the
M-form reference, Magic + netgen against the X-form reference (property
errors named). An abutment array of every cell: kit DRC. ngspice on the Magic
extraction at mos_tt 1.20 V 25 C and mos_ss 1.08 V 125 C against the Verilog
model in iverilog (every stage, every cycle, 97 % / 5 % swing). Blocks as
above. Damaged copies (a crossed input pair, an ntap contact removed, inputs
swapped, an inner node cut, a wrong PMOS width, a moved power-clock strip, a
removed ptap, wells one grid step too close, a Metal1 gap one grid step under
M1.b, a committed Liberty 10 % off) must each be caught. A run against an
unknown kit fails with `nokit:`.
