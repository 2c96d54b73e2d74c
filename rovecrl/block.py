"""A routed block from a structural netlist, in plain OpenROAD.

  python -m rovecrl.block block/<top>.v [more]     (no argument: every block/*.v)

The netlist (rovecrl.netlist) says which cells, on which power-clock phase;
library.toml and the cell descriptions say everything else, so this module
holds no cell, pin, port or instance name. One row per phase in use, in phase
order, rows alternating R0/MX so neighbours share the ground rails; each
phase's instances sit in their row (one odb region + group per phase) and the
library's filler fills the rows. Steps, each in its own folder under
build/block/<top>/ with its log:

  pnr    openroad: floorplan, rows, regions, pins, placement, fill, NDR, route
  rcx    OpenRCX, one SPEF per corner with the kit's rules of its RC corner
  gds    KLayout: DEF + cell GDS, port labels checked
  drc    kit run_drc.py --no_density, plus NW.b1 between phase rows (ours)
  lvs    kit run_lvs.py (deep) against a reference built from the netlist
  sta    OpenSTA per corner (its Liberty, its SPEF, rovecrl.sdc) at every
         sign-off frequency of library.toml
  ext    Magic extraction with coupling caps
  sim    rovecrl.bench on the extraction, every corner and sign-off frequency
  power  OpenSTA report_power with the VCD of the bench's model run
         (rovecrl.power), every corner and sign-off frequency

The views come from the build (kit.FRESH_VIEWS), never from the committed
views/. Results: build/block/<top>/block.json. Run times go to the log only.
"""
import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import config, describe, drc, kit, netlist as netlist_mod, power, sdc
from .files import subckt_ports, write_atomic
from .runner import run

BLOCKS = kit.ROOT / "block"
OUT_ROOT = kit.BUILD / "block"

# Floorplan: margins (in sites / Metal1 pitches) carry the block pins and the
# routes around the rows; every row gets ROOM_SITES free sites per instance
# (and once more) so signals can drop between cells.
MARGIN_SITES = 3
MARGIN_TRACKS = 3
ROOM_SITES = 3
SIM_CYCLES = 20
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
NWELL = (31, 0)


def platform(*parts) -> Path:
    flow = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    p = Path(flow) / "platforms" / "ihp-sg13g2" / Path(*parts)
    if not p.exists():
        raise kit.NoKit(f"no ORFS platform file {p} (FLOW_HOME={flow})")
    return p


def tech_lef() -> Path:
    return platform("lef", "sg13g2_tech.lef")


def metal1_pitch() -> float:
    """Metal1 track pitch of the tech LEF (the vertical margin's unit)."""
    text = tech_lef().read_text()
    m = re.search(r"LAYER Metal1\b.*?PITCH\s+([\d.]+)", text, re.S)
    if not m:
        raise kit.NoKit(f"{tech_lef()}: no Metal1 PITCH")
    return float(m.group(1))


def progress(msg):
    print(f"block: {msg}", flush=True)


# ---------------------------------------------------------------- cells and views

def fill_cell() -> describe.Cell:
    """The library's filler: its physical cell with use 'fill'."""
    fills = [c for c in describe.library_cells() if c.kind == "physical" and c.use == "fill"]
    if len(fills) != 1:
        raise RuntimeError(f"the library needs one physical cell with use = \"fill\", "
                           f"has {[c.name for c in fills]}")
    return fills[0]


def view(name: str) -> Path:
    """A fresh view (build/views); the committed views/ are never read here."""
    p = kit.FRESH_VIEWS / name
    if not p.is_file():
        raise FileNotFoundError(f"{p} missing: run `make views` (the block reads the build's views)")
    return p


def cell_lef(cell: describe.Cell) -> Path:
    """The cell's LEF as the build wrote it (build/views)."""
    return view(f"{cell.name}.lef")


def cell_file(cell: describe.Cell, ext: str) -> Path:
    p = cell.build / f"{cell.name}.{ext}"
    if not p.is_file():
        raise FileNotFoundError(f"{p} missing: run `make cells`")
    return p


