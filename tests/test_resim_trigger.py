"""The independent re-simulation of the trigger generators (rovecrl.resimtrig,
through rovecrl.resim.check) holds every entry type of their Liberty group
(docs/trigger.md) against benches of its own, at both corners, and catches
a damaged copy of each kind (copies in build/damage/resim_trigger):

- a factor of 2 on one value: a delay (cell_rise), a transition
  (fall_transition), the trigger rail's rise_power and the clock_in pin's
  rise_power, the enable's and the clock_in's capacitance, one
  leakage_power value and cell_leakage_power;
- rising_edge -> falling_edge on the true rail's rise group, the rise
  group's related_pin moved to the clock_in pin, setup_rising ->
  setup_falling: the bench measures from the edge the Liberty names, so
  each moves the figures by a ramp or more;
- a setup and a hold table moved 3 x the gate's tolerance toward failure:
  the rule fails at the Liberty's value, besides the comparison;
- cell_rise and cell_fall swapped (their tables exchanged between the rise
  and the fall group).

The Liberty: the build's (build/views, written by `make`), on the netlists
the characterizer used (the Magic extraction where it exists). Decks and
comparisons are cached in build/<cell>/resim: the damaged copies
re-simulate only the decks their damage changes (the constraint checks at
the Liberty's value)."""
import re

import pytest

from rovecrl import config, describe, kit, resim, resimtrig, spice

TRIGGERS = [c for c in describe.library_cells() if c.kind == "trigger"]
DAMAGE = kit.BUILD / "damage" / "resim_trigger"
CORNER = next(iter(spice.CORNERS))          # the damaged copies: the first corner
CLOCK_IN = {p.name for c in TRIGGERS for p in c.with_role("clock_in")}


LIBS = {c: kit.FRESH_VIEWS / spice.CORNERS[c]["liberty"] for c in spice.CORNERS}


# ---------------------------------------------------------------- Liberty surgery
def _close(text, i):
    """Index after the } closing the group whose { is at or after i."""
    i = text.index("{", i)
    depth = 0
    for k in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return k + 1
    raise ValueError("unbalanced braces")


def _span(text, header, lo=0, hi=None, body=None):
    """(start, end) of the first group from lo whose header matches the
    regex (and whose text matches body, if given) before hi."""
    hi = len(text) if hi is None else hi
    for m in re.finditer(header, text[lo:hi]):
        a = lo + m.start()
        b = _close(text, a)
        if body is None or re.search(body, text[a:b]):
            return a, b
    raise ValueError(f"no group {header!r} (with {body!r})")


def _cell(text, cell):
    return _span(text, rf"cell \({re.escape(cell.name)}\) \{{")


def _pin(text, cell, pin):
    return _span(text, rf"\n\s*pin \({re.escape(pin)}\) \{{", *_cell(text, cell))


def _timing(text, cell, pin, related, timing_type):
    return _span(text, r"timing \(\) \{", *_pin(text, cell, pin),
                 body=rf'^(?=[\s\S]*related_pin : "?{re.escape(related)}"?;)(?=[\s\S]*timing_type : {timing_type};)')


def _power(text, cell, pin):
    return _span(text, r"internal_power \(\) \{", *_pin(text, cell, pin))


def _values(text, group, table):
    a, b = _span(text, rf"\b{table} \(\w*\) \{{", *group)
    m = re.search(r"values \((.*?)\);", text[a:b], re.S)
    return a + m.start(1), a + m.end(1)


_NUM = r"-?\d+\.\d+(?:[eE][-+]?\d+)?"


def map_table(text, group, table, fn):
    a, b = _values(text, group, table)
    return text[:a] + re.sub(_NUM, lambda m: f"{fn(float(m.group(0))):.6f}", text[a:b]) + text[b:]


def swap_tables(text, g1, t1, g2, t2):
    (a1, b1), (a2, b2) = sorted([_values(text, g1, t1), _values(text, g2, t2)])
    return text[:a1] + text[a2:b2] + text[b1:a2] + text[a1:b1] + text[b2:]


def in_group(text, span, attr, old, new):
    """The group's `attr : old;` made `attr : new;` (quoted if it was)."""
    a, b = span
    pat = rf'\b{attr} : ("?){re.escape(old)}"?;'
    assert re.search(pat, text[a:b]), (pat, text[a:b][:300])
    return text[:a] + re.sub(pat, lambda m: f"{attr} : {m.group(1)}{new}{m.group(1)};", text[a:b], count=1) + text[b:]


