"""The trigger generators' views (docs/trigger.md): the Verilog model in
iverilog, the Liberty group's structure and OpenSTA on it, damaged
characterizations that must change the text, and the characterizer's cache.
Runs under build/damage/trigger_views."""
import copy
import re
import shutil
import subprocess

import pytest

from rovecrl import bench, characterize, chartrig, describe, gates, kit, liberty, verilog_model
from sta_run import run_sta

TRIGGERS = [c for c in describe.library_cells() if c.kind == "trigger"]
WORK = kit.BUILD / "damage" / "trigger_views"
Q = bench.Q_NS            # model time: a quarter period
T = 4 * Q                 # a period; each clock high for 2 quarters a cycle


def _dir(name):
    d = WORK / name
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


def _offset(cell, pin):
    """Quarters after the cell's power clock that a clock pin runs."""
    p = cell.pins[pin]
    return p.phase if p.role == "clock_in" else 0


# ---------------------------------------------------------------- the model
def _model_tb(cell, en_bits, hook=None, en_events=(), lead=2):
    """A testbench in model time. Clock k (k = 0..3 quarters after the power
    clock) rises at T (n + 1) + k Q and is high for 2 Q. Cycle n is the rise
    clock's rise at t_n = T (n + lead); the enable for cycle n is set in the
    middle of the window clock's low time before it (t_n - 2 Q). hook: {clock
    pin: quarter} to hook pins to other phases (default: their own).
    en_events: [(t, value)] extra enable changes. Prints per cycle the
    outputs at t_n + Q/2, t_n + 3Q/2, t_n + 5Q/2: 'S n a b c' per output."""
    rise = cell.trigger["rise"]
    hook = hook or {p: _offset(cell, p) for p in cell.clocks}
    en = cell.with_role("enable")[0].name
    outs = [p.name for p in cell.with_role("trigger_out")]
    cycles = len(en_bits)
    L = ["`timescale 1ns/1ps", "module tb;",
         "reg [3:0] ck = 4'b0; reg en = 1'bx;",
         f"wire {', '.join('o_' + o for o in outs)};",
         f"{cell.name} dut (.{en}(en), "
         + ", ".join(f".{p}(ck[{hook[p]}])" for p in cell.clocks) + ", "
         + ", ".join(f".{o}(o_{o})" for o in outs) + ");"]
    for k in range(4):
        # one cycle before the first, so a window is open at the first rise
        L.append(f"integer c{k}; initial begin #{k * Q}; for (c{k} = 0; c{k} < {cycles + lead}; "
                 f"c{k} = c{k} + 1) begin ck[{k}] = 1; #{2 * Q} ck[{k}] = 0; #{2 * Q}; end end")
    t0 = lead * T + _offset(cell, rise) * Q   # the rise clock's rise in cycle 0
    ev = sorted([(t0 + n * T - 2 * Q, f"1'b{b}" if b in (0, 1) else "1'bx") for n, b in enumerate(en_bits)]
                + [(t, f"1'b{v}") for t, v in en_events])
    body, now = [], 0
    for t, v in ev:
        body.append(f"#{t - now:g} en = {v};")
        now = t
    L.append("initial begin " + " ".join(body) + " end")
    fmt = " ".join("%b%b%b" for _ in outs)
    args = ", ".join(f"a_{o}, b_{o}, c_{o}" for o in outs)
    L.append(f"reg {', '.join(f'a_{o}, b_{o}, c_{o}' for o in outs)};")
    samp = " ".join(f"a_{o} = o_{o};" for o in outs), " ".join(f"b_{o} = o_{o};" for o in outs), \
        " ".join(f"c_{o} = o_{o};" for o in outs)
    L.append(f"integer n; initial begin #{t0 + Q // 2}; for (n = 0; n < {cycles}; n = n + 1) begin "
             f"{samp[0]} #{Q} {samp[1]} #{Q} {samp[2]} "
             f"$display(\"S %0d {fmt}\", n, {args}); #{T - 2 * Q}; end $finish; end")
    L += ["endmodule", ""]
    return "\n".join(L)