def lef_size(lef: Path, macro: str) -> tuple:
    m = re.search(rf"MACRO {re.escape(macro)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.S)
    if not m:
        raise ValueError(f"{lef}: no SIZE for MACRO {macro}")
    return float(m.group(1)), float(m.group(2))


def liberty(corner: str) -> Path:
    return view(config.corners()[corner]["liberty"])


# ---------------------------------------------------------------- plan

def plan(nl) -> dict:
    """Rows (one per phase in use, phase order) and the floorplan in um."""
    site_w, row_h = kit.SITE_WIDTH, kit.CELL_HEIGHT
    widths = {}
    for c in nl.cells().values():
        w, h = lef_size(cell_lef(c), c.name)
        if abs(h - row_h) > 1e-6:
            raise ValueError(f"{c.name}: LEF height {h} is not the template's {row_h}")
        widths[c.name] = round(w / site_w)
    rows = []
    for r, ph in enumerate(sorted({i.phase for i in nl.insts})):
        insts = [i for i in nl.insts if i.phase == ph]
        rows.append(dict(phase=ph, orient="R0" if r % 2 == 0 else "MX",
                         insts=[i.name for i in insts],
                         cell_sites=sum(widths[i.cell.name] for i in insts)))
    row_sites = max(r["cell_sites"] + ROOM_SITES * (len(r["insts"]) + 1) for r in rows)
    mx, my = MARGIN_SITES * site_w, MARGIN_TRACKS * metal1_pitch()
    x0, y0 = mx, my
    x1, y1 = x0 + row_sites * site_w, y0 + len(rows) * row_h
    for r, row in enumerate(rows):
        row["y"] = round(y0 + r * row_h, 3)
    return dict(rows=rows, row_sites=row_sites,
                sites=_place_in_rows(nl, rows, widths, row_sites),
                floorplan=dict(x0=round(x0, 3), y0=round(y0, 3), x1=round(x1, 3), y1=round(y1, 3),
                               die_w=round(x1 + mx, 3), die_h=round(y1 + my, 3)))


def _place_in_rows(nl, rows, widths, row_sites) -> dict:
    """{instance: first site in its row}. The global placer diverges on rows of
    a few cells (GPL-0305), and one row a phase leaves it only the order to
    choose: each row is ordered by the mean x of the instances it connects to
    in the rows before (netlist order first), its cells spread evenly."""
    by_name = {i.name: i for i in nl.insts}
    nets = {}
    for i in nl.insts:
        for n in i.conn.values():
            nets.setdefault(n, []).append(i.name)
    centre, sites = {}, {}
    for row in rows:
        names = row["insts"]

        def key(n):
            xs = [centre[m] for net in by_name[n].conn.values() for m in nets[net] if m in centre]
            return (sum(xs) / len(xs) if xs else float(names.index(n)) * row_sites / len(names),
                    names.index(n))
        order = sorted(names, key=key)
        gap = (row_sites - row["cell_sites"]) / (len(order) + 1)
        x = 0.0
        for j, n in enumerate(order):
            w = widths[by_name[n].cell.name]
            sites[n] = int(round(gap * (j + 1) + x))
            centre[n] = sites[n] + w / 2
            x += w
        row["insts"] = order
    return sites


# ---------------------------------------------------------------- OpenROAD

PNR_TCL = """\
# Generated by rovecrl.block: {top}, one row per power-clock phase in use.
read_lef {tech_lef}
{lef_reads}
read_verilog {verilog}
link_design {top}

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
proc dbu {{um}} {{ global dbu; return [expr {{round($um * $dbu)}}] }}

# initialize_floorplan snaps the core to whole rows from the die origin: make
# the rows ourselves, alternating R0/MX so neighbouring rows share ground rails.
initialize_floorplan -site {site} -die_area {{0 0 {die_w} {die_h}}} -core_area {{{x0} {y0} {x1} {y1}}}
foreach r [$block getRows] {{ odb::dbRow_destroy $r }}
foreach l [[ord::get_db] getLibs] {{ if {{[$l findSite {site}] ne "NULL"}} {{ set lib $l }} }}
set site [$lib findSite {site}]
{rows}
$block setCoreArea [odb::Rect x [dbu {x0}] [dbu {y0}] [dbu {x1}] [dbu {y1}]]
make_tracks

# one region + group per phase: its instances stay in its row
{regions}

# ground: the cells' rails (tied row to row by abutment and by the filler); the
# block port is a Metal1 pin on the bottom rail.
add_global_connection -net {ground} -pin_pattern {{^{ground}$}} -ground
global_connect
set gnd [$block findNet {ground}]
$gnd setSpecial
set bt [odb::dbBTerm_create $gnd {ground}]
$bt setIoType INOUT
$bt setSigType GROUND
set bp [odb::dbBPin_create $bt]
odb::dbBox_create $bp [[$block getTech] findLayer Metal1] [dbu {x0}] [dbu [expr {{{y0} - {rail_half}}}]] [dbu [expr {{{x0} + {site_w}}}]] [dbu [expr {{{y0} + {rail_half}}}]]
$bp setPlacementStatus FIRM

# each instance at its planned site in its phase's row; pins then go near
# their instances; detailed placement legalises inside the regions.
{places}
place_pins -hor_layers Metal3 -ver_layers Metal2
detailed_placement
check_placement -verbose
filler_placement {fill}
global_connect
check_placement -verbose
foreach i [$block getInsts] {{
  if {{[[$i getMaster] getName] ne "{fill}"}} {{
    set l [$i getLocation]
    puts "PLACED [$i getName] [$i getOrient] [lindex $l 0] [lindex $l 1]"
  }}
}}

create_ndr -name pclk -width {ndr_w}
foreach n {{{pclk_nets}}} {{ assign_ndr -ndr pclk -net $n }}
# The DC supply runs to the few cells that use it (a generator's static
# gates, a tap's ntap) as a routed net, from its port: TritonRoute routes
# no POWER net, so the supply pins read as signals while the router works
# and as POWER again after; the net itself stays a routed signal net, so
# OpenRCX writes its wires into the SPEF like every other routed net.
set supply_terms {{}}
foreach l [[ord::get_db] getLibs] {{ foreach m [$l getMasters] {{ foreach mt [$m getMTerms] {{
  if {{[$mt getSigType] eq "POWER"}} {{ lappend supply_terms $mt; $mt setSigType SIGNAL }}
}} }} }}
set_routing_layers -signal Metal2-Metal4
global_route -verbose
detailed_route -output_drc drt_violations.rpt -droute_end_iter 64
set nviol [detailed_route_num_drvs]
puts "DRT_VIOLATIONS $nviol"
foreach mt $supply_terms {{ $mt setSigType POWER }}
write_def {top}.def
write_db {top}.odb
write_verilog {top}.pnr.v
"""


def pnr(d: Path, nl, P: dict, lefs: list) -> dict:
    fp = P["floorplan"]
    tpl = library_template()
    rows, regions, places = [], [], []
    for r, row in enumerate(P["rows"]):
        rows.append(f"odb::dbRow_create $block ROW_{r} $site [dbu {fp['x0']}] [dbu {row['y']}] "
                    f"{row['orient']} HORIZONTAL {P['row_sites']} [dbu {kit.SITE_WIDTH}]")
        ph = row["phase"]
        regions += [f"set r [odb::dbRegion_create $block phase{ph}]",
                    f"odb::dbBox_create $r [dbu {fp['x0']}] [dbu {row['y']}] [dbu {fp['x1']}] "
                    f"[dbu {round(row['y'] + kit.CELL_HEIGHT, 3)}]",
                    f"set g [odb::dbGroup_create $r group{ph}]",
                    "foreach n {" + " ".join(row["insts"]) + "} { $g addInst [$block findInst $n] }"]
        for n in row["insts"]:
            x = round(fp["x0"] + P["sites"][n] * kit.SITE_WIDTH, 3)
            places += [f"set i [$block findInst {n}]",
                       f"$i setOrient {row['orient']}",
                       f"$i setLocation [dbu {x}] [dbu {row['y']}]",
                       "$i setPlacementStatus PLACED"]
    fill = fill_cell()
    tcl = PNR_TCL.format(
        top=nl.top, tech_lef=tech_lef(), lef_reads="\n".join(f"read_lef {p}" for p in lefs),
        verilog=Path(nl.path).resolve(), site=kit.SITE_NAME, rows="\n".join(rows),
        regions="\n".join(regions), places="\n".join(places), ground=tpl.ground, rail_half=tpl.rail_width_um / 2,
        site_w=kit.SITE_WIDTH, fill=fill.name,
        ndr_w=tpl.metal2_track_width_um, pclk_nets=" ".join(nl.power_clocks()), **fp)
    d.mkdir(parents=True, exist_ok=True)
    write_atomic(d / "pnr.tcl", tcl)
    _, log = run(["openroad", "-no_init", "-no_splash", "-exit", "pnr.tcl"], d, "openroad.log",
                 check=False)
    errors = re.findall(r"^\[ERROR.*$", log, re.M)
    m = re.search(r"^DRT_VIOLATIONS (\d+)", log, re.M)
    if errors or not m:
        raise RuntimeError(f"openroad failed; see {d}/openroad.log:\n" + "\n".join(errors[:10]))
    placed = {m.group(1): dict(orient=m.group(2), x=int(m.group(3)), y=int(m.group(4)))
              for m in re.finditer(r"^PLACED (\S+) (\S+) (-?\d+) (-?\d+)", log, re.M)}
    wl = float(re.findall(r"^Total wire length = (\S+) um", log, re.M)[-1])
    deftext = (d / f"{nl.top}.def").read_text()
    fills = len(re.findall(rf"^\s*-\s+\S+\s+{re.escape(fill.name)}\s", deftext, re.M))
    rpt = d / "drt_violations.rpt"
    return dict(def_file=str(d / f"{nl.top}.def"), odb=str(d / f"{nl.top}.odb"), placed=placed,
                drt_violations=int(m.group(1)),
                drt_report=rpt.read_text().splitlines()[:60] if int(m.group(1)) and rpt.is_file() else [],
                wire_length_um=wl, fillers=fills, fill_cell=fill.name)


def library_template():
    return config.library().template


# ---------------------------------------------------------------- OpenRCX

RCX_TCL = """\
# Generated by rovecrl.block: OpenRCX on {top}, corner {corner} (RC {rc}).
read_db {odb}
define_process_corner -ext_model_index 0 {rc}
extract_parasitics -ext_model_file {rules}
write_spef {spef}
puts "RCX_DONE"
"""


def rcx_rules(rc: str) -> Path:
    """The kit's OpenRCX rule file of an RC corner."""
    p = kit.tech("librelane", "openrcx", f"ihp-sg13g2.{rc}.magic.rules")
    if not p.is_file():
        raise kit.NoKit(f"no OpenRCX rules {p}")
    return p


def rcx(d: Path, top: str, odb: Path) -> dict:
    """One SPEF per corner of library.toml, each with its RC corner's rules."""
    out = {}
    for corner, c in config.corners().items():
        cd = d / corner
        cd.mkdir(parents=True, exist_ok=True)
        spef = cd / f"{top}.{corner}.spef"
        write_atomic(cd / "rcx.tcl", RCX_TCL.format(top=top, corner=corner, rc=c["rc"], odb=odb,
                                                     rules=rcx_rules(c["rc"]), spef=spef.name))
        _, log = run(["openroad", "-no_init", "-no_splash", "-exit", "rcx.tcl"], cd, "openroad.log",
                     check=False)
        errors = re.findall(r"^\[ERROR.*$", log, re.M)
        if errors or "RCX_DONE" not in log or not spef.is_file():
            raise RuntimeError(f"OpenRCX failed for {corner}; see {cd}/openroad.log:\n" + "\n".join(errors))
        text = spef.read_text()
        out[corner] = dict(spef=str(spef), rc=c["rc"], rules=str(rcx_rules(c["rc"])),
                           nets=len(re.findall(r"^\*D_NET", text, re.M)),
                           total_cap_pf=_spef_total_cap(text))
    return out


def _spef_total_cap(text: str) -> float:
    """Sum of the *D_NET totals, in pF (OpenRCX writes *C_UNIT 1 PF... or FF)."""
    unit = re.search(r"^\*C_UNIT\s+([\d.]+)\s+(\w+)", text, re.M)
    scale = float(unit.group(1)) * {"PF": 1.0, "FF": 1e-3}[unit.group(2).upper()] if unit else 1.0
    return round(sum(float(x) for x in re.findall(r"^\*D_NET\s+\S+\s+([\d.eE+-]+)", text, re.M)) * scale, 6)


# ---------------------------------------------------------------- GDS

def merge_gds(def_file: Path, top: str, lef_files, gds_files, out: Path, ports) -> dict:
    """DEF + cell GDS -> one GDS, as $FLOW_HOME/util/def2stream.py does, with the
    platform's layer map (pins 8/2.., labels 8/25, 10/25, 30/25, 50/25)."""
    import klayout.db as db
    tech = db.Technology()
    tech.load(str(platform("sg13g2.lyt")))
    opt = tech.load_layout_options
    cfg = opt.lefdef_config
    cfg.map_file = str(platform("sg13g2.map"))
    cfg.read_lef_with_def = False
    cfg.lef_files = [str(p) for p in lef_files]
    cfg.produce_regions = False
    cfg.produce_cell_outlines = False
    cfg.produce_placement_blockages = False
    ly = db.Layout()
    ly.read(str(def_file), opt)
    tc = ly.cell(top)
    for c in ly.each_cell():
        if c.cell_index() != tc.cell_index() and not c.name.startswith("VIA_"):
            c.clear()
    for g in gds_files:
        ly.read(str(g))
    new = db.Layout()
    new.dbu = ly.dbu
    ntop = new.create_cell(top)
    ntop.copy_tree(ly.cell(top))
    empty = [c.name for c in new.each_cell() if c.is_empty()]
    if empty:
        raise RuntimeError(f"cells without GDS: {empty}")
    labels = port_labels(new, ntop)
    missing = [p for p in ports if p not in labels]
    if missing:
        raise RuntimeError(f"no port label on a text layer for {missing} in {out}")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.stem + ".tmp.gds")
    new.write(str(tmp))
    os.replace(tmp, out)
    return dict(gds=str(out), labels=labels)


