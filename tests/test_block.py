"""Routed blocks from their netlists (rovecrl.block): block/ecrl_pipe4.v (one
instance a row) and tests/cases/blocks/ecrl_lanes2.v (two lanes, two
instances a row, crossing between phases 2 and 3). Each is built once per
session into build/tests/block/<top> (a module fixture, about 40 s each):
routing, kit DRC, NW.b1 between phase rows, kit LVS, OpenRCX + OpenSTA at
every corner and sign-off frequency, the extracted block in the bench,
OpenSTA's report_power (the VCD of the model run) against its energy.
Damaged copies (rows too close, a wrong phase in the LVS reference, a bad
netlist) must each be caught.
"""
import json
import re
import shutil
from pathlib import Path

import pytest

from rovecrl import block, config, gates, kit, lvs, netlist, power, reports, sdc
from rovecrl.files import subckt_ports

CASES = Path(__file__).parent / "cases" / "blocks"
NETLISTS = [kit.ROOT / "block" / "ecrl_pipe4.v", CASES / "ecrl_lanes2.v"]
WORK = kit.BUILD / "tests" / "block"
CORNERS = list(config.corners())
FREQS = [f"{f:g}" for f in config.library().power_clock.frequencies_mhz]
GRID_DBU = 5          # 0.005 um, the manufacturing grid


def fresh_dir(*parts) -> Path:
    d = WORK.joinpath(*parts)
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


@pytest.fixture(scope="module", params=NETLISTS, ids=lambda p: p.stem)
def built(request):
    """(Netlist, results) of one build of a netlist, shared by the module's tests."""
    nl = netlist.parse(request.param)
    R = block.build(request.param, out_dir=WORK / nl.top)
    return nl, R


def _layout(gds):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    return ly


def _wells(ly, top):
    """[(inst, NWell region in the top's coordinates)] of every instance with a well."""
    import klayout.db as db
    li = ly.find_layer(*block.NWELL)
    out = []
    for inst in ly.cell(top).each_inst():
        w = db.Region(inst.cell.begin_shapes_rec(li)).transformed(inst.cplx_trans)
        if not w.is_empty():
            out.append((inst, w))
    return out