def _run_model(cell, tb, tag, lib_text=None, specify=False):
    d = _dir(f"model_{cell.name}_{tag}")
    (d / "cell.v").write_text(verilog_model.verilog_text(cell, lib_text))
    (d / "tb.v").write_text(tb)
    flags = ["-gspecify"] if specify else []
    r = subprocess.run(["iverilog", "-g2005", *flags, "-o", "sim", "cell.v", "tb.v"], cwd=d,
                       capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    r = subprocess.run(["vvp", "-n", "sim"], cwd=d, capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    got = {}
    for line in r.stdout.splitlines():
        w = line.split()
        if w and w[0] == "S":
            got[int(w[1])] = w[2:]
    return got


def _want(cell, en):
    """Per output, 'abc' at t_n + Q/2 (the pulse, before the window shuts),
    t_n + 3Q/2 (after the window shut) and t_n + 5Q/2 (after the rise clock
    fell) for an enable value en of the cycle."""
    tr = cell.trigger
    out = []
    for p in cell.with_role("trigger_out"):
        f = cell.function[p.name if p.rail != "false" else p.pair].eval({cell.with_role("enable")[0].name: en})
        v = f if p.rail != "false" else 1 - f
        # shut by the window clock's fall (Q after t_n) or the rise clock's (2 Q after)
        mid = 0 if tr["fall"] == tr["enable_window"] else v
        out.append(f"{v}{mid}0")
    return out


@pytest.mark.parametrize("cell", TRIGGERS, ids=lambda c: c.name)
def test_model_pulses_and_blocks(cell):
    sched = [1, 0, 0, 1, 1, 0]    # b e e b b e (docs/trigger.md)
    got = _run_model(cell, _model_tb(cell, sched), "sched")
    assert got == {n: _want(cell, b) for n, b in enumerate(sched)}, got
    # the complement is there where the cell has it
    assert got[1][0][0] == "1"
    if len(cell.with_role("trigger_out")) > 1:
        assert got[0][1][0] == "1"


@pytest.mark.parametrize("cell", TRIGGERS, ids=lambda c: c.name)
def test_model_wrong_phases_give_x(cell):
    sched = [0, 0, 1]
    rise, win = cell.trigger["rise"], cell.trigger["enable_window"]
    right = {p: _offset(cell, p) for p in cell.clocks}
    swapped = dict(right, **{rise: right[win], win: right[rise]})
    one_late = dict(right, **{win: (right[rise] + 1) % 4})   # the window shut when the rise clock rises
    for tag, hook in (("swapped", swapped), ("late", one_late)):
        got = _run_model(cell, _model_tb(cell, sched, hook), tag)
        assert all(o[0] == "x" for n in range(len(sched)) for o in got[n]), (tag, got)


@pytest.mark.parametrize("cell", TRIGGERS, ids=lambda c: c.name)
def test_model_enable_changing_inside_the_window_gives_x(cell):
    sched = [0, 0, 0, 1]
    t0 = 2 * T + _offset(cell, cell.trigger["rise"]) * Q
    # cycle 1: a glitch while the window is open before the rise clock rises;
    # cycle 2: one after it rose, while the pulse is in flight
    ev = [(t0 + T - Q / 2, 1), (t0 + T - Q / 4, 0), (t0 + 2 * T + Q / 4, 1), (t0 + 2 * T + Q / 2, 0)]
    got = _run_model(cell, _model_tb(cell, sched, en_events=ev), "glitch")
    assert got[0] == _want(cell, 0) and got[3] == _want(cell, 1), got
    assert all(o[0] == "x" for o in got[1]) and all(o[2] == "0" for o in got[1]), got
    assert all(o[0] == "x" for o in got[2]) and all(o[2] == "0" for o in got[2]), got
    # an enable that is no level samples X
    got = _run_model(cell, _model_tb(cell, [0, "x", 1]), "xen")
    assert all(o[0] == "x" for o in got[1]) and got[2] == _want(cell, 1), got


# ---------------------------------------------------------------- characterization
CORNER = "tt"


def _no_spice(*a, **k):
    raise AssertionError("ngspice ran in the test session: characterize the generators first "
                         "(`build/venv/bin/python -m rovecrl.chartrig CELL`, or `make views`)")


@pytest.fixture(scope="module")
def chars():
    """{cell name: tt characterization} on the default netlist (the
    extraction where it exists): the build's own cache (`make views`
    writes it); a missing or stale one fails here rather than running
    ngspice for minutes."""
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(chartrig.spice, "run", _no_spice)
        return {c.name: chartrig.characterize(c, CORNER) for c in TRIGGERS}


def _area(cell):
    return 10 * kit.SITE_WIDTH * kit.CELL_HEIGHT   # a nominal area: the Liberty's layout is not under test


def _lib(chars, cells=TRIGGERS, extra=None):
    entries = {c.name: dict(cell=c, char=chars[c.name], area=_area(c)) for c in cells}
    entries.update(extra or {})
    return liberty.lib_text(CORNER, entries)


def test_characterization_is_cached_and_reused(chars, monkeypatch):
    """A copy of the first generator's folder (its own build folder) with
    the build's cache beside it: read back without ngspice on the same
    netlist text; another netlist text or another method is another key,
    and the characterizer would run."""
    cell = TRIGGERS[0]
    d = WORK / "cache" / cell.name
    shutil.rmtree(d, ignore_errors=True)
    shutil.copytree(cell.folder, d)
    copy_ = describe.load(d)
    assert copy_.build != cell.build
    got = chars[cell.name]
    netlist = chartrig.default_netlist(cell)
    assert got["netlist"].endswith(netlist.name) and got["simulations"] > 0
    cache = chartrig.cache_path(copy_, CORNER)
    cache.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(chartrig.cache_path(cell, CORNER), cache)
    monkeypatch.setattr(chartrig.spice, "run", _no_spice)
    assert chartrig.characterize(copy_, CORNER, netlist) == got
    subckt, _ = characterize.netlist_subckt(netlist, copy_)
    assert chartrig._key(copy_, subckt, CORNER) == got["key"]
    assert chartrig._key(copy_, subckt + "* another netlist\n", CORNER) != got["key"]
    other = d / "other.spice"
    other.write_text(netlist.read_text() + "* another netlist\n")
    with pytest.raises(AssertionError, match="ngspice ran"):
        chartrig.characterize(copy_, CORNER, other)
    monkeypatch.setattr(chartrig, "SCAN_POINTS", chartrig.SCAN_POINTS + 1)
    assert chartrig._key(copy_, subckt, CORNER) != got["key"]
    with pytest.raises(AssertionError, match="ngspice ran"):
        chartrig.characterize(copy_, CORNER, netlist)


# ---------------------------------------------------------------- the benches (no ngspice)
def test_every_deck_runs_with_the_accuracy_options():
    """docs/trigger.md "Accuracy": the constraint and leakage decks at
    reltol 1e-5, the delay and energy decks at 1e-6 with a step of at most
    0.3 ns at the slowest ramp (its ramp / 100 put an entry 2x off)."""
    cell = TRIGGERS[0]
    ro = chartrig.Roles(cell)
    subckt, ports = characterize.netlist_subckt(chartrig.default_netlist(cell), cell)
    idx = characterize.indices()
    decks = [chartrig.delay_deck(ro, subckt, ports, CORNER, idx["pclk_trans"][-1], idx["load"])[0],
             chartrig.constraint_deck(ro, subckt, ports, CORNER, idx["cons_pclk_trans"][-1],
                                      idx["data_trans"][0], [(1, idx["load"][0], 100.0)])[0]]

    class Seen:
        def run(self, corner, deck, *a):
            decks.append(deck)
            raise StopIteration
    with pytest.raises(StopIteration):
        chartrig.leakage_run(ro, subckt, ports, CORNER, WORK / "leak_deck", Seen())
    assert len(decks) == 3
    assert ".options reltol=1e-6 trtol=1\n.tran" in decks[0], decks[0][-300:]
    tran = re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", decks[0], re.M)
    assert float(tran.group(3)) <= 0.3e-9 * (1 + 1e-6), tran.group(0)
    for deck in decks[1:]:
        assert ".options reltol=1e-5 trtol=1\n.tran" in deck, deck[-300:]


def test_delay_bench_enable_and_energy_window():
    """The enable's transition is the index's smallest at every clock
    transition; its change for cycle n sits in the middle of the window
    clock's low time (S_n - 1.5 r), inside the previous cycle's energy
    period [S_n-1 - r, S_n-1 + 3 r)."""
    cell = TRIGGERS[0]
    ro = chartrig.Roles(cell)
    idx = characterize.indices()
    for p in idx["pclk_trans"]:
        assert chartrig.bench_data_transition(p) == min(idx["data_trans"])
        tm = chartrig.delay_timing(ro, p)
        r = tm["r"]
        assert tm["d"] == pytest.approx(min(idx["data_trans"]) / 0.6)
        for n in range(1, len(tm["S"])):
            assert tm["en_mid"][n] == pytest.approx(tm["S"][n - 1] + 2.5 * r)
            assert chartrig.clock_pulse(ro, ro.win, tm["S"][n], r)[0] == pytest.approx(tm["S"][n] - r)
        assert tm["tstop"] > tm["S"][-1] + 3 * r


def _drive(search, rule):
    """Run a Search on margins from rule(offset, load); returns the offsets it asked for."""
    asked = []
    while not search.done():
        pts = search.points()
        asked += pts
        search.update({x: {c: rule(x, c) for c in search.active} for x in pts})
    return asked


def test_search_finds_the_outer_boundary():
    """Passing end 10, failing end -80 (scan step 10): a rule that passes
    above 3.3 (one load; 2.0 the other) and on an island from -40 to -20;
    the search ends within the tolerance of the outer boundary, having
    scanned no further than the round holding the first failing offset
    (0; SCAN_STEP offsets a round)."""
    tol = lambda x: max(characterize.CONS_TOL_ABS_NS, characterize.CONS_TOL_REL * abs(x))

    def rule(x, c):
        edge = 3.3 if c == 1 else 2.0
        return (x - edge) if x >= edge or -40 < x < -20 else -1.0
    s = chartrig.Search(("setup", 1), [1, 2], -80.0, 10.0)
    asked = _drive(s, rule)
    assert s.lo < 3.3 <= s.hi and s.hi - s.lo <= tol(s.hi) and s.broken == []
    assert not [x for x in asked if -80 < x < -10 * chartrig.SCAN_STEP + 1]
    # a step-like margin (the hold tests'): bisection, within the tolerance too
    s = chartrig.Search(("hold", 0), [1, 2], -80.0, 10.0)
    _drive(s, lambda x, c: 0.05 if x >= -31.234 else -1.1)
    assert s.lo < -31.234 <= s.hi and s.hi - s.lo <= tol(s.hi)
    # a load failing at the passing end leaves the search; every load
    # passing at the failing end: none is left, the entry is the passing end
    s = chartrig.Search(("setup", 0), [1, 2], -80.0, 10.0)
    _drive(s, lambda x, c: -1.0 if c == 2 else x - 5.0)
    assert s.broken == [2] and s.lo < 5.0 <= s.hi
    s = chartrig.Search(("setup", 0), [1, 2], -80.0, 10.0)
    _drive(s, lambda x, c: 1.0)
    assert sorted(s.broken) == [1, 2] and s.hi == 10.0
    # a bracket just wider than the tolerance is not done, one just inside is
    for f, done in ((1.01, False), (0.99, True)):
        s = chartrig.Search(("setup", 1), [1], -80.0, 10.0)
        s.stage, s.rounds, s.lo, s.hi, s.g_lo, s.g_hi = "shrink", 1, 5.0 - f * tol(5.0), 5.0, -1.0, 1.0
        s.update({})
        assert s.done() == done, f


@pytest.mark.parametrize("cell", TRIGGERS, ids=lambda c: c.name)
def test_characterization_holds_what_the_views_need(cell, chars):
    ch = chars[cell.name]
    idx = ch["index"]
    P, L = len(idx["pclk_trans"]), len(idx["load"])
    D, C = len(idx["data_trans"]), len(idx["cons_pclk_trans"])
    en = cell.with_role("enable")[0].name
    rails = [p.name for p in cell.with_role("trigger_out")]
    assert set(ch["arcs"]) == set(ch["valid"]) == set(ch["energy_pj"]) == set(ch["peak"]) == set(rails)
    for x in rails:
        for t in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            assert len(ch["arcs"][x][t]) == P and all(len(r) == L for r in ch["arcs"][x][t]), (x, t)
        # the slow half of the index (100 MHz and slower) works at every load
        assert all(all(ch["valid"][x][i]) for i, p in enumerate(idx["pclk_trans"]) if p >= 1.5), ch["valid"][x]
        assert len(ch["by_cycle"][x]) == P and len(ch["by_cycle"][x][0][0]) == len(chartrig.SCHEDULE)
    assert set(ch["cap_pf"]) == {en, *cell.clocks} and all(c > 0 for c in ch["cap_pf"].values())
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            t = ch[kind][en][edge]
            assert len(t) == D and all(len(r) == C for r in t)
    # the clock_in entry is net of the leakage energy: at the slowest ramps
    # it may dip below 0 (the leakage states overstate a cycle's leakage)
    assert len(ch["clock_in_energy_pj"]) == P and ch["clock_in_energy_pj"][0] > 0
    assert set(ch["constraint_valid"][en]) == {"setup", "hold"}
    whens = [x["when"] for x in ch["leakage_nw"]]
    assert len(whens) == 8 and len(set(whens)) == 8
    assert ch["cell_leakage_nw"] == pytest.approx(sum(x["value"] for x in ch["leakage_nw"]) / 8, abs=2e-6)


# ---------------------------------------------------------------- Liberty
def _group(tree, name, arg=None):
    for n, args, body in tree:
        if n == name and body is not None and (arg is None or args == [arg]):
            return body
    raise KeyError(f"no {name}({arg})")


def _groups(tree, name):
    return [(args, body) for n, args, body in tree if n == name and body is not None]


def _attr(tree, name):
    vals = [args for n, args, body in tree if n == name and body is None]
    assert len(vals) == 1, (name, vals)
    return vals[0][0] if len(vals[0]) == 1 else vals[0]


def _timing(pin, related, ttype):
    got = [b for a, b in _groups(pin, "timing")
           if _attr(b, "related_pin") == related and _attr(b, "timing_type") == ttype]
    assert len(got) == 1, (related, ttype, len(got))
    return got[0]


def _same(got, want):
    """Two tables equal to the Liberty's 6 decimals, shape included."""
    return [len(r) for r in got] == [len(r) for r in want] and \
        [v for r in got for v in r] == pytest.approx([v for r in want for v in r], abs=1e-6)


def _values(group):
    return [[float(v) for v in row.split(",")] for row in _attr(group, "values")] \
        if isinstance(_attr(group, "values"), list) else [[float(v) for v in _attr(group, "values").split(",")]]


@pytest.mark.parametrize("cell", TRIGGERS, ids=lambda c: c.name)
def test_liberty_trigger_group(cell, chars):
    ch = chars[cell.name]
    idx = ch["index"]
    text = _lib(chars)
    lib = _group(liberty.parse(text), "library", liberty.lib_name(CORNER))
    assert _attr(lib, "time_unit") == "1ns" and _attr(lib, "leakage_power_unit") == "1nW"
    assert [n for n, a, b in lib if n == "capacitive_load_unit"] and "capacitive_load_unit (1, pf);" in text
    tp = liberty.templates(idx)
    one_d = _group(lib, "power_lut_template", tp["clock_energy"])
    assert _attr(one_d, "variable_1") == "input_transition_time"
    assert [float(v) for v in _attr(one_d, "index_1").split(",")] == idx["pclk_trans"]
    assert not [n for n, a, b in one_d if n in ("variable_2", "index_2")]
    delay = _group(lib, "lu_table_template", tp["delay"])
    assert [float(v) for v in _attr(delay, "index_2").split(",")] == idx["load"]
    cons = _group(lib, "lu_table_template", tp["constraint"])
    assert [float(v) for v in _attr(cons, "index_1").split(",")] == idx["data_trans"]
    assert [float(v) for v in _attr(cons, "index_2").split(",")] == idx["cons_pclk_trans"]

    c = _group(lib, "cell", cell.name)
    tr = cell.trigger
    en = cell.with_role("enable")[0].name
    assert float(_attr(c, "cell_leakage_power")) == pytest.approx(ch["cell_leakage_nw"], abs=1e-6)
    leak = _groups(c, "leakage_power")
    assert sorted(_attr(b, "when") for a, b in leak) == sorted(x["when"] for x in ch["leakage_nw"])
    pg = {a[0]: _attr(b, "pg_type") for a, b in _groups(c, "pg_pin")}
    assert pg == {cell.ground: "primary_ground", cell.supply: "primary_power"}
    ff = _group(c, "ff", None)
    assert _groups(c, "ff")[0][0] == ["IQ", "IQN"]
    assert _attr(ff, "clocked_on") == tr["rise"] and _attr(ff, "next_state") == f"!{en}"

    pins = {a[0]: b for a, b in _groups(c, "pin")}
    assert set(pins) == set(cell.pins) - {cell.ground, cell.supply}
    e = pins[en]
    assert _attr(e, "direction") == "input"
    assert float(_attr(e, "capacitance")) == pytest.approx(ch["cap_pf"][en], abs=1e-6)
    assert float(_attr(e, "max_transition")) == max(idx["data_trans"])
    for kind, ttype in (("setup", "setup_rising"), ("hold", "hold_falling")):
        g = _timing(e, tr["enable_window"], ttype)
        for edge in ("rise", "fall"):
            t = _group(g, f"{edge}_constraint", tp["constraint"])
            assert _same(_values(t), ch[kind][en][edge])
    for clk in cell.clocks:
        g = pins[clk]
        assert _attr(g, "direction") == "input" and _attr(g, "clock") == "true"
        assert float(_attr(g, "capacitance")) == pytest.approx(ch["cap_pf"][clk], abs=1e-6)
        assert float(_attr(g, "max_transition")) == max(idx["pclk_trans"])
        ip = _groups(g, "internal_power")
        if cell.pins[clk].role == "clock_in":
            (args, body), = ip
            rp = _group(body, "rise_power", tp["clock_energy"])
            assert _values(rp)[0] == pytest.approx(ch["clock_in_energy_pj"], abs=1e-6)
            assert not [n for n, a, b in body if n == "fall_power"]
        else:
            assert ip == []
    for p in cell.with_role("trigger_out"):
        g = pins[p.name]
        assert _attr(g, "direction") == "output"
        assert _attr(g, "function") == ("IQN" if p.rail == "false" else "IQ")
        assert float(_attr(g, "max_capacitance")) == max(idx["load"])
        assert float(_attr(g, "max_transition")) == max(idx["data_trans"])
        assert _attr(g, "related_power_pin") == cell.ground == _attr(g, "related_ground_pin")
        for clk, ttype, tabs, other in ((tr["rise"], "rising_edge", ("cell_rise", "rise_transition"),
                                         ("cell_fall", "fall_transition")),
                                        (tr["fall"], "falling_edge", ("cell_fall", "fall_transition"),
                                         ("cell_rise", "rise_transition"))):
            t = _timing(g, clk, ttype)
            for tab in tabs:
                assert _same(_values(_group(t, tab, tp["delay"])), ch["arcs"][p.name][tab])
            assert not [n for n, a, b in t if n in other]
        (args, ip), = _groups(g, "internal_power")
        assert _attr(ip, "related_pin") == tr["rise"]
        assert _same(_values(_group(ip, "rise_power", tp["energy"])), ch["energy_pj"][p.name])
        assert all(v == 0 for row in _values(_group(ip, "fall_power", tp["energy"])) for v in row)


def test_liberty_mixes_gates_and_triggers(chars):
    """A gate keeps its group, byte for byte, in a library that also holds
    the generators; the generators' template appears only with them."""
    gate = next(c for c in describe.library_cells() if c.kind == "ecrl")
    gch = characterize.characterize(gate, CORNER)
    g = {gate.name: dict(cell=gate, char=gch, area=_area(gate))}
    alone = liberty.lib_text(CORNER, g)
    mixed = _lib(chars, extra=g)
    cell_of = lambda t: re.search(rf"  cell \({gate.name}\) \{{.*?\n  \}}\n", t, re.S).group(0)
    assert cell_of(alone) == cell_of(mixed)
    tp = liberty.templates(gch["index"])
    assert f"power_lut_template ({tp['clock_energy']})" in mixed
    assert f"power_lut_template ({tp['clock_energy']})" not in alone and "trigger" not in alone


@pytest.mark.parametrize("cell", TRIGGERS, ids=lambda c: c.name)
def test_damaged_characterization_changes_the_text(cell, chars):
    """What the independent re-simulation holds the Liberty to must move
    with the characterization: the rise and fall clocks swapped, a table
    twice as large."""
    ch = chars[cell.name]
    good = _lib(chars, [cell])
    rise, fall = cell.trigger["rise"], cell.trigger["fall"]
    other = next(c for c in cell.clocks if c != rise)
    bad_cell = copy.copy(cell)
    bad_cell.trigger = dict(cell.trigger, rise=fall if fall != rise else other, fall=rise)
    swapped = liberty.lib_text(CORNER, {cell.name: dict(cell=bad_cell, char=ch, area=_area(cell))})
    assert swapped != good
    assert gates.liberty(good, swapped), "the gate misses a swapped clock"
    x = next(p.name for p in cell.with_role("trigger_out"))
    doubled = copy.deepcopy(ch)
    doubled["arcs"][x]["cell_rise"] = [[2 * v for v in row] for row in ch["arcs"][x]["cell_rise"]]
    bad = liberty.lib_text(CORNER, {cell.name: dict(cell=cell, char=doubled, area=_area(cell))})
    misses = gates.liberty(good, bad)
    assert misses and all("cell_rise" in m for m in misses), misses
    assert gates.liberty(good, good) == []


# ---------------------------------------------------------------- OpenSTA
def test_opensta_reads_and_times_the_generators(chars):
    """Both generators in one library: read without a warning; the enable's
    setup and hold against the window clock, and the pulse's arcs from the
    rise and the fall clock, at the table's own points."""
    d = _dir("sta")
    (d / "lib.lib").write_text(_lib(chars))
    ports, insts = [], []
    for k, c in enumerate(TRIGGERS):
        en = c.with_role("enable")[0].name
        conn = [f".{en}(en)"] + [f".{clk}(ck{_offset(c, clk)})" for clk in c.clocks]
        for p in c.with_role("trigger_out"):
            ports.append(f"o{k}_{p.name}")
            conn.append(f".{p.name}(o{k}_{p.name})")
        insts.append(f"  {c.name} u{k} ({', '.join(conn)});")
    clocks = sorted({_offset(c, clk) for c in TRIGGERS for clk in c.clocks})
    ck = [f"ck{k}" for k in clocks]
    (d / "top.v").write_text(f"module top (en, {', '.join(ck)}, {', '.join(ports)});\n"
                             f"  input en, {', '.join(ck)}; output {', '.join(ports)};\n"
                             + "\n".join(insts) + "\nendmodule\n")
    idx = chars[TRIGGERS[0].name]["index"]
    p, load = idx["pclk_trans"][4], idx["load"][1]        # 15 ns, 2 fF: a table point
    q = idx["data_trans"][1]
    period = 4 * p / 0.6
    lines = ["read_liberty lib.lib", "read_verilog top.v", "link_design top"]
    for k in clocks:   # the 50 % edges of each phase's trapezoid
        rise = k * period / 4 + p / 0.6 / 2
        lines.append(f"create_clock -name c{k} -period {period:g} -waveform {{{rise:g} {rise + period / 2:g}}} "
                     f"[get_ports ck{k}]")
    lines += [f"set_clock_transition {p:g} [all_clocks]",
              f"set_input_transition {q:g} [get_ports en]",
              f"set_load {load:g} [all_outputs]",
              "set_input_delay 0 -clock c0 [get_ports en]",
              f"set_output_delay 0 -clock c0 [get_ports {{{' '.join(ports)}}}]"]
    for k, c in enumerate(TRIGGERS):
        en = c.with_role("enable")[0].name
        lines.append(f"report_checks -to [get_pins u{k}/{en}] -path_delay min_max -digits 6")
        for o in c.with_role("trigger_out"):
            for clk in sorted(set(c.clocks)):
                lines += [f'puts "== u{k} {clk} {o.name}"',
                          f"report_dcalc -from [get_pins u{k}/{clk}] -to [get_pins u{k}/{o.name}] -digits 6"]
    out = run_sta(d, "\n".join(lines) + "\nexit\n")
    assert not re.search(r"warning|error", out, re.I), out
    parts = re.split(r"^== (u\d+ \w+ \w+)$", out, flags=re.M)
    blocks = dict(zip(parts[1::2], parts[2::2]))
    for k, c in enumerate(TRIGGERS):
        ch = chars[c.name]
        tr, en = c.trigger, c.with_role("enable")[0].name
        setup = re.search(rf"\^ u{k}/{tr['enable_window']} \({c.name}\)\n\s*(-?[0-9.]+)[^\n]*library setup time", out)
        assert setup, out
        for o in c.with_role("trigger_out"):
            arcs = {}
            for clk in set(c.clocks):
                for src, dst, delay in re.findall(rf"{clk} ([v^]) -> {o.name} ([v^])\n.*?Delay = ([-0-9.]+)",
                                                  blocks[f"u{k} {clk} {o.name}"], re.S):
                    arcs[(clk, src, dst)] = float(delay)
            # exactly the two arcs: the rise clock's rise raises the rail, the fall clock's fall drops it
            assert set(arcs) == {(tr["rise"], "^", "^"), (tr["fall"], "v", "v")}, arcs
            assert arcs[(tr["rise"], "^", "^")] == pytest.approx(ch["arcs"][o.name]["cell_rise"][4][1], abs=1e-6)
            assert arcs[(tr["fall"], "v", "v")] == pytest.approx(ch["arcs"][o.name]["cell_fall"][4][1], abs=1e-6)


# ---------------------------------------------------------------- Verilog and Liberty
@pytest.mark.parametrize("cell", TRIGGERS, ids=lambda c: c.name)
def test_model_specify_follows_the_liberty(cell, chars):
    lib = _lib(chars)
    v = verilog_model.verilog_text(cell, lib)
    assert verilog_model.check(v, lib, cell) == []
    sp = verilog_model.read_specparams(v)
    ch = chars[cell.name]
    en = cell.with_role("enable")[0].name
    for p in cell.with_role("trigger_out"):
        assert sp[f"t_{p.name}_rise"] == pytest.approx(ch["arcs"][p.name]["cell_rise"][0][0], abs=1e-6)
        assert sp[f"t_{p.name}_fall"] == pytest.approx(ch["arcs"][p.name]["cell_fall"][0][0], abs=1e-6)
    for kind in ("setup", "hold"):
        want = max(ch[kind][en]["rise"][0][0], ch[kind][en]["fall"][0][0])
        assert sp[f"t_{en}_{kind}"] == pytest.approx(want, abs=1e-6)
    tr = cell.trigger
    assert f"$setup({en}, posedge {tr['enable_window']}," in v and f"$hold(negedge {tr['enable_window']}, {en}," in v
    # a specparam off by more than the gate is caught
    k = f"t_{cell.with_role('trigger_out')[0].name}_rise"
    bad = v.replace(f"specparam {k} = {sp[k]:.6f};", f"specparam {k} = {sp[k] + 0.01:.6f};")
    assert bad != v and [e for e in verilog_model.check(bad, lib, cell) if k in e]
    # with -gspecify the pulse comes the Liberty's delay after the clock edge
    sched = [1, 0, 0, 1, 1, 0]
    got = _run_model(cell, _model_tb(cell, sched), "specify", lib, specify=True)
    assert got == {n: _want(cell, b) for n, b in enumerate(sched)}, got
