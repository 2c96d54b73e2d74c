"""The short reports, written fresh into build/reports/ and build/UNMET.md
(never over the committed reports/ and UNMET.md, which CI holds against
them; `make update` copies them over).

    python -m rovecrl.reports

- energy.md: every ECRL cell of the library in its four-stage chain bench on
  its Magic extraction, against the kit's sg13g2_dfrbp_1, both corners;
- block_<top>.md: each routed block's figures (from build/block/<top>/block.json);
- UNMET.md: every figure the project owes and the build does not meet yet.

No run times and no dates: an unchanged source rebuilds byte-equal reports.
Figures carry four significant digits, so the 1 % rule of the check is
not lost in rounding.
"""
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import baseline, bench, block, config, describe, kit, spice
from .config import library
from .files import write_atomic

FREQS = (10e6, 100e6)
CYCLES = 40
WORKERS = 2


def g4(x) -> str:
    """Four significant digits, no exponent for the sizes we print."""
    return f"{x:.4g}" if abs(x) >= 1e-3 or x == 0 else f"{x:.3e}"


def fj(x) -> str:
    return g4(x * 1e15)


def rel(p) -> str:
    try:
        return str(Path(p).resolve().relative_to(kit.ROOT))
    except ValueError:
        return str(p)


def ecrl_cells():
    return [c for c in describe.library_cells() if c.kind == "ecrl" and not c.sequential]


def energy_runs(cells, cycles=CYCLES, workers=WORKERS):
    """{(cell, corner, freq): chain result} and {(corner, freq): baseline}."""
    jobs = [(c.name, corner, f) for c in cells for corner in spice.CORNERS for f in FREQS]
    with ThreadPoolExecutor(workers) as ex:
        ec = {j: ex.submit(bench.chain, j[0], j[1], j[2], cycles) for j in jobs}
        bl = {(c, f): ex.submit(baseline.run_baseline, c, f, cycles, False)
              for c in spice.CORNERS for f in FREQS}
        return {j: x.result() for j, x in ec.items()}, {j: x.result() for j, x in bl.items()}


