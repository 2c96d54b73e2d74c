"""The independent re-simulation (rovecrl.resim) holds every entry type of the
fresh build's Liberty (build/views, both corners) against benches of its own,
and catches a damaged copy of each kind (copies in build/damage/resim):

- a factor of 2 on one table or value: cell_rise, rise_transition, a setup
  and a hold constraint, a data and the power clock's capacitance,
  rise_power, a leakage_power value, cell_leakage_power;
- rise and fall swapped. The buffer's two rails are drawn alike: its
  cell_rise and cell_fall (and the setup rise and fall constraints) differ
  by well under 2 ps / 5 %, so a swap there is no error a bench can see.
  Where a swap is visible: the buffer's hold rise / fall constraints (its
  true and false input rails differ by tens of percent at the slower
  transitions), rise_power against fall_power (0 by the contract), and the
  AND2 of tests/cases (series against parallel pull-downs), whose cell_rise
  and cell_fall are swapped in its tt Liberty (from its schematic netlist);
- the edge or sense swapped: rising_edge -> falling_edge, setup_rising ->
  setup_falling, a timing_sense the bench does not see, a foreign related_pin;
- the minimum history in place of the maximum: cell_rise and
  rise_transition rebuilt from the characterizer's per-history tables
  (build/<cell>/char/<corner>.json, by_history) with the minimum;
- a setup and a hold table moved twice the gate's tolerance toward the
  failing side: the pass rule fails at the Liberty's value (the fresh
  Liberty passes there in every history and load, and each bound fails
  twice the tolerance past the boundary the re-simulation found);
- cell_leakage_power as the maximum over the states, not the cycle mean.

Decks are cached by their text (build/<cell>/resim/runs), so the damaged
copies re-simulate only what their damage changes (the falling-edge
constraint searches, the AND2's delay decks)."""
import json
import re
import subprocess
import sys

import pytest

from rovecrl import describe, kit, liberty, resim, spice

TIMED = [c for c in describe.library_cells() if not c.physical]
CELL = TIMED[0]
LIBS = {c: kit.FRESH_VIEWS / spice.CORNERS[c]["liberty"] for c in spice.CORNERS}
DAMAGE = kit.BUILD / "damage" / "resim"
CORNER = next(iter(spice.CORNERS))          # the damaged copies: the first corner
AND2 = kit.ROOT / "tests" / "cases" / "ecrl_and2"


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
    """(start, end) of the first group from `lo` whose header matches the
    regex `header` (and whose text matches `body`, if given) before `hi`."""
    hi = len(text) if hi is None else hi
    for m in re.finditer(header, text[lo:hi]):
        a = lo + m.start()
        b = _close(text, a)
        if body is None or re.search(body, text[a:b]):
            return a, b
    raise ValueError(f"no group {header!r} (with {body!r})")


def _pin(text, cell, pin):
    c = _span(text, rf"cell \({re.escape(cell.name)}\) \{{")
    return _span(text, rf"\n\s*pin \({re.escape(pin)}\) \{{", *c)


def _group(text, cell, pin, kind, timing_type=None):
    p = _pin(text, cell, pin)
    if kind == "internal_power":
        return _span(text, r"internal_power \(\) \{", *p)
    return _span(text, r"timing \(\) \{", *p, body=rf"timing_type : {timing_type};")


def _table(text, group, kind):
    return _span(text, rf"\b{kind} \(\w*\) \{{", *group)


def _values(text, table):
    a, b = table
    m = re.search(r"values \((.*?)\);", text[a:b], re.S)
    return a + m.start(1), a + m.end(1)


def _scale_numbers(s, f):
    return re.sub(r"-?\d+\.\d+(?:[eE][-+]?\d+)?", lambda m: f"{float(m.group(0)) * f:.6f}", s)