def port_labels(ly, top) -> dict:
    """{text: [layer/datatype, ...]} of top-level texts on the metal text layers,
    each on a pin shape of its layer."""
    import klayout.db as db
    found = {}
    for lname, (ln, dt) in TEXT_LAYERS.items():
        li = ly.find_layer(ln, dt)
        if li is None:
            continue
        pin = ly.find_layer(*PIN_LAYERS[lname])
        pins = db.Region(top.shapes(pin)) if pin is not None else db.Region()
        for s in top.shapes(li).each():
            if s.is_text():
                t = s.text
                if not pins.interacting(db.Region(db.Box(t.x - 1, t.y - 1, t.x + 1, t.y + 1))).is_empty():
                    found.setdefault(t.string, []).append(f"{ln}/{dt}")
    return found


# ---------------------------------------------------------------- checks

def row_nwell_spacing(gds: Path, top: str, rows: int, y0: float,
                      row_h: float = kit.CELL_HEIGHT) -> list:
    """NW.b1 between rows: every row is another power-clock phase (another
    NWell net), and the kit's deck cannot see it (KIT-NOTES). Each instance's
    NWell belongs to the row of the instance's centre; the rows' wells must be
    NW.b1 apart (and not overlap). NWell drawn in the top cell itself belongs
    to no phase and is reported too. Returns [(row_a, row_b, where)], rows from 1."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    tc = ly.cell(top) or ly.top_cell()
    li = ly.find_layer(*NWELL)
    if li is None:
        return []
    d = int(round(kit.drc_rule("NW_b1") / ly.dbu))
    per_row = [db.Region() for _ in range(rows)]
    bad = []
    for inst in tc.each_inst():
        well = db.Region(inst.cell.begin_shapes_rec(li)).transformed(inst.cplx_trans)
        if well.is_empty():
            continue
        k = math.floor((inst.bbox().center().y * ly.dbu - y0) / row_h)
        if not 0 <= k < rows:
            bad.append((0, 0, f"instance {inst.cell.name} at {inst.bbox().to_dtype(ly.dbu)} is in no row"))
            continue
        per_row[k] += well
    for poly in db.Region(tc.shapes(li)).each():
        bad.append((0, 0, f"NWell in the top cell: {poly.to_dtype(ly.dbu)}"))
    for a in range(rows):
        for b in range(a + 1, rows):
            ra, rb = per_row[a].merged(), per_row[b].merged()
            for poly in (ra & rb).each():
                bad.append((a + 1, b + 1, f"overlap {poly.to_dtype(ly.dbu)}"))
            for ep in ra.separation_check(rb, d).each():
                bad.append((a + 1, b + 1, str(ep.to_dtype(ly.dbu))))
    return bad


def block_ports(nl) -> list:
    """The block's ports: the netlist's, then the template's ground rail."""
    return list(nl.ports) + [library_template().ground]