def energy_md(cells, ec, bl, cycles=CYCLES) -> str:
    load = library().energy.load_per_rail_ff
    L = ["# Energy: ECRL cells against sg13g2_dfrbp_1", "",
         "Written by `python -m rovecrl.reports` (`make`); do not edit by hand.", "",
         f"- ECRL: each cell in a {4}-stage chain of itself (rovecrl.netlist.chain) on its Magic "
         "extraction, ideal trapezoid power clocks (quarter-period ramp, hold, ramp, wait) at the "
         f"corner's supply, {g4(load)} fF on every output rail; energy = net (delivered - returned) "
         "of the four power-clock sources over whole cycles / (stages x cycles). Data: ideal "
         "dual-rail sources into the first stage; every stage is compared with the Verilog model "
         "in every cycle.",
         f"- {cycles} cycles per run, the first {bench.WARMUP} left out of the energy "
         f"({cycles - bench.WARMUP} counted); random data (activity 0.5), seed {bench.SEED}; "
         f"max step T/{spice.STEPS_PER_PERIOD}.",
         f"- dfrbp_1: kit netlist, its clock through {baseline.CLK_BUF} on its own supply, Q with "
         f"{g4(baseline.LOAD_F * 1e15)} fF, RESET_B high, input edges {g4(baseline.EDGE * 1e12)} ps, "
         "one data bit per clock.",
         "- Corners: " + "; ".join(f"{n} = {c['section']} {c['vdd']:.2f} V {c['temp']} C"
                                   for n, c in spice.CORNERS.items()) + ".", "",
         "| cell | corner | rate | ECRL fJ/stage/cycle | ECRL data fJ/cycle | ECRL pass | "
         "dfrbp VDD fJ | dfrbp clock-buffer fJ | dfrbp total fJ | dfrbp pass | dfrbp / ECRL |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in cells:
        for corner in spice.CORNERS:
            for f in FREQS:
                e, b = ec[(c.name, corner, f)], bl[(corner, f)]
                L.append(f"| {c.name} | {corner} | {g4(f / 1e6)} MHz | {fj(e['e_per_inst_cycle_J'])} | "
                         f"{fj(e['e_data_cycle_J'])} | {'yes' if e['passed'] else 'NO'} | "
                         f"{fj(b['e_vdd_cycle_J'])} | {fj(b['e_clkbuf_cycle_J'])} | "
                         f"{fj(b['e_total_cycle_J'])} | {'yes' if b['passed'] else 'NO'} | "
                         f"{g4(b['e_total_cycle_J'] / e['e_per_inst_cycle_J'])} |")
    L += ["", "ECRL energy per phase (fJ/cycle, stages 1..4; stage 1 has ideal inputs, "
          "stage 4 no next stage):", ""]
    for c in cells:
        for corner in spice.CORNERS:
            for f in FREQS:
                e = ec[(c.name, corner, f)]
                L.append(f"- {c.name} {corner} {g4(f / 1e6)} MHz: " +
                         ", ".join(fj(x) for x in e["e_per_phase_J"].values()))
    return "\n".join(L) + "\n"


def unmet_rows(cells, ec, bl) -> list:
    """[(figure, measured, why)] of every figure the project owes and the
    build does not meet. Each row is computed from what the build measured."""
    rows = []
    seq = [c for c in describe.library_cells() if c.sequential]
    if not seq:
        tt = next(iter(spice.CORNERS))
        measured = "; ".join(
            f"{c.name} stage only: {fj(ec[(c.name, tt, 10e6)]['e_per_inst_cycle_J'])} fJ/stage/cycle "
            f"({tt}, 10 MHz, extracted) against {fj(bl[(tt, 10e6)]['e_total_cycle_J'])} fJ/cycle "
            "for dfrbp_1 (reports/energy.md)" for c in cells)
        rows.append(("ECRL sequential energy against sg13g2_dfrbp_1", measured,
                     "no ECRL D flip-flop or trigger generator yet, and the four-phase sources are "
                     "ideal: the power-clock generator's own loss is not counted, so the question "
                     "\"do ECRL sequential cells earn their area\" is still open"))
    return rows


def unmet_md(rows) -> str:
    L = ["# Figures not yet met", "",
         "One row a figure; CI prints this file at the end of every run. No release while",
         "a row stands. Written by `python -m rovecrl.reports` from what the build measured;",
         "CI holds the committed file against it.", "",
         "| figure | measured | why it is not met yet |", "|---|---|---|"]
    L += [f"| {f} | {m} | {w} |" for f, m, w in rows]
    return "\n".join(L) + "\n"


def g4_or_dash(x) -> str:
    return "-" if x is None else g4(x)


def block_md(R) -> str:
    """A routed block's report (rovecrl.reports writes it): figures only, no
    run times, no dates, no absolute paths, so an unchanged source gives the
    same text."""
    fp, p = R["floorplan"], R["pnr"]
    tpl = block.library_template()
    um = lambda dbu: g4_or_dash(dbu / 1000)
    L = [f"# Block: {R['top']}", "",
         f"Written by `python -m rovecrl.block {rel(R['netlist'])}`; numbers from "
         f"build/block/{R['top']}/block.json.", "",
         f"## Place and route (plain OpenROAD, site {kit.SITE_NAME} {kit.SITE_WIDTH} x "
         f"{kit.CELL_HEIGHT} um)", "",
         "| figure | value |", "|---|---|",
         f"| die | {g4_or_dash(fp['die_w'])} x {g4_or_dash(fp['die_h'])} um = {g4_or_dash(R['area_um2'])} um^2 |",
         f"| core | ({g4_or_dash(fp['x0'])}, {g4_or_dash(fp['y0'])}) to ({g4_or_dash(fp['x1'])}, {g4_or_dash(fp['y1'])}) um, "
         f"{g4_or_dash(R['core_area_um2'])} um^2 |",
         f"| rows | {len(R['rows'])}, one per phase in use, R0/MX alternating, {R['row_sites']} sites each |",
         f"| cells | {len(p['placed'])} ({', '.join(R['cells'])}) + {p['fillers']} {p['fill_cell']} |",
         f"| routed wire length | {g4_or_dash(p['wire_length_um'])} um (Metal2-Metal4) |",
         f"| detailed-route violations | {p['drt_violations']} |",
         f"| power-clock NDR width | {g4_or_dash(tpl.metal2_track_width_um)} um |", "",
         "| row | phase | orient | instances (x um) |", "|---|---|---|---|"]
    for n, row in enumerate(R["rows"], 1):
        L.append(f"| {n} | {row['phase']} | {row['orient']} | " +
                 ", ".join(f"{i} ({um(p['placed'][i]['x'])})" for i in row["insts"]) + " |")
    L += ["", "## Parasitics (OpenRCX, the kit's rules of each corner's RC corner)", "",
          "| corner | RC | rules | nets | total C (fF) |", "|---|---|---|---|---|"]
    for c, x in R["rcx"].items():
        L.append(f"| {c} | {x['rc']} | {Path(x['rules']).name} | {x['nets']} | "
                 f"{g4_or_dash(x['total_cap_pf'] * 1e3)} |")
    d, v = R["drc"], R["lvs"]
    L += ["", "## DRC and LVS", "",
          f"- kit DRC (run_drc.py --no_density) on {R['top']}.gds: {d['kit_violations']} violations",
          f"- NW.b1 ({g4_or_dash(d['nw_b1'])} um) between the NWells of different rows (phases): "
          f"{len(d['nw_b1_rows'])} violations",
          f"- kit LVS (deep) against {R['top']}.cdl (from the netlist): "
          f"{'PASS' if v['passed'] else 'FAIL: ' + '; '.join(v['misses'])}; ports "
          f"{'equal' if v['ports_layout'] == v['ports_reference'] else 'DIFFER'}: "
          f"{', '.join(v['ports_reference'])}",
          "", "## Static timing (OpenSTA: corner Liberty + OpenRCX SPEF + rovecrl.sdc)", "",
          "| corner | MHz | errors | warnings | worst setup slack (ns) | worst hold slack (ns) | "
          "paths (max/min) | clean |", "|---|---|---|---|---|---|---|---|"]
    for c, by_f in R["sta"].items():
        for mhz, s in by_f.items():
            L.append(f"| {c} | {mhz} | {len(s['errors'])} | {len(s['warnings'])} | "
                     f"{g4_or_dash(s['worst_setup_ns'])} | {g4_or_dash(s['worst_hold_ns'])} | "
                     f"{s['paths_max']}/{s['paths_min']} | {'yes' if block.sta_clean(s) else 'NO'} |")
    L += ["", f"## Simulation of the extracted block (Magic, {R['ext']['coupling_caps']} capacitors)", ""]
    L += [f"rovecrl.bench against the cells' Verilog models, {block.SIM_CYCLES} cycles, "
          f"{g4_or_dash(config.library().sdc.output_load_ff)} fF on every output port.", "",
          "| corner | MHz | pass | fails | worst high / peak | worst low / peak | "
          "E per instance per cycle (fJ) |", "|---|---|---|---|---|---|---|"]
    for c, by_f in R["sim"].items():
        for mhz, r in by_f.items():
            if "error" in r:
                L.append(f"| {c} | {mhz} | NO | the bench failed: {r['error']} | | | |")
                continue
            L.append(f"| {c} | {mhz} | {'yes' if r['passed'] else 'NO'} | {r['n_fail']} | "
                     f"{g4_or_dash(r['worst_high_frac'])} | {g4_or_dash(r['worst_low_frac'])} | "
                     f"{g4_or_dash(r['e_per_inst_cycle_J'] * 1e15)} |")
    L += ["", f"Verdict: {'clean' if R['passed'] else 'NOT clean'}."]
    L += [f"- {x.splitlines()[0]}" for x in R["problems"]]
    return "\n".join(L) + "\n"


def write_all(out_reports: Path = None, out_unmet: Path = None):
    out_reports = Path(out_reports or kit.FRESH_REPORTS)
    out_unmet = Path(out_unmet or kit.BUILD / "UNMET.md")
    cells = ecrl_cells()
    ec, bl = energy_runs(cells)
    write_atomic(out_reports / "energy.md", energy_md(cells, ec, bl))
    for res in sorted((kit.BUILD / "block").glob("*/block.json")):
        R = json.loads(res.read_text())
        write_atomic(out_reports / f"block_{R['top']}.md", block_md(R))
    write_atomic(out_unmet, unmet_md(unmet_rows(cells, ec, bl)))
    bad = [j for j, r in list(ec.items()) + list(bl.items()) if not r["passed"]]
    for j in bad:
        print(f"reports: {j}: the bench failed", file=sys.stderr)
    print(f"reports: wrote {out_reports} and {out_unmet}")
    return not bad


def main(argv=None):
    return 0 if write_all() else 1


if __name__ == "__main__":
    sys.exit(main())