def scale_table(text, cell, pin, kind, table, timing_type=None, f=2.0):
    a, b = _values(text, _table(text, _group(text, cell, pin, kind, timing_type), table))
    return text[:a] + _scale_numbers(text[a:b], f) + text[b:]


def swap_tables(text, cell, pin, kind, t1, t2, timing_type=None):
    g = _group(text, cell, pin, kind, timing_type)
    a1, b1 = _values(text, _table(text, g, t1))
    a2, b2 = _values(text, _table(text, g, t2))
    (a1, b1, v1), (a2, b2, v2) = sorted([(a1, b1, text[a1:b1]), (a2, b2, text[a2:b2])])
    return text[:a1] + v2 + text[b1:a2] + v1 + text[b2:]


def set_table(text, cell, pin, table, rows, timing_type="rising_edge"):
    a, b = _values(text, _table(text, _group(text, cell, pin, "timing", timing_type), table))
    body = ", \\\n".join('"' + ", ".join(f"{v:.6f}" for v in r) + '"' for r in rows)
    return text[:a] + " \\\n" + body + " \\\n" + text[b:]


def in_group(text, span, old, new):
    a, b = span
    assert old in text[a:b], (old, text[a:b][:200])
    return text[:a] + text[a:b].replace(old, new, 1) + text[b:]


def scale_attr(text, span, attr, f=2.0):
    a, b = span
    m = re.search(rf"\b{attr} : (-?[0-9.]+);", text[a:b])
    return text[:a + m.start(1)] + f"{float(m.group(1)) * f:.6f}" + text[a + m.end(1):]


# ---------------------------------------------------------------- running
def _check(text, name, corner=CORNER, **kw):
    DAMAGE.mkdir(parents=True, exist_ok=True)
    (DAMAGE / f"{name}.lib").write_text(text)
    return resim.check([(text, corner)], **kw)


def _missed(res, *parts):
    """The misses whose text holds every part."""
    return [m for m in res["misses"] if all(p in m for p in parts)]


@pytest.fixture(scope="module")
def fresh():
    """{corner: check result} of the fresh build's Liberty files, both corners
    sharing the ngspice workers, one a core (about a minute, cached after)."""
    res = resim.check([(LIBS[c].read_text(), c) for c in spice.CORNERS])
    per = {c: dict(rows=[r for r in res["rows"] if r.startswith(f"{c} ")],
                   misses=[m for m in res["misses"] if m.startswith(f"{c} ")]) for c in spice.CORNERS}
    return res, per