def reference_cdl(nl, out: Path) -> Path:
    """.SUBCKT <top> of X calls (every pin, ground included), with each cell's
    M-form subckt included: the kit's LVS compares devices through them."""
    ground = library_template().ground
    lines = [f"* {nl.top}: reference for the kit LVS, generated by rovecrl.block from {nl.path}"]
    order = {}
    for name, c in nl.cells().items():
        cdl = cell_file(c, "cdl")
        lines += [cdl.read_text().strip(), ""]
        order[name] = subckt_ports(cdl, name)
    lines.append(f".SUBCKT {nl.top} " + " ".join(block_ports(nl)))
    for i in nl.insts:
        nets = []
        for p in order[i.cell.name]:
            if p in i.conn:
                nets.append(i.conn[p])
            elif p == i.cell.ground:
                nets.append(ground)
            else:
                raise ValueError(f"{nl.path}:{i.line}: {i.name}: pin {p} of {i.cell.name} unconnected")
        lines.append(f"X{i.name} " + " ".join(nets) + f" {i.cell.name}")
    lines += [".ENDS", ""]
    write_atomic(out, "\n".join(lines))
    return out


def lvs_details(run_dir: Path) -> list:
    """What the kit's LVS did not match, one line a net, device, pin or subcircuit
    (from its .lvsdb cross-reference)."""
    import klayout.db as db
    dbs = sorted(Path(run_dir).glob("*.lvsdb"))
    if not dbs:
        return [f"no .lvsdb in {run_dir}"]
    lvsdb = db.LayoutVsSchematic()
    lvsdb.read(str(dbs[0]))
    xref = lvsdb.xref()
    good = {db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning}
    out = []

    def nm(o):
        if o is None:
            return "(none)"
        for attr in ("expanded_name", "name"):
            v = getattr(o, attr, None)
            v = v() if callable(v) else v
            if v:
                return v
        return str(o)

    for cp in xref.each_circuit_pair():
        cname = nm(cp.first()) if cp.first() else nm(cp.second())
        if cp.status() in good:
            continue
        out.append(f"circuit {cname}: {cp.status()}")
        for what, it in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                         ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
            for p in it(cp):
                if p.status() not in good:
                    out.append(f"  {what}: layout {nm(p.first())} / reference {nm(p.second())}: {p.status()}")
    return out