def _row_of(R, inst, dbu):
    return int((inst.bbox().center().y * dbu - R["floorplan"]["y0"]) // kit.CELL_HEIGHT)


def _nwell_check(R, gds):
    return block.row_nwell_spacing(gds, R["top"], len(R["rows"]), R["floorplan"]["y0"])


# ------------------------------------------------------------------ place and route
def test_fill_lef_is_spacer_with_ground():
    fill = block.fill_cell()
    text = block.cell_lef(fill).read_text()
    assert "CLASS CORE SPACER ;" in text
    assert f"PIN {config.library().template.ground}" in text and "USE GROUND ;" in text
    assert f"SITE {kit.SITE_NAME} ;" in text


def test_routed_clean_one_row_per_phase(built):
    nl, R = built
    p = R["pnr"]
    assert p["drt_violations"] == 0, p["drt_report"]
    assert p["wire_length_um"] > 0
    assert sorted(p["placed"]) == sorted(i.name for i in nl.insts)
    phases = sorted({i.phase for i in nl.insts})
    assert [r["phase"] for r in R["rows"]] == phases
    y0 = round(R["floorplan"]["y0"] * 1000)
    h = round(kit.CELL_HEIGHT * 1000)
    site = round(kit.SITE_WIDTH * 1000)
    for k, row in enumerate(R["rows"]):
        assert sorted(row["insts"]) == sorted(i.name for i in nl.insts if i.phase == row["phase"])
        spans = []
        for n in row["insts"]:
            s = p["placed"][n]
            # in its phase's row; rows alternate so neighbours share a ground rail
            assert s["y"] == y0 + k * h, (n, s)
            assert s["orient"] == ("R0" if k % 2 == 0 else "MX"), (n, s)
            assert (s["x"] - round(R["floorplan"]["x0"] * 1000)) % site == 0
            cell = next(i.cell for i in nl.insts if i.name == n)
            w = round(block.lef_size(block.cell_lef(cell), cell.name)[0] * 1000)
            spans.append((s["x"], s["x"] + w))
        spans.sort()
        assert all(a[1] <= b[0] for a, b in zip(spans, spans[1:])), spans
    # every free site filled: filler sites + cell sites = rows x row sites
    assert p["fillers"] == sum(R["row_sites"] - r["cell_sites"] for r in R["rows"])


def test_two_instances_share_a_row_in_the_lanes():
    nl = netlist.parse(CASES / "ecrl_lanes2.v")
    P = block.plan(nl)
    assert all(len(r["insts"]) == 2 for r in P["rows"])
    assert not {i.name for i in nl.insts} & {f"s{k}" for k in range(1, 5)}


def test_port_labels_on_kit_text_layers(built):
    nl, R = built
    deck_layers = {"/".join(map(str, v)) for v in block.TEXT_LAYERS.values()}
    labels = R["gds"]["labels"]
    assert sorted(labels) == sorted(list(nl.ports) + [config.library().template.ground])
    for port, layers in labels.items():
        assert set(layers) <= deck_layers, (port, layers)


# ------------------------------------------------------------------ DRC
def test_kit_drc_zero(built):
    _, R = built
    assert R["drc"]["kit_violations"] == 0, R["drc"]["kit_items"]


def test_nwell_rows_apart(built):
    _, R = built
    gds = Path(R["gds"]["gds"])
    assert R["drc"]["nw_b1_rows"] == []
    assert _nwell_check(R, gds) == []


def test_nwell_check_sees_close_rows(built):
    # damage: an instance of row 2 moved 2.5 um down, its well within NW.b1 of row 1's
    import klayout.db as db
    _, R = built
    ly = _layout(R["gds"]["gds"])
    inst = next(i for i, _ in _wells(ly, R["top"]) if _row_of(R, i, ly.dbu) == 1)
    inst.transform(db.Trans(0, -round(2.5 / ly.dbu)))
    bad_gds = fresh_dir(R["top"], "nwell_close") / "close.gds"
    ly.write(str(bad_gds))
    bad = _nwell_check(R, bad_gds)
    assert any((a, b) == (1, 2) for a, b, _ in bad), bad


def test_nwell_check_edge_one_grid_step(built):
    """The check's edge: wells of neighbouring rows exactly NW.b1 apart pass,
    one grid step (0.005 um) closer fail; the placed block passes as it stands."""
    import klayout.db as db
    _, R = built
    gds = Path(R["gds"]["gds"])
    assert _nwell_check(R, gds) == []
    ly = _layout(gds)
    d = round(kit.drc_rule("NW_b1") / ly.dbu)
    wells = [(i.trans, _row_of(R, i, ly.dbu), w.bbox()) for i, w in _wells(ly, R["top"])]
    # the closest pair of wells in neighbouring rows that face each other
    best = None
    for ta, ra, wa in wells:
        for tb, rb, wb in wells:
            if rb != ra + 1 or min(wa.right, wb.right) <= max(wa.left, wb.left):
                continue
            gap = wb.bottom - wa.top
            if best is None or gap < best[0]:
                best = (gap, tb, ra, rb)
    assert best, "no wells facing each other in neighbouring rows"
    gap, tb, ra, rb = best
    assert gap >= d

    def moved(by, tag):
        lay = _layout(gds)
        top = lay.cell(R["top"])
        inst = next(i for i in top.each_inst() if i.trans == tb and i.cell.name != block.fill_cell().name)
        inst.transform(db.Trans(0, -by))       # towards the row below
        out = fresh_dir(R["top"], f"nwell_edge_{tag}") / f"{tag}.gds"
        lay.write(str(out))
        return _nwell_check(R, out)

    assert moved(gap - d, "at") == []
    bad = moved(gap - d + GRID_DBU, "over")
    assert [(a, b) for a, b, _ in bad] == [(ra + 1, rb + 1)], bad


# ------------------------------------------------------------------ LVS
def test_kit_lvs_pass_ports_equal(built):
    nl, R = built
    assert R["lvs"]["passed"], R["lvs"]["misses"]
    want = sorted(list(nl.ports) + [config.library().template.ground])
    assert R["lvs"]["ports_layout"] == R["lvs"]["ports_reference"] == want


def test_reference_has_every_pin(built):
    nl, R = built
    ref = Path(R["lvs"]["reference"]).read_text()
    for i in nl.insts:
        line = next(l for l in ref.splitlines() if l.split()[:1] == [f"X{i.name}"])
        assert len(line.split()) == len(i.cell.pins) + 2, line
        assert config.library().template.ground in line.split()


def test_kit_lvs_sees_wrong_phase(built):
    # damage in the reference: an instance of phase 2 on phase 3's power clock
    nl, R = built
    names = config.library().power_clock.names
    inst = next(i for i in nl.insts if i.phase == 2)
    cdl = block.cell_file(inst.cell, "cdl")
    k = subckt_ports(cdl, inst.cell.name).index(inst.cell.power_clock)
    ref = Path(R["lvs"]["reference"]).read_text()
    lines = ref.splitlines()
    n = next(j for j, l in enumerate(lines) if l.split()[:1] == [f"X{inst.name}"])
    w = lines[n].split()
    assert w[1 + k] == names[1]
    w[1 + k] = names[2]
    lines[n] = " ".join(w)
    d = fresh_dir(R["top"], "lvs_wrong_phase")
    (d / "wrong.cdl").write_text("\n".join(lines) + "\n")
    misses = lvs.kit_lvs(R["gds"]["gds"], d / "wrong.cdl", R["top"], d / "kit", run_mode="deep")
    assert misses
    assert block.lvs_details(d / "kit"), "the LVS miss is not itemised"


# ------------------------------------------------------------------ parasitics and STA
def test_one_spef_per_corner(built):
    nl, R = built
    for corner, c in config.corners().items():
        x = R["rcx"][corner]
        assert Path(x["rules"]) == kit.tech("librelane", "openrcx", f"ihp-sg13g2.{c['rc']}.magic.rules")
        text = Path(x["spef"]).read_text()
        assert f'*DESIGN "{nl.top}"' in text
        # every routed net: the signal nets and the power clocks
        assert x["nets"] == len({n for i in nl.insts for p, n in i.conn.items()}), x
        assert x["total_cap_pf"] > 0
    # the max RC corner carries more capacitance than nom
    rc = {c["rc"]: R["rcx"][n]["total_cap_pf"] for n, c in config.corners().items()}
    if {"nom", "max"} <= set(rc):
        assert rc["max"] > rc["nom"]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("mhz", FREQS)
def test_sta_clean(built, corner, mhz):
    nl, R = built
    s = R["sta"][corner][mhz]
    assert s["done"] and s["errors"] == [], s["errors"]
    assert s["unannotated"] == 0
    assert s["paths_max"] > 0 and s["paths_min"] > 0
    assert s["worst_setup_ns"] >= 0 and s["worst_hold_ns"] >= 0, s["violated"]
    assert block.sta_clean(s)
    assert Path(s["lib"]).parent == kit.FRESH_VIEWS
    # the SDC it read is the spec's, for this netlist and frequency
    spec = config.read_toml(config.SPEC_TOML)
    values = sdc.read_sdc(Path(s["sdc"]).read_text())
    assert sdc.sdc_errors(values, nl, float(mhz) * 1e6, spec) == []
    # the worst paths are timed against the power clocks
    names = config.library().power_clock.names
    for t in ("max", "min"):
        assert any(f"clocked by {n}" in s["worst_paths"][t] for n in names), s["worst_paths"][t]


# ------------------------------------------------------------------ simulation
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("mhz", config.library().power_clock.frequencies_mhz)
def test_extracted_block_sim(built, corner, mhz):
    _, R = built
    r = R["sim"][corner][f"{mhz:g}"]
    assert R["ext"]["coupling_caps"] > 0
    assert r["passed"], r.get("error") or r["fails"]
    assert r["freq"] == mhz * 1e6 and r["compared"] > 0
    g = config.library().gates
    assert r["worst_high_frac"] >= g.swing_high_min_fraction
    assert r["worst_low_frac"] <= g.swing_low_max_fraction
    assert r["e_per_inst_cycle_J"] > 0


# ------------------------------------------------------------------ power
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("mhz", FREQS)
def test_power_vcd_at_real_rate(built, corner, mhz):
    """The VCD OpenSTA reads is the model run's window stretched to the real
    period: the periods the bench counts, each with one rise and one fall of
    every power clock and of one rail of every output pair."""
    nl, R = built
    x = R["power"][corner][mhz]
    periods = x["vcd_window"]["periods"]
    assert periods == R["sim"][corner][mhz]["cycles"] - R["sim"][corner][mhz]["warmup"] > 0
    # OpenSTA's own check of the power clocks' VCD period against the SDC's
    assert not [w for w in x["warnings"] if "vcd period" in w], x["warnings"]
    counts, span = power.vcd_transitions(x["vcd"])
    assert span == pytest.approx(periods / (float(mhz) * 1e6), rel=1e-9)
    for port in nl.power_clocks():
        assert counts[port] == 2 * periods, port
    for inst in nl.insts:
        for t, f in inst.cell.outputs:
            assert counts[f"{inst.name}/{t}"] + counts[f"{inst.name}/{f}"] == 2 * periods, (inst.name, t)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("mhz", FREQS)
def test_power_within_gate(built, corner, mhz):
    """OpenSTA's report_power on the routed block (Liberty, SPEF, SDC, the VCD)
    within power_vs_sim_rel of the block's ngspice energy x frequency, with
    OpenSTA's own densities equal to the real transitions per second."""
    nl, R = built
    x = R["power"][corner][mhz]
    freq = float(mhz) * 1e6
    assert x["errors"] == [] and x["unannotated"] == 0
    for inst in nl.insts:
        for t, f in inst.cell.outputs:
            a, b = x["activity"][f"{inst.name}/{t}"], x["activity"][f"{inst.name}/{f}"]
            assert (a["origin"], b["origin"]) == ("vcd", "vcd"), (inst.name, a, b)
            assert a["density"] + b["density"] == pytest.approx(2 * freq, rel=1e-3), (inst.name, a, b)
    assert x["sim_W"] == pytest.approx(R["sim"][corner][mhz]["e_total_cycle_J"] * freq)
    assert x["misses"] == [], (x["misses"], x["phases"])
    assert x["gated"] == (config.corners()[corner]["rc"] == "nom")
    if x["gated"]:      # the point, tt 10 MHz, is one of them
        assert abs(x["ratio"] - 1) <= config.gate("power_vs_sim_rel")
    else:               # max RC in OpenSTA, nominal wires in ngspice: reported only
        assert 0.5 < x["ratio"] < 2, x["ratio"]
    assert f"| {corner} | {mhz} |" in reports.block_md(R).split("## Power")[1]


def test_power_gate_edges():
    """The gate just past its limit on either side fails, just inside passes."""
    rel, sim = config.gate("power_vs_sim_rel"), 1.147e-7
    for off in (rel + 0.001, -(rel + 0.001)):
        misses = gates.power_vs_sim(sim * (1 + off), sim, "power")
        assert len(misses) == 1 and f"> {rel * 100:g} %" in misses[0], misses
    for off in (rel - 0.001, -(rel - 0.001), rel, -rel, 0.0):
        assert gates.power_vs_sim(sim * (1 + off), sim, "power") == [], off
    assert gates.power_vs_sim(0.0, sim, "power")          # OpenSTA's 0 W of a Liberty without activity
    assert gates.power_vs_sim(float("nan"), sim, "power")
    assert gates.power_vs_sim(sim, 0.0, "power")


def test_results_json_and_verdict(built):
    _, R = built
    assert R["passed"] and R["problems"] == []
    on_disk = json.loads((Path(R["out_dir"]) / "block.json").read_text())
    assert on_disk["top"] == R["top"] and on_disk["passed"]
    assert "runtime_s" not in json.dumps(on_disk)


def test_report_text_has_no_times_dates_or_paths(built):
    _, R = built
    text = reports.block_md(R)
    assert not re.search(r"\b20\d\d-\d\d-\d\d\b", text)
    assert not re.search(r"(?i)\b(runtime|wall time|run time|seconds)\b|\d s\)", text)
    assert str(kit.ROOT) not in text
    assert "Verdict: clean." in text


# ------------------------------------------------------------------ what fails
@pytest.mark.parametrize("edit, why", [
    (lambda t: t.replace("ecrl_buf lane_b_st3", "ecrl_bux lane_b_st3"),
     "instance lane_b_st3: 'ecrl_bux' is no library cell"),
    (lambda t: t.replace("(* phase = 2 *) ecrl_buf lane_a_st2", "ecrl_buf lane_a_st2"),
     "instance lane_a_st2: no (* phase = 1..4 *) attribute"),
    (lambda t: t.replace("(* phase = 2 *) ecrl_buf lane_b_st2", "(* phase = 3 *) ecrl_buf lane_b_st2"),
     "instance lane_b_st2 on phase 3: its clock PCLK is on PCLK2, not PCLK3"),
])
def test_bad_netlist_stops_with_file_and_line(edit, why, capsys):
    _bad_netlist(CASES / "ecrl_lanes2.v", edit, why, capsys)


# a generator on the wrong phase, its enable or its supply on the wrong kind of port
@pytest.mark.parametrize("edit, why", [
    (lambda t: t.replace(".PCLK1(PCLK3), .PCLK4(PCLK2)", ".PCLK1(PCLK3), .PCLK4(PCLK4)"),
     "instance g3 on phase 3: its clock PCLK4 is on PCLK4, not PCLK2"),
    (lambda t: t.replace("(* phase = 1 *) ecrl_trig g1", "(* phase = 2 *) ecrl_trig g1"),
     "instance g1 on phase 2: its clock PCLK1 is on PCLK1, not PCLK2"),
    (lambda t: t.replace(".EN(EN1)", ".EN(d1)"),
     "instance g1: enable EN on d1, not a block input"),
    (lambda t: t.replace("inout VDD;", "input VDD;"),
     "instance g1: supply pin VDD on VDD, not an inout port of the block"),
])
def test_bad_generator_netlist_stops_with_file_and_line(edit, why, capsys):
    _bad_netlist(kit.ROOT / "block" / "ecrl_pipe4.v", edit, why, capsys)


def _bad_netlist(src, edit, why, capsys):
    d = fresh_dir("bad_netlist")
    bad = d / src.name
    bad.write_text(edit(src.read_text()))
    inst = re.search(r"instance (\w+)", why).group(1)
    line = next(n for n, l in enumerate(bad.read_text().splitlines(), 1) if f" {inst} (" in l)
    with pytest.raises(netlist.NetlistError) as e:
        block.build(bad, out_dir=d / "out")
    assert str(e.value) == f"{bad}:{line}: {why}"
    assert not (d / "out").exists()
    assert block.main([str(bad)]) == 1
    assert f"{bad}:{line}: {why}" in capsys.readouterr().err


def test_failing_build_prints_each_cause(built, monkeypatch, capsys):
    """A failing block names every cause: DRC rule and place, LVS miss, STA
    error and violating path; exit 1."""
    _, R = built
    bad = json.loads(json.dumps(R))
    bad["drc"]["kit_items"] = [["M1.b", "(1.0,2.0;1.1,2.2)"]]
    bad["drc"]["kit_violations"] = 1
    bad["lvs"].update(passed=False, misses=["kit LVS outcome: FAIL"],
                      details=["  net: layout d1 / reference d1: Mismatch"])
    corner, mhz = CORNERS[-1], FREQS[-1]
    s = bad["sta"][corner][mhz]
    s["errors"] = ["Error: something"]
    s["worst_setup_ns"] = -0.5
    s["violated"] = ["Startpoint: x\nEndpoint: y\n  -0.500   slack (VIOLATED)"]
    bad["problems"] = block.problems(bad)
    bad["passed"] = False
    text = "\n".join(bad["problems"])
    for want in ("kit DRC M1.b: (1.0,2.0;1.1,2.2)", "LVS: kit LVS outcome: FAIL", "net: layout d1",
                 f"STA {corner} {mhz} MHz: Error: something", "slack (VIOLATED)"):
        assert want in text, want
    monkeypatch.setattr(block, "build", lambda *a, **k: bad)
    assert block.main([str(NETLISTS[0])]) == 1
    out = capsys.readouterr().out
    assert "kit DRC M1.b" in out and "slack (VIOLATED)" in out


def test_the_blocks_use_every_cell():
    """Every cell of the library is routed in a block of block/: the fill by
    the flow, every other cell by a netlist (item 8 of the generators'
    issue: both generators and the tap sit in ecrl_pipe4)."""
    from rovecrl import describe
    used = {block.fill_cell().name}
    for p in sorted((kit.ROOT / "block").glob("*.v")):
        used |= set(netlist.parse(p).cells())
    assert used == {c.name for c in describe.library_cells()}