def _corners(text, template):
    """[0][0], [mid][mid], [last][last] of a template's tables."""
    n1, n2 = (len(i) for i in resim.LibertyView(text).templates[template]["index"])
    return [f"values[{i}][{j}]" for i, j in ((0, 0), (n1 // 2, n2 // 2), (n1 - 1, n2 - 1))]


def _template(text, table):
    return re.search(rf"\b{table} \((\w+)\)", text).group(1)


PROMISE = "at the Liberty's value"     # the rows and misses of the setup/hold promise


def test_fresh_liberty_passes_every_entry_type(fresh):
    """Every entry type within the gate's tolerance of the re-simulation
    (the promise at the constraint points: the next test)."""
    res, per = fresh
    other = [m for m in res["misses"] if PROMISE not in m]
    assert other == [], "\n".join(other)
    pc = CELL.power_clock
    (it, ib), (ot, ob) = CELL.inputs[0], CELL.outputs[0]
    for corner, r in per.items():
        lib = LIBS[corner].read_text()
        text = "\n".join(r["rows"])
        delay, cons = _corners(lib, _template(lib, "cell_rise")), _corners(lib, _template(lib, "rise_constraint"))
        power = _corners(lib, _template(lib, "rise_power"))
        for pin in (ot, ob):
            for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                for pt in delay:
                    assert f"pin({pin})/timing({pc},rising_edge)/{t}/{pt} " in text, (corner, pin, t, pt)
            for t in ("rise_power", "fall_power"):
                for pt in power:
                    assert f"pin({pin})/internal_power({pc},)/{t}/{pt} " in text, (corner, pin, t, pt)
        for pin in (it, ib):
            assert f"pin({pin})/capacitance " in text
            for k in ("setup", "hold"):
                for t in ("rise_constraint", "fall_constraint"):
                    for pt in cons:
                        assert f"pin({pin})/timing({pc},{k}_rising)/{t}/{pt} " in text, (corner, pin, k, t, pt)
        assert f"pin({pc})/capacitance " in text
        for st in resim.leakage_states(CELL):
            assert f"leakage_power(when {resim._state_text(CELL, st)}) " in text, (corner, st)
        assert "cell_leakage_power (cycle mean" in text
        # the contract's promise at the constraint points: data at the
        # Liberty's setup / hold time pass; the bound fails 2 x the tolerance past it
        for pin in (it, ib):
            for k in ("setup", "hold"):
                for t in ("rise_constraint", "fall_constraint"):
                    for pt in cons:
                        path = f"pin({pin})/timing({pc},{k}_rising)/{t}/{pt}"
                        assert f"{path} at the Liberty's value " in text, (corner, path)
                        assert f"{path} past the boundary " in text, (corner, path)
        assert all(row.endswith(" ok") for row in r["rows"] if " note: " not in row and PROMISE not in row)


def test_fresh_liberty_keeps_the_setup_hold_promise(fresh):
    """docs/liberty.md: data that arrive at the setup time or leave at the
    hold time give the right value with the rule's margin. At every checked
    constraint point, in every history and both loads, the rule passes at
    the Liberty's own offset."""
    res, _ = fresh
    bad = [m for m in res["misses"] if PROMISE in m]
    assert bad == [], f"{len(bad)} (entry, history, load) fail at the Liberty's value:\n" + "\n".join(bad)


# ---------------------------------------------------------------- a factor of 2
def _x2_cases():
    pc = CELL.power_clock
    (it, ib), (ot, ob) = CELL.inputs[0], CELL.outputs[0]
    return {
        "cell_rise": (lambda t: scale_table(t, CELL, ot, "timing", "cell_rise", "rising_edge"),
                      f"pin({ot})/timing({pc},rising_edge)/cell_rise/"),
        "rise_transition": (lambda t: scale_table(t, CELL, ob, "timing", "rise_transition", "rising_edge"),
                            f"pin({ob})/timing({pc},rising_edge)/rise_transition/"),
        "setup": (lambda t: scale_table(t, CELL, it, "timing", "rise_constraint", "setup_rising"),
                  f"pin({it})/timing({pc},setup_rising)/rise_constraint/"),
        "hold": (lambda t: scale_table(t, CELL, ib, "timing", "fall_constraint", "hold_rising"),
                 f"pin({ib})/timing({pc},hold_rising)/fall_constraint/"),
        "cap_data": (lambda t: scale_attr(t, _pin(t, CELL, it), "capacitance"), f"pin({it})/capacitance"),
        "cap_clock": (lambda t: scale_attr(t, _pin(t, CELL, pc), "capacitance"), f"pin({pc})/capacitance"),
        "rise_power": (lambda t: scale_table(t, CELL, ot, "internal_power", "rise_power"),
                       f"pin({ot})/internal_power({pc},)/rise_power/"),
        "leakage": (lambda t: scale_attr(t, _span(t, r"leakage_power \(\) \{"), "value"), "leakage_power(when "),
        "cell_leakage": (lambda t: scale_attr(t, _span(t, rf"cell \({CELL.name}\) \{{"), "cell_leakage_power"),
                         "cell_leakage_power"),
    }


@pytest.mark.parametrize("what", list(_x2_cases()))
def test_damage_factor_two_is_caught(fresh, what):
    damage, path = _x2_cases()[what]
    res = _check(damage(LIBS[CORNER].read_text()), f"x2_{what}")
    hit = _missed(res, path)
    assert hit, "\n".join(res["misses"]) or "no miss"
    assert all(path in m or m in fresh[0]["misses"] for m in res["misses"]), res["misses"]


# ---------------------------------------------------------------- toward the failing side
def _tolerance_ns(v):
    return max(resim.config.gate("arc_resim_abs_ps") * 1e-3, resim.config.gate("arc_resim_rel") * abs(v))


def shift_table(text, cell, pin, table, timing_type, fn):
    a, b = _values(text, _table(text, _group(text, cell, pin, "timing", timing_type), table))
    new = re.sub(r"-?\d+\.\d+(?:[eE][-+]?\d+)?", lambda m: f"{fn(float(m.group(0))):.6f}", text[a:b])
    return text[:a] + new + text[b:]


def test_damage_constraint_toward_failure_is_caught(fresh):
    """A setup and a hold table moved twice the gate's tolerance toward the
    failing side (a smaller offset: data that arrive later, leave earlier):
    the rule fails at the Liberty's value in the bench, at every checked
    point, besides the comparison with the bisected boundary."""
    pc = CELL.power_clock
    it, ib = CELL.inputs[0]
    text = LIBS[CORNER].read_text()
    assert resim.LibertyView(text).time_ns == 1.0
    late = lambda v: v - 2 * _tolerance_ns(v)
    text = shift_table(text, CELL, it, "rise_constraint", "setup_rising", late)
    text = shift_table(text, CELL, ib, "fall_constraint", "hold_rising", late)
    res = _check(text, "toward_failure")
    for path in (f"pin({it})/timing({pc},setup_rising)/rise_constraint/",
                 f"pin({ib})/timing({pc},hold_rising)/fall_constraint/"):
        for pt in _corners(text, _template(text, "rise_constraint")):
            assert _missed(res, path + pt, "at the Liberty's value", "fails in"), (path + pt, res["misses"])
            assert _missed(res, path + pt, "off "), (path + pt, res["misses"])
    assert all(any(p in m for p in (f"pin({it})/timing({pc},setup_rising)/rise_constraint/",
                                    f"pin({ib})/timing({pc},hold_rising)/fall_constraint/"))
               or m in fresh[0]["misses"] for m in res["misses"]), res["misses"]


# ---------------------------------------------------------------- leakage: the cycle mean
def test_damage_cell_leakage_max_is_caught(fresh):
    """cell_leakage_power as the maximum over the states (the definition
    before the cycle mean) is caught; the per-state groups stay."""
    text = LIBS[CORNER].read_text()
    c = _span(text, rf"cell \({CELL.name}\) \{{")
    vals = [float(v) for v in re.findall(r"leakage_power \(\) \{[^}]*?value : (-?[0-9.]+);", text[c[0]:c[1]])]
    assert len(vals) == len(resim.leakage_states(CELL))
    m = re.search(r"\bcell_leakage_power : (-?[0-9.]+);", text[c[0]:c[1]])
    a, b = c[0] + m.start(1), c[0] + m.end(1)
    res = _check(text[:a] + f"{max(vals):.6f}" + text[b:], "cell_leakage_max")
    assert _missed(res, "cell_leakage_power"), res["misses"]
    assert all("cell_leakage_power" in m or m in fresh[0]["misses"] for m in res["misses"]), res["misses"]


# ---------------------------------------------------------------- rise and fall swapped
def test_damage_swapped_hold_rise_fall_is_caught(fresh):
    pc = CELL.power_clock
    it = CELL.inputs[0][0]
    text = swap_tables(LIBS[CORNER].read_text(), CELL, it, "timing", "rise_constraint", "fall_constraint",
                       "hold_rising")
    res = _check(text, "swap_hold")
    for t in ("rise_constraint", "fall_constraint"):
        last = _corners(text, _template(text, t))[-1]
        assert _missed(res, f"pin({it})/timing({pc},hold_rising)/{t}/{last}"), res["misses"]


def test_damage_swapped_rise_fall_power_is_caught(fresh):
    pc = CELL.power_clock
    ot = CELL.outputs[0][0]
    text = swap_tables(LIBS[CORNER].read_text(), CELL, ot, "internal_power", "rise_power", "fall_power")
    res = _check(text, "swap_power")
    for t in ("rise_power", "fall_power"):
        assert len(_missed(res, f"pin({ot})/internal_power({pc},)/{t}/")) >= 3, res["misses"]


@pytest.fixture(scope="module")
def and2_lib():
    """The AND2's tt Liberty as the flow writes it: its schematic netlist
    (Hdl21 export), the characterizer's cached run (tests/test_characterize
    shares it), rovecrl.liberty."""
    cell = describe.find(AND2)
    hpy = kit.ROOT / "build" / "venv-hdl21" / "bin" / "python"
    r = subprocess.run([str(hpy), "-m", "rovecrl.netlist_export", str(AND2)], cwd=kit.ROOT,
                       capture_output=True, text=True, timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    netlist = cell.build / f"{cell.name}.spice"
    r = subprocess.run([sys.executable, "-m", "rovecrl.characterize", str(AND2), "--netlist", str(netlist),
                        "--corner", "tt"], cwd=kit.ROOT, capture_output=True, text=True, timeout=1800)
    assert r.returncode == 0, r.stdout + r.stderr
    char = json.loads((cell.build / "char" / "tt.json").read_text())
    area = 10 * kit.SITE_WIDTH * kit.CELL_HEIGHT
    return cell, netlist, liberty.lib_text("tt", {cell.name: dict(cell=cell, char=char, area=area)})


def test_damage_swapped_cell_rise_fall_is_caught_on_the_and2(and2_lib):
    cell, netlist, text = and2_lib
    pc = cell.power_clock
    ot = cell.outputs[0][0]
    good = _check(text, "and2_tt", "tt", cells=[cell], netlist=netlist, kinds={"arc"})
    assert good["misses"] == [], "\n".join(good["misses"])
    bad = _check(swap_tables(text, cell, ot, "timing", "cell_rise", "cell_fall", "rising_edge"),
                 "and2_swap_cell_rise_fall", "tt", cells=[cell], netlist=netlist, kinds={"arc"})
    for t in ("cell_rise", "cell_fall"):
        assert _missed(bad, f"pin({ot})/timing({pc},rising_edge)/{t}/values[0][0]"), bad["misses"]


# ---------------------------------------------------------------- edge and sense
def test_damage_falling_edge_arc_is_caught(fresh):
    pc = CELL.power_clock
    ot = CELL.outputs[0][0]
    text = LIBS[CORNER].read_text()
    text = in_group(text, _group(text, CELL, ot, "timing", "rising_edge"),
                    "timing_type : rising_edge;", "timing_type : falling_edge;")
    res = _check(text, "falling_edge")
    for t in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        hit = _missed(res, f"pin({ot})/timing({pc},falling_edge)/{t}/values[0][0]")
        assert hit and "falling edge" in hit[0], res["misses"]


def test_damage_setup_falling_is_caught(fresh):
    pc = CELL.power_clock
    it = CELL.inputs[0][0]
    text = LIBS[CORNER].read_text()
    text = in_group(text, _group(text, CELL, it, "timing", "setup_rising"),
                    "timing_type : setup_rising;", "timing_type : setup_falling;")
    res = _check(text, "setup_falling")
    for t in ("rise_constraint", "fall_constraint"):
        for pt in _corners(text, _template(text, t)):
            assert _missed(res, f"pin({it})/timing({pc},setup_falling)/{t}/{pt}"), res["misses"]


def test_damage_timing_sense_and_related_pin_are_caught(fresh):
    pc = CELL.power_clock
    (it, _), (ot, ob) = CELL.inputs[0], CELL.outputs[0]
    text = LIBS[CORNER].read_text()
    g = _group(text, CELL, ot, "timing", "rising_edge")
    assert "timing_sense : non_unate;" in text[g[0]:g[1]]
    res = _check(in_group(text, g, "timing_sense : non_unate;", "timing_sense : positive_unate;"),
                 "timing_sense")
    hit = _missed(res, f"pin({ot})/timing({pc},rising_edge)/cell_rise/values[0][0]")
    assert hit and "non_unate" in hit[0], res["misses"]
    g = _group(text, CELL, ob, "timing", "rising_edge")
    res = _check(in_group(text, g, f'related_pin : "{pc}";', f'related_pin : "{it}";'), "related_pin")
    assert _missed(res, f"pin({ob})/timing({it},rising_edge)", "related_pin"), res["misses"]


# ---------------------------------------------------------------- minimum history
def test_damage_minimum_history_is_caught(fresh):
    """cell_rise and rise_transition of every output rail from the
    characterizer's per-history tables, the minimum where the maximum
    belongs (points without a valid level keep their bound; a history
    without a 20-80 % rise in its cycle has none to take)."""
    pc = CELL.power_clock
    char = json.loads((CELL.build / "char" / f"{CORNER}.json").read_text())
    text = LIBS[CORNER].read_text()
    rails = [x for pr in CELL.outputs for x in pr]
    for x in rails:
        bh, valid = char["by_history"][x], char["valid"][x]
        for fig, table in (("delay", "cell_rise"), ("trans", "rise_transition")):
            cur = char["arcs"][x][table]
            rows = [[min(v for v in (bh[h][fig][i][j] for h in bh) if v is not None and v > 0)
                     if valid[i][j] else cur[i][j] for j in range(len(cur[i]))] for i in range(len(cur))]
            text = set_table(text, CELL, x, table, rows)
    res = _check(text, "min_history")
    for table in ("cell_rise", "rise_transition"):
        hit = [m for x in rails for m in _missed(res, f"pin({x})/timing({pc},rising_edge)/{table}/")]
        assert hit, res["misses"]


# ---------------------------------------------------------------- entry point, names
def test_cli_exit_codes(fresh):
    """Exit 0 with no miss, 1 with any (the fresh Liberty: as the library
    call found it; a damaged copy: 1)."""
    py = sys.executable
    ok = subprocess.run([py, "-m", "rovecrl.resim", "--lib", str(LIBS[CORNER]), "--corner", CORNER],
                        cwd=kit.ROOT, capture_output=True, text=True, timeout=900)
    n = len(fresh[1][CORNER]["misses"])
    assert ok.returncode == (1 if n else 0), ok.stdout[-3000:] + ok.stderr
    assert " ok" in ok.stdout and f"{n} misses" in ok.stdout, ok.stdout[-3000:]
    bad = DAMAGE / "x2_cell_rise.lib"
    if not bad.is_file():
        bad.parent.mkdir(parents=True, exist_ok=True)
        bad.write_text(_x2_cases()["cell_rise"][0](LIBS[CORNER].read_text()))
    r = subprocess.run([py, "-m", "rovecrl.resim", "--lib", str(bad), "--corner", CORNER],
                       cwd=kit.ROOT, capture_output=True, text=True, timeout=900)
    assert r.returncode == 1 and "MISS " in r.stdout, r.stdout[-3000:] + r.stderr


def test_resim_holds_no_library_names():
    names = [c.name for c in describe.library_cells()]
    names += sorted({p for c in describe.library_cells() for p in c.pins})
    bad = [f"resim.py:{n}: {name}"
           for n, line in enumerate((kit.ROOT / "rovecrl" / "resim.py").read_text().splitlines(), 1)
           for name in names if re.search(rf"\b{re.escape(name)}\b", line)]
    assert bad == [], bad