# ---------------------------------------------------------------- STA

STA_TCL = """\
# Generated by rovecrl.block: OpenSTA on {top}, corner {corner}, {mhz:g} MHz.
read_liberty {lib}
read_verilog {verilog}
link_design {top}
read_sdc {sdc}
read_spef {spef}
report_parasitic_annotation -report_unannotated
puts "CHECK_SETUP_BEGIN"
check_setup -verbose
puts "CHECK_SETUP_END"
report_checks -path_delay max -group_path_count 1000 -fields {{slew cap input_pins}} -digits 3
report_checks -path_delay min -group_path_count 1000 -fields {{slew cap input_pins}} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 3
puts "LIMITS_BEGIN"
report_check_types -max_slew -max_capacitance -verbose
puts "LIMITS_END"
puts "STA_DONE"
"""


def _paths(log: str) -> list:
    """Report blocks of report_checks: {start, end, type, slack, text}."""
    out = []
    for block in re.split(r"\n(?=Startpoint: )", log):
        if not block.startswith("Startpoint: "):
            continue
        m = re.search(r"^\s*(-?[\d.]+|INF)\s+slack \((\w+)\)", block, re.M)
        if not m:
            continue
        text = block[:m.end()]
        out.append(dict(start=re.search(r"^Startpoint: (.*)$", text, re.M).group(1),
                        end=re.search(r"^Endpoint: (.*)$", text, re.M).group(1),
                        type=(re.search(r"^Path Type: (\w+)", text, re.M) or [None, "?"])[1],
                        slack=float(m.group(1)), met=m.group(2) == "MET", text=text))
    return out


