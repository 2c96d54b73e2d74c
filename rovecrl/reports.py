"""The short reports, written fresh into build/reports/ and build/UNMET.md
(never over the committed reports/ and UNMET.md, which CI holds against
them; `make update` copies them over).

    python -m rovecrl.reports

- energy.md: every ECRL cell of the library in its four-stage chain bench on
  its Magic extraction (the headline: an inner stage's energy), against the
  kit's sg13g2_dfrbp_1, both corners, both rates, at every data activity of
  library.toml [energy];
- block_<top>.md: each routed block's figures (from build/block/<top>/block.json);
- triggers.md: each trigger generator's cell bench at every corner and sign-off
  frequency (rovecrl.trigbench, from <build>/trigbench.json when it is current);
- UNMET.md: every figure the project owes and the build does not meet yet.

No run times and no dates: an unchanged source rebuilds byte-equal reports.
Figures carry four significant digits, so the 1 % rule of the check is
not lost in rounding.
"""
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import baseline, bench, block, config, describe, kit, spice, trigbench, views
from .config import library
from .files import write_atomic

FREQS = (10e6, 100e6)
CYCLES = 40
WORKERS = spice.cores()      # ngspice runs at a time: one a core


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


def activities() -> list:
    """The data activities of the energy report (library.toml [energy])."""
    return list(library().energy.activities)


def inner_stages(e) -> list:
    """The stages (1-based) of a chain result that are fed by an ECRL stage
    and loaded by one: all but the first and the last."""
    return list(range(2, e["stages"]))


def inner_energy(e) -> float:
    """The headline: the mean energy per cycle of the inner stages."""
    k = inner_stages(e)
    return sum(e["e_per_stage_J"][i - 1] for i in k) / len(k)


def energy_runs(cells, cycles=CYCLES, workers=WORKERS, acts=None):
    """{(cell, corner, freq, activity): chain result} and
    {(corner, freq, activity): baseline}."""
    acts = activities() if acts is None else acts
    jobs = [(c.name, corner, f, a) for c in cells for corner in spice.CORNERS for f in FREQS
            for a in acts]
    with ThreadPoolExecutor(workers) as ex:
        ec = {j: ex.submit(bench.chain, j[0], j[1], j[2], cycles, activity=j[3]) for j in jobs}
        bl = {(c, f, a): ex.submit(baseline.run_baseline, c, f, cycles, False, a)
              for c in spice.CORNERS for f in FREQS for a in acts}
        return {j: x.result() for j, x in ec.items()}, {j: x.result() for j, x in bl.items()}