def scale_attr(text, span, attr, f=2.0):
    a, b = span
    m = re.search(rf"\b{attr} : ({_NUM});", text[a:b])
    return text[:a + m.start(1)] + f"{float(m.group(1)) * f:.6f}" + text[a + m.end(1):]


# ---------------------------------------------------------------- running
def _check(text, name, cell, corner=CORNER):
    DAMAGE.mkdir(parents=True, exist_ok=True)
    (DAMAGE / f"{cell.name}_{name}.lib").write_text(text)
    return resim.check([(text, corner)], cells=[cell])


def _missed(res, *parts):
    return [m for m in res["misses"] if all(p in m for p in parts)]


def _others(res, fresh, *paths):
    """Misses of a damaged copy that name none of the damaged paths and that
    the fresh Liberty did not have."""
    return [m for m in res["misses"] if not any(p in m for p in paths) and m not in fresh[0]["misses"]]


@pytest.fixture(scope="module")
def fresh():
    """{corner: rows, misses} of the build's trigger cells, both corners and
    every trigger cell sharing the ngspice workers, one a core."""
    for c in spice.CORNERS:
        assert LIBS[c].is_file(), f"{LIBS[c]}: no Liberty (make writes it)"
        cells = resim.LibertyView(LIBS[c].read_text()).cells
        assert all(t.name in cells for t in TRIGGERS), (LIBS[c], [t.name for t in TRIGGERS if t.name not in cells])
    libs = [(LIBS[c].read_text(), c) for c in spice.CORNERS]
    res = resim.check(libs, cells=TRIGGERS)
    per = {c: dict(rows=[r for r in res["rows"] if r.startswith(f"{c} ")],
                   misses=[m for m in res["misses"] if m.startswith(f"{c} ")]) for c in spice.CORNERS}
    DAMAGE.mkdir(parents=True, exist_ok=True)
    (DAMAGE / "fresh_rows.txt").write_text("\n".join(res["rows"] + [f"MISS {m}" for m in res["misses"]]) + "\n")
    (DAMAGE / "agreement.txt").write_text(agreement(res["rows"]))
    print(agreement(res["rows"]))
    return res, per


# the path may hold a space (a leakage group's when)
_ROW = re.compile(r"^(\S+) (\S+) (.+?) \(.*\): resim (\S+) (\w+), Liberty (\S+) (\w+) (ok|MISS)$")


def entry_type(path):
    """A row's entry type: the table (with its group kind) or attribute."""
    parts = path.split("/")
    if parts[0].startswith("leakage_power"):
        return "leakage_power"
    if parts[0] == "cell_leakage_power":
        return "cell_leakage_power"
    if parts[-1] == "capacitance":
        return "capacitance"
    group = parts[1]
    if group.startswith("internal_power(") and parts[0][len("pin("):-1] in CLOCK_IN:
        return f"clock_in {parts[2]}"
    if group.startswith("timing("):
        ttype = group[len("timing("):-1].split(",")[1]
        if ttype.startswith(("setup", "hold")):
            return f"{ttype} {parts[2]}"
    return parts[2]


def agreement(rows):
    """Max |resim - Liberty| and max relative difference per (corner, entry type)."""
    out = {}
    for row in rows:
        m = _ROW.match(row)
        if not m or m.group(4) == "-" or m.group(6) == "-":
            continue
        corner, _, path, sim, unit, lib = m.group(1), m.group(2), m.group(3), float(m.group(4)), m.group(5), \
            float(m.group(6))
        k = (corner, entry_type(path), unit)
        d = abs(sim - lib)
        rel = d / abs(lib) if lib else (0.0 if d == 0 else float("inf"))
        a, r, n = out.get(k, (0.0, 0.0, 0))
        out[k] = (max(a, d), max(r, rel), n + 1)
    lines = [f"{'corner':6} {'entry type':34} {'points':>6} {'max abs diff':>16} {'max rel diff':>12}"]
    for (corner, t, unit), (a, r, n) in sorted(out.items()):
        lines.append(f"{corner:6} {t:34} {n:6d} {a:12.4g} {unit:3} {r * 100:11.3g}%")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- the fresh Liberty
def _rows_of(per, corner, cell):
    return "\n".join(r for r in per[corner]["rows"] if r.startswith(f"{corner} {cell.name} "))