def _slack(log, minmax):
    """report_worst_slack's answer in ns; None when nothing is timed (INF)."""
    m = re.search(rf"^worst slack {minmax} (\S+)", log, re.M)
    try:
        return float(m.group(1)) if m else None
    except ValueError:
        return None


TRANSITION_VARIABLES = ("input_net_transition", "input_transition_time",
                        "constrained_pin_transition", "related_pin_transition")


def table_range_warnings(lib: Path, sdc_values: dict) -> list:
    """OpenSTA reads past a Liberty table's last index with no word
    (KIT-NOTES): say so when the SDC's transitions leave the tables."""
    text = lib.read_text()
    hi = lo = None
    for m in re.finditer(r"(?:lu_table_template|power_lut_template)\s*\(\s*\w+\s*\)\s*\{(.*?)\}",
                         text, re.S):
        body = m.group(1)
        variables = dict(re.findall(r"variable_(\d)\s*:\s*(\w+)", body))
        for k, idx in re.findall(r"index_(\d)\s*\(\s*\"([^\"]*)\"", body):
            if variables.get(k) in TRANSITION_VARIABLES:
                pts = [float(x) for x in idx.split(",")]
                hi = max(pts) if hi is None else max(hi, max(pts))
                lo = min(pts) if lo is None else min(lo, min(pts))
    if hi is None:
        return []
    out = []
    for what, vals in (("power-clock transition", sdc_values["clock_transition_ns"]),
                       ("input transition", sdc_values["input_transition_ns"])):
        if not vals:
            continue
        if max(vals.values()) > hi:
            out.append(f"Warning (rovecrl): SDC {what} {max(vals.values()):g} ns is beyond the last "
                       f"table index {hi:g} ns of {lib.name}: OpenSTA extrapolates")
        if min(vals.values()) < lo:
            out.append(f"Warning (rovecrl): SDC {what} {min(vals.values()):g} ns is below the first "
                       f"table index {lo:g} ns of {lib.name}: OpenSTA extrapolates")
    return out


def sta_one(d: Path, nl, corner: str, freq_hz: float, spef: Path) -> dict:
    d.mkdir(parents=True, exist_ok=True)
    sdc_file = write_atomic(d / f"{nl.top}.sdc", sdc.sdc_text(nl, freq_hz))
    lib = liberty(corner)
    write_atomic(d / "sta.tcl", STA_TCL.format(
        top=nl.top, corner=corner, mhz=freq_hz / 1e6, lib=lib, verilog=Path(nl.path).resolve(),
        sdc=sdc_file.name, spef=Path(spef).resolve()))
    code, log = run(["sta", "-no_init", "-no_splash", "-exit", "sta.tcl"], d, "sta.log", check=False)
    lines = log.splitlines()
    errors = [l for l in lines if re.match(r"\s*(Error|\[ERROR)", l)]
    warnings = [l for l in lines if re.match(r"\s*(Warning|\[WARNING)", l)]
    cs = re.search(r"CHECK_SETUP_BEGIN\n(.*?)CHECK_SETUP_END", log, re.S)
    setup_check = [l for l in (cs.group(1).splitlines() if cs else []) if l.strip()]
    # check_setup's own findings (unclocked, unconstrained, loops) count as warnings
    warnings += [l for l in setup_check if l not in warnings]
    # a driver the SPEF does not annotate is timed without its wires
    unannotated = sum(int(n) for n in re.findall(r"^Found (\d+) (?:partially )?unannotated drivers", log, re.M))
    if unannotated:
        warnings.append(f"{unannotated} drivers not (fully) annotated by {Path(spef).name}")
    warnings += table_range_warnings(lib, sdc.read_sdc(sdc_file.read_text()))
    # a net past its pins' max_transition / max_capacitance (the Liberty's
    # reach, docs/liberty.md) is a timing error, not a remark
    lim = re.search(r"LIMITS_BEGIN\n(.*?)LIMITS_END", log, re.S)
    for sec in re.split(r"^(?=max \w+\s*$)", lim.group(1) if lim else "", flags=re.M):
        m = re.search(r"^(max \w+)\s*$.*?^Pin (\S+).*?^Slack\s+(\S+) \(VIOLATED\)", sec, re.M | re.S)
        if m:
            errors.append(f"limit: {m.group(1)} at {m.group(2)}, slack {m.group(3)}")
    paths = _paths(log)
    done = "STA_DONE" in log
    if code and not errors:
        errors.append(f"sta exit {code}")
    if not done and not errors:
        errors.append("sta stopped before the end of its script")
    return dict(corner=corner, freq_mhz=freq_hz / 1e6, lib=str(lib), sdc=str(sdc_file),
                spef=str(spef), done=done, errors=errors, warnings=warnings, unannotated=unannotated,
                paths_max=sum(p["type"] == "max" for p in paths),
                paths_min=sum(p["type"] == "min" for p in paths),
                worst_setup_ns=_slack(log, "max"), worst_hold_ns=_slack(log, "min"),
                violated=[p["text"] for p in paths if not p["met"]][:20],
                worst_paths={t: min((p for p in paths if p["type"] == t), key=lambda p: p["slack"])["text"]
                             for t in ("max", "min") if any(p["type"] == t for p in paths)})