def energy_md(cells, ec, bl, cycles=CYCLES) -> str:
    load = library().energy.load_per_rail_ff
    acts = activities()
    first = next(iter(ec.values()))
    stages, inner = first["stages"], inner_stages(first)
    counted = cycles - bench.WARMUP
    inner_words = " and ".join(map(str, inner))
    L = ["# Energy: ECRL cells against sg13g2_dfrbp_1", "",
         "Written by `python -m rovecrl.reports` (`make`); do not edit by hand.", "",
         f"- ECRL: each cell in a {stages}-stage chain of itself (rovecrl.netlist.chain) on its "
         "Magic extraction, ideal trapezoid power clocks (quarter-period ramp, hold, ramp, wait) "
         f"at the corner's supply, {g4(load)} fF on every output rail. Data into stage 1 as a real "
         "ECRL stage gives it: a rail that carries 1 in a cycle is the trapezoid of the previous "
         "phase's power clock in that cycle (it rises in the quarter before stage 1's clock rises "
         "and falls while that clock holds), a rail that carries 0 stays at 0 V. Every stage is "
         "compared with the Verilog model in every cycle.",
         f"- ECRL fJ/stage/cycle (the headline): an inner stage's energy, the mean of stages "
         f"{inner_words}, which are fed by an ECRL stage and loaded by one (stage 1 is fed by the "
         f"sources, stage {stages} drives only its rail loads); a stage's energy is the net "
         "(delivered - returned) energy of its power-clock source over whole cycles. Every "
         "stage's figure is listed below the tables.",
         f"- Data activity a: the probability that a bit differs from the one before "
         f"(rovecrl.bench.bits, seed {bench.SEED}); in the counted cycles exactly "
         f"round(a x {counted}) bits differ. Two column groups: " +
         ", ".join(f"a = {g4(a)}" for a in acts) + ". The dfrbp_1's D carries the same bits as "
         "the chain's first input pair.",
         f"- {cycles} cycles per run, the first {bench.WARMUP} left out of the energy "
         f"({counted} counted); max step T/{spice.STEPS_PER_PERIOD}.",
         f"- dfrbp_1: kit netlist, its clock through {baseline.CLK_BUF} on its own supply, Q with "
         f"{g4(baseline.LOAD_F * 1e15)} fF, RESET_B high, input edges {g4(baseline.EDGE * 1e12)} ps, "
         "one data bit per clock; its energy: its supply plus the clock buffer's supply.",
         "- Corners: " + "; ".join(f"{n} = {c['section']} {c['vdd']:.2f} V {c['temp']} C"
                                   for n, c in spice.CORNERS.items()) + ".", "",
         "| cell | corner | rate | " + " | ".join(
             f"a {g4(a)}: ECRL fJ/stage/cycle | a {g4(a)}: dfrbp fJ/cycle | a {g4(a)}: dfrbp / ECRL"
             for a in acts) + " |",
         "|---|---|---|" + "---|" * (3 * len(acts))]
    for c in cells:
        for corner in spice.CORNERS:
            for f in FREQS:
                row = []
                for a in acts:
                    e, b = inner_energy(ec[(c.name, corner, f, a)]), bl[(corner, f, a)]["e_total_cycle_J"]
                    row += [fj(e), fj(b), g4(b / e)]
                L.append(f"| {c.name} | {corner} | {g4(f / 1e6)} MHz | " + " | ".join(row) + " |")
    L += ["", "Every run: the activity the counted cycles realise, the chain's mean over all "
          f"{stages} stages, the net energy of the data sources (what stage 1's inputs take from a "
          "previous stage; below 0 they give back more than they take), the dfrbp_1's two "
          "supplies.", "",
          "| cell | corner | rate | activity | realised | ECRL chain mean fJ/stage/cycle | "
          "ECRL data fJ/cycle | ECRL pass | dfrbp supply fJ | dfrbp clock-buffer fJ | dfrbp total fJ | "
          "dfrbp pass |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in cells:
        for corner in spice.CORNERS:
            for f in FREQS:
                for a in acts:
                    e, b = ec[(c.name, corner, f, a)], bl[(corner, f, a)]
                    L.append(f"| {c.name} | {corner} | {g4(f / 1e6)} MHz | {g4(a)} | "
                             f"{g4(e['data_changes'][0])} | {fj(e['e_per_inst_cycle_J'])} | "
                             f"{fj(e['e_data_cycle_J'])} | {'yes' if e['passed'] else 'NO'} | "
                             f"{fj(b['e_vdd_cycle_J'])} | {fj(b['e_clkbuf_cycle_J'])} | "
                             f"{fj(b['e_total_cycle_J'])} | {'yes' if b['passed'] else 'NO'} |")
    L += ["", f"ECRL energy per stage (fJ/cycle, stages 1..{stages}, stage k on phase k; "
          f"the headline is the mean of stages {inner_words}):", ""]
    for c in cells:
        for corner in spice.CORNERS:
            for f in FREQS:
                for a in acts:
                    e = ec[(c.name, corner, f, a)]
                    L.append(f"- {c.name} {corner} {g4(f / 1e6)} MHz a {g4(a)}: " +
                             ", ".join(fj(x) for x in e["e_per_stage_J"]))
    return "\n".join(L) + "\n"


def unmet_rows(cells, ec, bl, trig=None) -> list:
    """[(figure, measured, why)] of every figure the project owes and the
    build does not meet. Each row is computed from what the build measured.
    trig: {generator: trigbench sign-off}: each target missed is a row."""
    rows = []
    for c in trigger_cells():
        if c.name not in (trig or {}):
            continue
        for t, m, ok in trigbench.targets_met(c, trig[c.name]):
            if not ok:
                shown = m if isinstance(m, str) else f"{g4(m)} fJ per cycle"
                rows.append((f"{c.name}: {t}", f"{shown} (reports/triggers.md)",
                             c.targets.get("why", "") if "fJ" in t else TRIGGER_WHY))
    cpu = config.raw().get("measured", {}).get("ci_cpu_minutes")
    limit = config.gate("ci_minutes_2_cores")
    if cpu is not None and cpu / 2 > limit:
        rows.append((f"CI within {g4(limit)} minutes on 2 cores",
                     f"{g4(cpu)} CPU-minutes for a clean make check, at least {g4(cpu / 2)} minutes on 2 cores "
                     "(library.toml [measured])",
                     "the trigger generators' constraint searches take most of it, once in the characterizer "
                     "and again in the independent re-simulation; on 8 cores it runs in about half an hour"))
    seq = [c for c in describe.library_cells() if c.sequential]
    if not seq:
        tt, acts = next(iter(spice.CORNERS)), activities()
        measured = "; ".join(
            f"{c.name} inner stage only: " +
            " and ".join(f"{fj(inner_energy(ec[(c.name, tt, 10e6, a)]))}" for a in acts) +
            " fJ/stage/cycle at activity " + " and ".join(g4(a) for a in acts) +
            f" ({tt}, 10 MHz, extracted) against " +
            " and ".join(fj(bl[(tt, 10e6, a)]["e_total_cycle_J"]) for a in acts) +
            " fJ/cycle for dfrbp_1 (reports/energy.md)" for c in cells)
        rows.append(("ECRL sequential energy against sg13g2_dfrbp_1", measured,
                     "no ECRL D flip-flop yet (the trigger generators: reports/triggers.md), and the four-phase sources are "
                     "ideal: the power-clock generator's own loss is not counted, so the question "
                     "\"do ECRL sequential cells earn their area\" is still open"))
    return rows


# Why a generator misses a sign-off point (reports/triggers.md has the figures).
TRIGGER_WHY = ("the pulse does not lift the flip-flop load's trigger inputs enough to write there "
               "(see the peak column of reports/triggers.md)")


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
    if "power" in R:
        L += ["", "## Power (OpenSTA report_power against the extracted block in ngspice)", "",
              "OpenSTA: the corner's Liberty, OpenRCX SPEF and rovecrl.sdc, with the activity (VCD) of "
              "the bench's Verilog-model run stretched to the real period (rovecrl.power). ngspice: the "
              "net energy of the power-clock sources per cycle x frequency, the same stimulus. Gate: "
              f"within {g4(config.gate('power_vs_sim_rel') * 100)} % at the corners paired with the "
              "nominal RC (ngspice runs on Magic's nominal extraction); the others are reported only.", "",
              "| corner | MHz | internal (nW) | switching (nW) | leakage (nW) | OpenSTA (nW) | "
              "ngspice (nW) | OpenSTA / ngspice | within |", "|---|---|---|---|---|---|---|---|---|"]
        for c, by_f in R["power"].items():
            for mhz, x in by_f.items():
                nw = [g4_or_dash(None if x.get(k) is None else x[k] * 1e9)
                      for k in ("internal_W", "switching_W", "leakage_W", "total_W", "sim_W")]
                within = ("NO" if x["misses"] else "yes") if x.get("gated") else "not gated"
                L.append(f"| {c} | {mhz} | {' | '.join(nw)} | {g4_or_dash(x.get('ratio'))} | {within} |")
    L += ["", f"Verdict: {'clean' if R['passed'] else 'NOT clean'}."]
    L += [f"- {x.splitlines()[0]}" for x in R["problems"]]
    return "\n".join(L) + "\n"


def trigger_cells():
    return [c for c in describe.library_cells() if c.kind == "trigger"]


def _area(c) -> str:
    gds = views.gds_of(c)
    return f"{g4(views.area(gds, c.name))} um^2" if gds.is_file() else "no layout yet"


def triggers_md(cells, res) -> str:
    """reports/triggers.md from each generator's sign-off (res: {cell:
    trigbench.signoff() result}) and its description's [targets]."""
    first = next(iter(res[cells[0].name]["points"].values()))
    ld = first["load"]
    lo = config.gate("swing_low_max_fraction")
    L = ["# Trigger generators: the cell bench", "",
         "Written by `python -m rovecrl.reports` (`make`) from each generator's sign-off "
         "(`python -m rovecrl.trigbench CELL`: build/<cell>/trigbench.json); do not edit by hand.", "",
         "- Bench (rovecrl.trigbench): the generator's netlist (its Magic extraction where it has one, "
         "else its schematic), ideal trapezoid power clocks (quarter-period ramp, hold, ramp, wait): "
         "its power clock, each clock_in pin its phase after it; the DC supply at the corner's voltage.",
         f"- The enable: a full-swing source (0 V to the supply), one value a cycle, changing in the "
         f"middle of the enable-window clock's wait with a {g4(bench.enable_ramp_s() * 1e9)} ns ramp "
         "(the Liberty's smallest data transition: the enable of a static gate; a slow edge adds a "
         "crowbar in the generator's static input stage that these figures do not hold). "
         f"{first['cycles']} cycles, the first {first['warmup']} left out ({trigbench.COUNTED} counted): "
         f"rovecrl.bench.bits at activity 0.5 from the first seed at or after {trigbench.SEED} whose "
         f"counted cycles are half pulsing and half blocked and hold a run of "
         f"{trigbench.LONG_RUN} or more and a single cycle of each kind (seed {first['seed']}).",
         f"- Load: {ld['flip_flops']} x {ld['flip_flop']} (library.toml [energy] trigger_load, its "
         f"schematic) on the pulsing rail (their trigger pin), their power clock a source of its own "
         f"with the generator's power-clock waveform, fixed-seed data of their own shaped as a "
         f"previous ECRL stage drives it, {g4(ld['rail_ff'])} fF on each of their output rails; "
         f"{g4(ld['rail_ff'])} fF on every trigger_out rail. A complement rail carries its "
         f"{g4(ld['rail_ff'])} fF only: what the holding flip-flop of a later issue puts there is not "
         "known yet.",
         "- Checks, every cycle after the first: every trigger_out rail against the cell's Verilog "
         f"model in iverilog (a 1 crosses {g4(config.gate('trigger_high_min_fraction') * 100)} % of the supply within "
         "the rise clock's ramp up and stays above it to the ramp's end; a 0 stays at most "
         f"{g4(lo * 100)} % through the ramp up and the hold); every flip-flop written in a pulsing "
         "cycle (its value and the swing gate at mid-hold) and keeping its value in a blocked one. "
         "The bench verdict is the model comparison and the writes; held values lost are listed "
         "apart (the load holds by residue alone).",
         "- Energy per cycle: delivered minus returned by each of the cell's sources over a cycle "
         "window of one period of the enable-window clock, from its rise "
         f"{g4(first['window_start_quarters'] / 4)} of a period before the power clock's ramp up; "
         "the enable's change to the next cycle's value (in the window's last eighth) counts with "
         "the cycle it leaves. 'held low' / 'held high': the steady cycles (the enable the same "
         "before, in and after the cycle); 'per change': what the cycles around a change of the "
         "enable cost above the steady ones, per change (an ECRL output's residue, the charge on "
         "the load, is thrown away when the other rail pulses next); 'mean': over all counted "
         "cycles (activity 0.5, half of each kind). A figure below 0: the "
         "source took back more than it gave in those windows (charge an edge of the enable or of "
         "another clock pushes into it through gate capacitance); the mean is the cell's. The "
         "enable's source and the loads' clock and data sources are not the cell's; the loads' "
         "clock is listed apart.",
         "- Corners: " + "; ".join(f"{n} = {c['section']} {c['vdd']:.2f} V {c['temp']} C"
                                   for n, c in spice.CORNERS.items()) + "."]
    for c in cells:
        pts = res[c.name]["points"]
        r = trigbench.roles(c)
        x0 = next(iter(pts.values()))
        srcs = ([r["supply"]] if r["supply"] else []) + c.clocks + ["total"]
        on = next(e for e, p in zip(x0["enable"], x0["pulse"]) if p)
        kinds = [("steady_pulsing", f"{r['enable']} held {on}, pulsing"),
                 ("steady_blocked", f"{r['enable']} held {1 - on}, blocked"),
                 ("per_change", f"per change of {r['enable']}"), ("mean", "mean at activity 0.5")]
        L += ["", f"## {c.name}", "", f"{c.summary}.", "",
              f"- Netlist: {x0['netlist_kind']} ({rel(x0['netlist'])}); area: {_area(c)}.",
              f"- Pulse: {r['pulsing']} rises with {r['rise']}'s ramp up and falls with "
              + (f"{r['fall']}'s ramp down (its charge returns)" if r["fall"] == r["rise"]
                 else f"{r['fall']}'s fall (clamped)") + f"; {r['enable']} held against {r['window']}."
              + (f" {r['complement']}: the complement, {g4(ld['rail_ff'])} fF." if r["complement"] else ""),
              "", "Energy per cycle (fJ):", "",
              "| corner | rate | cycles | " + " | ".join(srcs) + " |",
              "|---|---|---|" + "---|" * len(srcs)]
        here = [(corner, f, pts[trigbench.point_key(corner, f)]) for corner, f in trigbench.points()
                if trigbench.point_key(corner, f) in pts]
        for corner, f, x in here:
            for k, words in kinds:
                L.append(f"| {corner} | {g4(f / 1e6)} MHz | {words} | " +
                         " | ".join(fj(x["energy_J"][s][k]) for s in srcs) + " |")
        p = r["pulsing"]
        L += ["", "Levels and checks:", "",
              f"| corner | rate | bench | {p} peak to mid-hold (V) | peak / supply (%) | "
              f"{p} max in blocked cycles (% supply) | in quarter | {p} max in {r['power_clock']}'s "
              "wait (% supply) | after a cycle | flip-flops written | held values lost | loads' clock "
              "fJ/cycle |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for corner, f, x in here:
            written = "yes" if x["passed_flip_flops"] else f"NO, {x['n_write_fail']} of {x['ff_written']}"
            L.append(f"| {corner} | {g4(f / 1e6)} MHz | {'pass' if x['passed'] else 'FAIL'} | "
                     f"{g4(x['peak_v'])} | {g4(x['peak_frac'] * 100)} | {g4(x['blocked_max_frac'] * 100)} | "
                     f"{x['blocked_max_quarter']} | {g4(x['wait_max_frac'] * 100)} | {x['wait_max_after']} | "
                     f"{written} | {x['n_hold_fail']} of {x['ff_held']} | {fj(x['load_clock_J']['mean'])} |")
    L += ["", "## Targets (each generator's cell.toml [targets]; a miss is a row of UNMET.md)", "",
          "| generator | target | measured | met |", "|---|---|---|---|"]
    for c in cells:
        for t, m, ok in trigbench.targets_met(c, res[c.name]):
            shown = "-" if m is None else (m if isinstance(m, str) else f"{g4(m)} fJ")
            L.append(f"| {c.name} | {t} | {shown} | {'yes' if ok else 'NO'} |")
    return "\n".join(L) + "\n"


def write_triggers(out_reports: Path = None) -> dict:
    """triggers.md into out_reports (default build/reports) when the library
    has trigger generators; returns {cell: sign-off}. A failing point is
    printed, and stands in the report."""
    cells = trigger_cells()
    if not cells:
        return {}
    res = {c.name: trigbench.results(c) for c in cells}
    write_atomic(Path(out_reports or kit.FRESH_REPORTS) / "triggers.md", triggers_md(cells, res))
    for c in cells:
        for k, x in res[c.name]["points"].items():
            if not x["passed"]:
                print(f"reports: {c.name} {k} MHz: the trigger bench fails (triggers.md)", file=sys.stderr)
    return res


def write_all(out_reports: Path = None, out_unmet: Path = None):
    out_reports = Path(out_reports or kit.FRESH_REPORTS)
    out_unmet = Path(out_unmet or kit.BUILD / "UNMET.md")
    cells = ecrl_cells()
    ec, bl = energy_runs(cells)
    write_atomic(out_reports / "energy.md", energy_md(cells, ec, bl))
    trig = write_triggers(out_reports)
    for res in sorted((kit.BUILD / "block").glob("*/block.json")):
        R = json.loads(res.read_text())
        write_atomic(out_reports / f"block_{R['top']}.md", block_md(R))
    write_atomic(out_unmet, unmet_md(unmet_rows(cells, ec, bl, trig)))
    bad = [j for j, r in list(ec.items()) + list(bl.items()) if not r["passed"]]
    for j in bad:
        print(f"reports: {j}: the bench failed", file=sys.stderr)
    print(f"reports: wrote {out_reports} and {out_unmet}")
    return not bad


def main(argv=None):
    return 0 if write_all() else 1


if __name__ == "__main__":
    sys.exit(main())