def test_fresh_liberty_passes_every_entry_type(fresh):
    """Every entry type of every trigger cell within the gate's tolerance at
    both corners; each checked point has a row (or, where the point has no
    valid level and the contract gives that table no value, a note)."""
    res, per = fresh
    assert res["misses"] == [], "\n".join(res["misses"])
    for corner in spice.CORNERS:
        lib = LIBS[corner].read_text()
        lv = resim.LibertyView(lib)
        for cell in TRIGGERS:
            ro = resimtrig.Roles(cell)
            text = _rows_of(per, corner, cell)
            delay_n = [len(i) for i in lv.templates[re.search(r"\bcell_rise \((\w+)\)", lib).group(1)]["index"]]
            pts = [f"values[{i}][{j}]" for i, j in resim._points(*delay_n)]
            for y in ro.outs:
                for table, clock, edge in (("cell_rise", ro.rise, "rising_edge"),
                                           ("rise_transition", ro.rise, "rising_edge"),
                                           ("cell_fall", ro.fall, "falling_edge"),
                                           ("fall_transition", ro.fall, "falling_edge")):
                    for pt in pts:
                        assert f"pin({y})/timing({clock},{edge})/{table}/{pt} " in text, (corner, y, table, pt)
                for pt in pts:
                    assert f"pin({y})/internal_power({ro.rise},)/rise_power/{pt} " in text, (corner, y, pt)
            for c in ro.clock_in:
                assert re.search(rf"pin\({c}\)/internal_power\([^)]*\)/rise_power/values\[0\]\[0\] ", text), \
                    (corner, c)
            for pin in [ro.enable] + ro.clocks:
                assert f"pin({pin})/capacitance " in text, (corner, pin)
            for st in resimtrig.leakage_states(ro):
                assert f"leakage_power(when {resimtrig.state_text(st)}) " in text, (corner, st)
            assert "cell_leakage_power (mean over the eight states" in text
            for tt in ("setup_rising", "hold_falling"):
                for t in ("rise_constraint", "fall_constraint"):
                    path = f"pin({ro.enable})/timing({ro.window},{tt})/{t}/values[0][0]"
                    assert f"{path} (" in text, (corner, path)
                    # a point with no valid level has these rows too ("...value: no valid level")
                    assert re.search(rf"{re.escape(path)} at the Liberty's value[ :]", text), (corner, path)
                    assert re.search(rf"{re.escape(path)} past the Liberty's value[ :]", text), (corner, path)
            assert " ngspice runs (" in text
        assert all(r.endswith(" ok") for r in per[corner]["rows"] if " note: " not in r), \
            [r for r in per[corner]["rows"] if " note: " not in r and not r.endswith(" ok")]


# ---------------------------------------------------------------- damaged copies
def _rise_group(text, cell):
    ro = resimtrig.Roles(cell)
    return _timing(text, cell, ro.true, ro.rise, "rising_edge")


def _fall_group(text, cell):
    ro = resimtrig.Roles(cell)
    return _timing(text, cell, ro.true, ro.fall, "falling_edge")


def _x2_cases(cell):
    ro = resimtrig.Roles(cell)
    y, ci = ro.true, ro.clock_in[0]
    x2 = lambda v: 2 * v
    return {
        "cell_rise": (lambda t: map_table(t, _rise_group(t, cell), "cell_rise", x2),
                      f"pin({y})/timing({ro.rise},rising_edge)/cell_rise/"),
        "fall_transition": (lambda t: map_table(t, _fall_group(t, cell), "fall_transition", x2),
                            f"pin({y})/timing({ro.fall},falling_edge)/fall_transition/"),
        "rise_power": (lambda t: map_table(t, _power(t, cell, y), "rise_power", x2),
                       f"pin({y})/internal_power({ro.rise},)/rise_power/"),
        "clock_in_power": (lambda t: map_table(t, _power(t, cell, ci), "rise_power", x2),
                           f"pin({ci})/internal_power("),
        "cap_enable": (lambda t: scale_attr(t, _pin(t, cell, ro.enable), "capacitance"),
                       f"pin({ro.enable})/capacitance"),
        "cap_clock_in": (lambda t: scale_attr(t, _pin(t, cell, ci), "capacitance"), f"pin({ci})/capacitance"),
        "leakage": (lambda t: scale_attr(t, _span(t, r"leakage_power \(\) \{", *_cell(t, cell)), "value"),
                    "leakage_power(when "),
        "cell_leakage": (lambda t: scale_attr(t, _cell(t, cell), "cell_leakage_power"), "cell_leakage_power"),
    }