def sta_clean(s: dict) -> bool:
    return bool(s["done"] and not s["errors"] and s["paths_max"] and s["paths_min"]
                and s["worst_setup_ns"] is not None and s["worst_setup_ns"] >= 0
                and s["worst_hold_ns"] is not None and s["worst_hold_ns"] >= 0)


def sta(d: Path, nl, spefs: dict) -> dict:
    """{corner: {MHz: result}} at every sign-off frequency of library.toml."""
    out = {}
    for corner in config.corners():
        out[corner] = {}
        for mhz in config.library().power_clock.frequencies_mhz:
            out[corner][f"{mhz:g}"] = sta_one(d / corner / f"{mhz:g}MHz", nl, corner, mhz * 1e6,
                                              Path(spefs[corner]["spef"]))
    return out


# ---------------------------------------------------------------- simulation

def simulate(nl, ext: Path, d: Path) -> dict:
    """rovecrl.bench on the extracted block at every corner and sign-off
    frequency, the SDC's output load on the block's outputs:
    {corner: {MHz: result}}. A crash of the bench is a failed sign-off."""
    from . import bench
    load_f = config.library().sdc.output_load_ff * 1e-15

    def one(corner, mhz):
        t0 = time.monotonic()
        try:
            r = bench.run(nl, corner, mhz * 1e6, SIM_CYCLES, d / corner / f"{mhz:g}MHz",
                          spice_top=ext, port_load_f=load_f, vcd="model.vcd")
            r = {k: v for k, v in r.items() if k != "fails"} | {"fails": list(r["fails"])[:8]}
        except Exception as e:
            r = dict(passed=False, error=f"{type(e).__name__}: {e}")
        progress(f"sim {corner} {mhz:g} MHz: {time.monotonic() - t0:.1f} s")
        return r
    # every point at once: rovecrl.spice's slots keep one ngspice run a core
    pts = [(c, m) for c in config.corners() for m in config.library().power_clock.frequencies_mhz]
    with ThreadPoolExecutor(len(pts)) as ex:
        futs = {p: ex.submit(one, *p) for p in pts}
        out = {}
        for (corner, mhz), f in futs.items():
            out.setdefault(corner, {})[f"{mhz:g}"] = f.result()
    return out


# ---------------------------------------------------------------- flow

def step(name, fn, *a, **kw):
    progress(f"{name} ...")
    t0 = time.monotonic()
    out = fn(*a, **kw)
    progress(f"{name} done in {time.monotonic() - t0:.1f} s")
    return out


def out_dir_of(top: str) -> Path:
    return OUT_ROOT / top


def build(netlist_path, out_dir=None, extra_cells=()) -> dict:
    """The whole flow for one netlist; returns the results and writes them to
    out_dir/block.json (default build/block/<top>)."""
    from . import lvs
    from .extract import magic_extract
    kit.pdk_root()  # an unknown kit stops here, before anything is written
    t_start = time.monotonic()
    nl = netlist_mod.parse(netlist_path, extra_cells)
    out = Path(out_dir) if out_dir else out_dir_of(nl.top)
    out.mkdir(parents=True, exist_ok=True)
    top, fill = nl.top, fill_cell()
    cells = list(nl.cells().values())
    P = plan(nl)
    R = dict(top=top, netlist=str(Path(netlist_path).resolve()), out_dir=str(out),
             ports=block_ports(nl), cells=sorted(nl.cells()),
             insts={i.name: dict(cell=i.cell.name, phase=i.phase) for i in nl.insts},
             power_clocks=nl.power_clocks(), rows=P["rows"], row_sites=P["row_sites"],
             floorplan=P["floorplan"])
    fp = P["floorplan"]
    R["area_um2"] = round(fp["die_w"] * fp["die_h"], 3)
    R["core_area_um2"] = round((fp["x1"] - fp["x0"]) * (fp["y1"] - fp["y0"]), 3)

    lefs = [view(f"{kit.SITE_NAME}.lef")] + [cell_lef(c) for c in cells + [fill]]
    R["lef"] = [str(p) for p in lefs]
    R["pnr"] = step("pnr", pnr, out / "pnr", nl, P, lefs)
    R["rcx"] = step("rcx", rcx, out / "rcx", top, Path(R["pnr"]["odb"]).resolve())

    gds = out / f"{top}.gds"
    R["gds"] = step("gds", merge_gds, Path(R["pnr"]["def_file"]), top, [tech_lef()] + lefs,
                    [cell_file(c, "gds") for c in cells + [fill]], gds, R["ports"])

    viol = step("drc", drc.kit_drc, gds, out / "drc", top)
    nw = row_nwell_spacing(gds, top, len(P["rows"]), fp["y0"])
    R["drc"] = dict(kit_violations=len(viol), kit_items=viol[:50], nw_b1_rows=nw,
                    nw_b1=kit.drc_rule("NW_b1"))

    cdl = reference_cdl(nl, out / f"{top}.cdl")
    misses = step("lvs", lvs.kit_lvs, gds, cdl, top, out / "lvs", run_mode="deep")
    ext_cir = sorted((out / "lvs").glob("*_extracted.cir"))
    R["lvs"] = dict(misses=misses, passed=not misses, reference=str(cdl),
                    details=lvs_details(out / "lvs") if misses else [],
                    ports_layout=sorted(subckt_ports(ext_cir[0], top)) if ext_cir else None,
                    ports_reference=sorted(subckt_ports(cdl, top)))

    R["sta"] = step("sta", sta, out / "sta", nl, R["rcx"])

    ext = out / f"{top}.ext.spice"
    step("ext", magic_extract, gds, top, ext, True, out / "magic")
    R["ext"] = dict(netlist=str(ext), coupling_caps=_count_caps(ext))
    R["sim"] = step("sim", simulate, nl, ext, out / "sim")
    # OpenSTA's power with the activity of the model run against the ngspice
    # energy; held by a test (tests/test_block.py), not a sign-off problem
    R["power"] = step("power", power.power, out / "power", nl, R["rcx"], R["sim"],
                      {c: liberty(c) for c in config.corners()})

    R["problems"] = problems(R)
    R["passed"] = not R["problems"]
    write_atomic(out / "block.json", json.dumps(R, indent=1))
    progress(f"{top}: {'clean' if R['passed'] else 'NOT clean'} in {time.monotonic() - t_start:.1f} s; "
             f"results {out / 'block.json'}")
    return R


