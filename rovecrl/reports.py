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

from . import baseline, bench, describe, kit, spice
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


def block_md(R) -> str:
    """A routed block's report from its block.json (rovecrl.block)."""
    from .block import report_text
    return report_text(R)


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