CASES = [(c, w) for c in TRIGGERS for w in _x2_cases(c)]


@pytest.mark.parametrize("cell,what", CASES, ids=[f"{c.name}-{w}" for c, w in CASES])
def test_damage_factor_two_is_caught(fresh, cell, what):
    damage, path = _x2_cases(cell)[what]
    res = _check(damage(LIBS[CORNER].read_text()), f"x2_{what}", cell)
    new = [m for m in _missed(res, path) if m not in fresh[0]["misses"]]
    assert new, "\n".join(res["misses"]) or "no miss"
    assert not _others(res, fresh, path), _others(res, fresh, path)


@pytest.mark.parametrize("cell", TRIGGERS, ids=[c.name for c in TRIGGERS])
def test_damage_falling_edge_on_the_rise_group_is_caught(fresh, cell):
    """The rise group measured from the rise clock's fall: the rail's rise
    lies a clock ramp or more before it."""
    ro = resimtrig.Roles(cell)
    text = LIBS[CORNER].read_text()
    text = in_group(text, _rise_group(text, cell), "timing_type", "rising_edge", "falling_edge")
    res = _check(text, "falling_edge", cell)
    for t in ("cell_rise", "rise_transition"):
        assert _missed(res, f"no {t} in a timing group related to {ro.rise}, rising_edge"), res["misses"]
    assert len(_missed(res, f"pin({ro.true})/timing({ro.rise},falling_edge)/cell_rise/", "off ")) >= 3, \
        res["misses"]


@pytest.mark.parametrize("cell", TRIGGERS, ids=[c.name for c in TRIGGERS])
def test_damage_related_pin_clock_in_is_caught(fresh, cell):
    """The rise group related to the clock_in pin: its rise lies a quarter
    (a ramp) before the rise clock's, so every delay is a ramp longer."""
    ro = resimtrig.Roles(cell)
    ci = ro.clock_in[0]
    text = LIBS[CORNER].read_text()
    text = in_group(text, _rise_group(text, cell), "related_pin", ro.rise, ci)
    res = _check(text, "related_pin", cell)
    hit = _missed(res, f"pin({ro.true})/timing({ci},rising_edge)/cell_rise/", "off ")
    assert len(hit) >= 3, res["misses"]
    assert _missed(res, f"no cell_rise in a timing group related to {ro.rise}, rising_edge"), res["misses"]


@pytest.mark.parametrize("cell", TRIGGERS, ids=[c.name for c in TRIGGERS])
def test_damage_setup_falling_is_caught(fresh, cell):
    """setup_falling: the offsets counted from the window clock's fall, two
    ramps after its rise: every checked point off, and the rule fails at
    the Liberty's value (the enable then changes two ramps later) wherever
    it can fail (not at a point with no valid level)."""
    ro = resimtrig.Roles(cell)
    text = LIBS[CORNER].read_text()
    g = _timing(text, cell, ro.enable, ro.window, "setup_rising")
    text = in_group(text, g, "timing_type", "setup_rising", "setup_falling")
    res = _check(text, "setup_falling", cell)
    for t in ("rise_constraint", "fall_constraint"):
        for pt in ("values[0][0]", "values[2][2]", "values[3][3]"):
            path = f"pin({ro.enable})/timing({ro.window},setup_falling)/{t}/{pt}"
            if _bounded(fresh, CORNER, cell, f"pin({ro.enable})/timing({ro.window},setup_rising)/{t}/{pt}"):
                assert _missed(res, path, "off "), (path, res["misses"])
                assert _missed(res, path, "at the Liberty's value", "fails in"), (path, res["misses"])
            else:
                assert _missed(res, path), (path, res["misses"])


def _bounded(fresh, corner, cell, path):
    """True where the fresh check found a boundary the rule can fail past:
    not at a point with no valid level (its entry the window's passing end
    plus the guard, held by the comparison alone)."""
    rows = [r for r in fresh[1][corner]["rows"] if r.startswith(f"{corner} {cell.name} {path} (")]
    return bool(rows) and "no valid level" not in rows[0]


def _tolerance_ns(v):
    return max(config.gate("arc_resim_abs_ps") * 1e-3, config.gate("arc_resim_rel") * abs(v))