def _count_caps(netlist):
    return sum(1 for l in Path(netlist).read_text().splitlines() if re.match(r"^C\S*\s", l, re.I))


def problems(R) -> list:
    """Every reason the block is not clean, each with its place: DRC rule and
    location, LVS miss, STA error and violating path, failed simulation."""
    out = []
    p = R["pnr"]
    if p["drt_violations"]:
        out.append(f"detailed route: {p['drt_violations']} violations")
        out += [f"  {l}" for l in p["drt_report"]]
    for rule, where in R["drc"]["kit_items"]:
        out.append(f"kit DRC {rule}: {where}")
    if R["drc"]["kit_violations"] > len(R["drc"]["kit_items"]):
        out.append(f"kit DRC: {R['drc']['kit_violations'] - len(R['drc']['kit_items'])} more")
    for a, b, where in R["drc"]["nw_b1_rows"]:
        out.append(f"NW.b1 {R['drc']['nw_b1']} um between rows {a} and {b}: {where}")
    if not R["lvs"]["passed"]:
        out += [f"LVS: {m}" for m in R["lvs"]["misses"]]
        out += [f"LVS {d}" for d in R["lvs"]["details"]]
    for corner, by_f in R["sta"].items():
        for mhz, s in by_f.items():
            if sta_clean(s):
                continue
            tag = f"STA {corner} {mhz} MHz"
            out += [f"{tag}: {e}" for e in s["errors"]]
            if not s["paths_max"] or not s["paths_min"]:
                out.append(f"{tag}: no timed paths (max {s['paths_max']}, min {s['paths_min']})")
            out.append(f"{tag}: worst setup {s['worst_setup_ns']} ns, worst hold {s['worst_hold_ns']} ns")
            for t in s["violated"]:
                out.append(f"{tag} violated path:\n{t}")
    for corner, by_f in R["sim"].items():
        for mhz, r in by_f.items():
            if not r.get("passed"):
                out.append(f"sim {corner} {mhz} MHz: " +
                           (r.get("error") or f"{r.get('n_fail')} fails: {r.get('fails')}"))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlists", nargs="*", help="block Verilog (default: every block/*.v)")
    a = ap.parse_args(argv)
    paths = [Path(p) for p in a.netlists] or sorted(BLOCKS.glob("*.v"))
    if not paths:
        ap.error(f"no netlist given and none in {BLOCKS}")
    bad = 0
    for p in paths:
        try:
            R = build(p)
        except netlist_mod.NetlistError as e:
            print(f"block: {e}", file=sys.stderr)
            bad += 1
            continue
        for line in R["problems"]:
            print(f"block: {R['top']}: {line}")
        for corner, by_f in R["sta"].items():
            for mhz, st in by_f.items():
                for w in st["warnings"]:
                    print(f"block: {R['top']}: STA {corner} {mhz} MHz: {w}")
        for by_f in R["power"].values():
            for x in by_f.values():
                for m in x["misses"]:
                    print(f"block: {R['top']}: {m}")
        bad += not R["passed"]
    return 1 if bad else 0


if __name__ == "__main__":
    raise SystemExit(main())