@pytest.mark.parametrize("cell", TRIGGERS, ids=[c.name for c in TRIGGERS])
def test_damage_constraint_toward_failure_is_caught(fresh, cell):
    """A setup table and a hold table moved 3 x the gate's tolerance toward
    failure (the enable changes later / earlier): at every checked point
    with a boundary the entry is off and the rule fails at the Liberty's
    value (elsewhere a miss of its own stands)."""
    ro = resimtrig.Roles(cell)
    text = LIBS[CORNER].read_text()
    assert resim.LibertyView(text).time_ns == 1.0
    late = lambda v: v - 3 * _tolerance_ns(v)
    text = map_table(text, _timing(text, cell, ro.enable, ro.window, "setup_rising"), "rise_constraint", late)
    text = map_table(text, _timing(text, cell, ro.enable, ro.window, "hold_falling"), "fall_constraint", late)
    res = _check(text, "toward_failure", cell)
    paths = [f"pin({ro.enable})/timing({ro.window},setup_rising)/rise_constraint/",
             f"pin({ro.enable})/timing({ro.window},hold_falling)/fall_constraint/"]
    for path in paths:
        for pt in ("values[0][0]", "values[2][2]", "values[3][3]"):
            if _bounded(fresh, CORNER, cell, path + pt):
                assert _missed(res, path + pt, "off "), (path + pt, res["misses"])
                assert _missed(res, path + pt, "at the Liberty's value", "fails in"), (path + pt, res["misses"])
            else:
                assert _missed(res, path + pt), (path + pt, res["misses"])
    assert not _others(res, fresh, *paths), _others(res, fresh, *paths)


@pytest.mark.parametrize("cell", TRIGGERS, ids=[c.name for c in TRIGGERS])
def test_damage_swapped_cell_rise_fall_is_caught(fresh, cell):
    ro = resimtrig.Roles(cell)
    text = LIBS[CORNER].read_text()
    text = swap_tables(text, _rise_group(text, cell), "cell_rise", _fall_group(text, cell), "cell_fall")
    res = _check(text, "swap_cell_rise_fall", cell)
    for path in (f"pin({ro.true})/timing({ro.rise},rising_edge)/cell_rise/",
                 f"pin({ro.true})/timing({ro.fall},falling_edge)/cell_fall/"):
        assert len(_missed(res, path)) >= 3, (path, res["misses"])


# ---------------------------------------------------------------- the reader, without a bench
def test_missing_contract_entries_are_misses():
    """A Liberty without a leakage state, the clock_in pin's energy or the
    enable's hold group names each missing entry (no deck runs: kinds
    limits the benches to none of the removed entries)."""
    cell = TRIGGERS[0]
    ro = resimtrig.Roles(cell)
    text = LIBS[CORNER].read_text()
    a, b = _span(text, r"leakage_power \(\) \{", *_cell(text, cell))
    text = text[:a] + text[b:]
    a, b = _power(text, cell, ro.clock_in[0])
    text = text[:a] + text[b:]
    a, b = _timing(text, cell, ro.enable, ro.window, "hold_falling")
    text = text[:a] + text[b:]
    lv = resim.LibertyView(text)
    pl = resimtrig.plan_cell(lv, CORNER, cell, resimtrig.default_netlist(cell))
    text_m = "\n".join(pl.misses)
    assert "no leakage_power group with when" in text_m, pl.misses
    assert f"pin({ro.clock_in[0]}): no internal_power rise_power" in text_m, pl.misses
    for t in ("rise_constraint", "fall_constraint"):
        assert f"no hold_falling {t} related to {ro.window}" in text_m, pl.misses


def test_when_is_read_as_one_state():
    cell = TRIGGERS[0]
    ro = resimtrig.Roles(cell)
    a, b = ro.clocks[0], ro.enable
    with pytest.raises(resimtrig._Miss):
        resimtrig.parse_when(ro, f"{a}|{b}")
    with pytest.raises(resimtrig._Miss):
        resimtrig.parse_when(ro, f"{a}&{b}")            # a clock left open
    st = resimtrig.parse_when(ro, " & ".join(["!" + c for c in ro.clocks] + [b]))
    assert st == dict({c: 0 for c in ro.clocks}, **{b: 1})


def test_resimtrig_holds_no_library_names():
    names = [c.name for c in describe.library_cells()]
    names += sorted({p for c in describe.library_cells() for p in c.pins})
    bad = [f"resimtrig.py:{n}: {name}"
           for n, line in enumerate((kit.ROOT / "rovecrl" / "resimtrig.py").read_text().splitlines(), 1)
           for name in names if re.search(rf"\b{re.escape(name)}\b", line)]
    assert bad == [], bad
