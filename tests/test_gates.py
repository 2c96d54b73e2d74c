"""rovecrl.gates: every CI rule just inside its limit (passes) and just past it
(fails), for each kind of miss. Limits are read from library.toml [gates];
edge values are computed from them. Inputs are the committed files, altered
here in memory."""
import re

import pytest

from rovecrl import characterize, gates, liberty, verilog_model
from rovecrl.config import ROOT, gate

VIEWS = ROOT / "views"
TT_LIB = VIEWS / f"{liberty.lib_name('tt')}.lib"
SS_LIB = VIEWS / f"{liberty.lib_name('ss')}.lib"
CELL = "ecrl_buf"
BASE = f"library({liberty.lib_name('tt')})/cell({CELL})"
OUT_TIMING = f"{BASE}/pin(OUT)/timing(PCLK,rising_edge)"
GRID_UM = 0.005   # the kit's manufacturing grid: one step off in a LEF


def _lib():
    return TT_LIB.read_text()


def _num(v):
    return f"{v:.9f}"


def _one(misses, *parts):
    assert len(misses) == 1, misses
    for p in parts:
        assert p in misses[0], (p, misses[0])
    return misses[0]


def _drop_group(text, marker):
    """Remove the whole group (brace block) that holds the first line
    containing `marker`."""
    lines = text.split("\n")
    m = next(i for i, l in enumerate(lines) if marker in l)
    s = max(i for i in range(m) if lines[i].rstrip().endswith("{"))
    depth, e = 0, s
    for e in range(s, len(lines)):
        depth += lines[e].count("{") - lines[e].count("}")
        if depth == 0:
            break
    return "\n".join(lines[:s] + lines[e + 1:])


# ---------------------------------------------------------------- swing
def test_swing_edges():
    hi, lo = gate("swing_high_min_fraction"), gate("swing_low_max_fraction")
    step = 0.001
    assert gates.swing(hi + step, lo - step) == []
    assert gates.swing(hi, lo) == []
    _one(gates.swing(hi - step, lo - step), "high rail", f"{hi - step:.4g}", f"{hi:g}")
    _one(gates.swing(hi + step, lo + step), "low rail", f"{lo + step:.4g}", f"{lo:g}")
    assert len(gates.swing(hi - step, lo + step)) == 2
    assert len(gates.swing(float("nan"), float("nan"))) == 2


def test_swing_gate_values_are_the_brief():
    # the edges of test_swing_edges are 0.969/0.971 and 0.049/0.051
    assert round(gate("swing_high_min_fraction") - 0.001, 3) == 0.969
    assert round(gate("swing_low_max_fraction") + 0.001, 3) == 0.051


# ---------------------------------------------------------------- Liberty
def test_liberty_committed_equal_themselves():
    assert gates.liberty(_lib(), _lib()) == []
    assert gates.liberty(SS_LIB.read_text(), SS_LIB.read_text()) == []


def _template(kind):
    """The committed Liberty's template name of a kind (delay, energy, constraint)."""
    return re.search(rf"(?:lu_table_template|power_lut_template) \(({kind}_\d+x\d+)\)", _lib()).group(1)


def _span(text, path):
    """(start, end) of the literal of `path` (a liberty.figures path of the
    first cell: pin(P)/.../table(T)/values[r][c], or pin(P)/attribute) in
    the text, found by walking to its own pin and table."""
    parts = path.split("/")
    pin = next(p for p in parts if p.startswith("pin("))[4:-1]
    at = text.index(f"    pin ({pin}) {{")
    leaf = parts[-1]
    m = re.fullmatch(r"values\[(\d+)\]\[(\d+)\]", leaf)
    if not m:
        at = text.index(f"{leaf} : ", at) + len(f"{leaf} : ")
        return at, text.index(";", at)
    group = parts[-2].split("(")[0]
    at = text.index(f"{group} (", at)
    at = text.index("values ( \\\n", at) + len("values ( \\\n")
    for _ in range(int(m.group(1))):
        at = text.index("\n", at) + 1
    at = text.index('"', at) + 1
    for _ in range(int(m.group(2))):
        at = text.index(", ", at) + 2
    end = min(text.index(",", at), text.index('"', at))
    return at, end


def _edit(text, path, literal):
    a, b = _span(text, path)
    return text[:a] + literal + text[b:]


def _pick(prefix, pred=lambda v: True):
    """(literal, path) of the first figure under `prefix` that `pred` takes."""
    text, f = _lib(), liberty.figures(_lib())
    for path, v in f.items():
        if path.startswith(prefix) and pred(v):
            a, b = _span(text, path)
            assert float(text[a:b]) == v, (path, text[a:b])
            return text[a:b], path
    raise LookupError(prefix)


def _figures():
    """(figure written in the committed file, its path, is it a time)."""
    rel_rules = lambda v: gate("liberty_regen_rel") * v > gate("liberty_regen_abs_ps") / 1000
    return [(*_pick(f"{OUT_TIMING}/cell_rise(", rel_rules), True),
            (*_pick(f"{BASE}/pin(OUT)/internal_power(PCLK,)/rise_power(", lambda v: v > 0), False),
            (*_pick(f"{BASE}/pin(PCLK)/capacitance"), False)]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("which", [0, 1, 2], ids=["cell_rise", "rise_power", "capacitance"])
def test_liberty_relative_edges(which, sign):
    figure, path, time = _figures()[which]
    rel = gate("liberty_regen_rel")
    fresh = _lib()
    v = float(figure)
    assert rel * v > gate("liberty_regen_abs_ps") / 1000 or not time  # the relative rule rules here
    past = _edit(fresh, path, _num(v * (1 + sign * 1.1 * rel)))
    inside = _edit(fresh, path, _num(v * (1 + sign * 0.9 * rel)))
    assert past != fresh and inside != fresh
    _one(gates.liberty(past, fresh), path, "committed", "fresh", figure.rstrip("0"))
    assert gates.liberty(inside, fresh) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_liberty_small_time_absolute_edges(sign):
    abs_ns = gate("liberty_regen_abs_ps") / 1000
    small = abs_ns / gate("liberty_regen_rel") / 5       # 1 % of it is 0.1 ps
    _, path = _pick(f"{OUT_TIMING}/cell_rise(")
    fresh = _edit(_lib(), path, _num(small))
    past = _edit(fresh, path, _num(small + sign * 1.2 * abs_ns))
    inside = _edit(fresh, path, _num(small + sign * 0.8 * abs_ns))
    m = _one(gates.liberty(past, fresh), path)
    assert "0.6 ps > 0.5 ps" in m
    assert gates.liberty(inside, fresh) == []


def test_liberty_non_time_gets_no_absolute_allowance():
    _, path = _pick(f"{BASE}/pin(PCLK)/capacitance")
    fresh = _edit(_lib(), path, "0.000010")
    past = _edit(fresh, path, "0.000012")   # 0.002 fF, 20 %
    _one(gates.liberty(past, fresh), path)


def test_liberty_zero_stays_zero():
    fresh = _lib()
    zeros = '"' + ", ".join(["0.000000"] * len(characterize.indices()["load"])) + '"'
    assert zeros in fresh
    one = zeros.replace("0.000000", "0.001000", 2).replace("0.001000", "0.000000", 1)
    past = fresh.replace(zeros, one, 1)
    _one(gates.liberty(past, fresh), f"fall_power({_template('energy')})/values[0][1]",
         "committed 0.001", "fresh 0")


def test_liberty_index_is_held():
    fresh = _lib()
    loads = characterize.indices()["load"]
    idx = 'index_2 ("' + ", ".join(f"{x:.6f}" for x in loads) + '")'
    moved = 'index_2 ("' + ", ".join(f"{x:.6f}" for x in [loads[0], loads[1] + 0.001] + loads[2:]) + '")'
    past = fresh.replace(idx, moved, 1)
    assert past != fresh
    _one(gates.liberty(past, fresh), f"lu_table_template({_template('delay')})/index_2[0][1]")


STRUCTURE = [
    ("rising_edge to falling_edge",
     lambda t: t.replace("timing_type : rising_edge", "timing_type : falling_edge", 1),
     ["timing(PCLK,falling_edge): group only in the committed file",
      "timing(PCLK,rising_edge): group only in the fresh build"]),
    ("direction output to input",
     lambda t: t.replace("direction : output", "direction : input", 1),
     ["pin(OUT)/direction: committed 'input', fresh 'output'"]),
    ("clock removed",
     lambda t: t.replace("      clock : true;\n", "", 1),
     ["pin(PCLK)/clock: attribute only in the fresh build"]),
    ("attribute added",
     lambda t: t.replace("      direction : output;\n",
                         "      direction : output;\n      min_capacitance : 0.001000;\n", 1),
     ["pin(OUT)/min_capacitance: attribute only in the committed file"]),
    ("timing group removed",
     lambda t: _drop_group(t, "timing_type : hold_rising"),
     ["pin(IN)/timing(PCLK,hold_rising): group only in the fresh build"]),
    ("timing_sense changed",
     lambda t: t.replace("timing_sense : non_unate", "timing_sense : positive_unate", 1),
     ["timing_sense: committed 'positive_unate', fresh 'non_unate'"]),
    ("related_pin changed",
     lambda t: t.replace('related_pin : "PCLK";', 'related_pin : "IN";', 1),
     ["timing(IN,setup_rising): group only in the committed file"]),
    ("pg_type changed",
     lambda t: t.replace("pg_type : primary_ground", "pg_type : primary_power", 1),
     ["pg_pin(VSS)/pg_type: committed 'primary_power', fresh 'primary_ground'"]),
    ("template renamed",
     lambda t: t.replace(f"cell_rise ({_template('delay')})", f"cell_rise ({_template('energy')})", 1),
     [f"cell_rise({_template('energy')}): group only in the committed file"]),
    ("time unit",
     lambda t: t.replace('time_unit : "1ns"', 'time_unit : "1ps"', 1),
     ["time_unit: committed '1ps', fresh '1ns'"]),
    ("function changed",
     lambda t: t.replace('      function : "IQ";\n', '      function : "IN";\n', 1),
     ["pin(OUT)/function: committed 'IN', fresh 'IQ'"]),
    ("ff next_state changed",
     lambda t: t.replace('next_state : "IN"', 'next_state : "INB"', 1),
     ["ff(IQ,IQN)/next_state: committed 'INB', fresh 'IN'"]),
    ("related_power_pin removed",
     lambda t: t.replace("      related_power_pin : VSS;\n", "", 1),
     ["related_power_pin: attribute only in the fresh build"]),
    ("leakage state removed",
     lambda t: _drop_group(t, 'when : "PCLK&IN&!INB"'),
     ["leakage_power(,,PCLK&IN&!INB): group only in the fresh build"]),
    ("table row removed",
     lambda t: re.sub(r"(cell_rise \(\w+\) \{\n\s*values \( \\\n)\s*\"[^\"]*\", \\\n", r"\1", t, count=1),
     [f"cell_rise({_template('delay')})/values: committed {(len(characterize.indices()['pclk_trans']) - 1) * len(characterize.indices()['load'])} entries",
      f"fresh {len(characterize.indices()['pclk_trans']) * len(characterize.indices()['load'])} entries"]),
    ("cell removed",
     lambda t: _drop_group(t, "area : "),
     [f"cell({CELL}): group only in the fresh build"]),
]


@pytest.mark.parametrize("what,damage,expect", STRUCTURE, ids=[s[0] for s in STRUCTURE])
def test_liberty_structure_misses(what, damage, expect):
    fresh = _lib()
    committed = damage(fresh)
    assert committed != fresh
    misses = gates.liberty(committed, fresh)
    assert misses, what
    for e in expect:
        assert any(e in m for m in misses), (e, misses)


def test_liberty_statement_order_is_free():
    """Liberty readers key pins and attributes by name: moving a pin is no
    miss."""
    fresh = _lib()
    i, j = fresh.index("    pin (IN) {"), fresh.index("    pin (INB) {")
    k = fresh.index("    pin (OUT) {")
    moved = fresh[:i] + fresh[j:k] + fresh[i:j] + fresh[k:]
    assert moved != fresh
    assert gates.liberty(moved, fresh) == []


def test_liberty_repeated_groups_by_order():
    """Two unnamed groups with the same related_pin and timing_type are told
    apart by their order."""
    fresh = _lib().replace("timing_type : hold_rising", "timing_type : setup_rising", 1)
    assert gates.liberty(fresh, fresh) == []
    # swap the first rise_constraint rows of setup #1 and setup #2 (pin IN)
    at = fresh.index("    pin (IN) {")
    rows = []
    for _ in range(2):
        at = fresh.index("rise_constraint (", at)
        a = fresh.index('"', fresh.index("values ( ", at))
        b = fresh.index('"', a + 1) + 1
        rows.append((a, b))
        at = b
    (a1, b1), (a2, b2) = rows
    r1, r2 = fresh[a1:b1], fresh[a2:b2]
    assert r1 != r2
    swapped = fresh[:a1] + r2 + fresh[b1:a2] + r1 + fresh[b2:]
    misses = gates.liberty(swapped, fresh)
    assert any("timing(PCLK,setup_rising)/" in m for m in misses)
    assert any("timing(PCLK,setup_rising)#2/" in m for m in misses)


# ---------------------------------------------------------------- re-simulation
@pytest.mark.parametrize("sign", [1, -1])
def test_resim_relative_edges(sign):
    rel = gate("arc_resim_rel")
    t = 0.2   # ns: 5 % is 10 ps, above the absolute allowance
    assert rel * t > gate("arc_resim_abs_ps") / 1000
    _one(gates.resim(t * (1 + sign * 1.02 * rel), t), "simulated", "Liberty 0.2")
    assert gates.resim(t * (1 + sign * 0.98 * rel), t) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_resim_small_time_absolute_edges(sign):
    abs_ns = gate("arc_resim_abs_ps") / 1000
    t = abs_ns / gate("arc_resim_rel") / 4      # 5 % of it is 0.5 ps
    past = t + sign * abs_ns * 2.1 / 2.0
    inside = t + sign * abs_ns * 1.9 / 2.0
    assert "2.1 ps > 2 ps" in _one(gates.resim(past, t))
    assert gates.resim(inside, t) == []


def test_resim_non_time_is_relative_only():
    rel = gate("arc_resim_rel")
    e = 1e-4   # pJ: any absolute ps allowance would swallow it
    assert gates.resim(e * (1 + 0.98 * rel), e, time=False) == []
    _one(gates.resim(e * (1 + 1.02 * rel), e, time=False), "%")
    _one(gates.resim(2 * e, e, time=False))
    assert gates.resim(0.0, 0.0, time=False) == []
    _one(gates.resim(0.001, 0.0, time=False))


def test_resim_tables():
    rel = gate("arc_resim_rel")
    tab = [[0.183378, 0.261405], [0.378710, 0.615098]]
    sim = [[v * (1 + 0.98 * rel) for v in r] for r in tab]
    assert gates.resim(sim, tab, name="cell_rise") == []
    sim[1][0] = tab[1][0] * (1 + 1.02 * rel)
    _one(gates.resim(sim, tab, name="cell_rise"), "cell_rise[1][0]")
    _one(gates.resim([[0.1, 0.2]], tab), "shape")


# ---------------------------------------------------------------- Verilog specify
def _specparams():
    return verilog_model.read_specparams((VIEWS / f"{CELL}.v").read_text())


def test_specify_committed_model():
    sp = _specparams()
    assert len(sp) == 8
    assert gates.specify(sp, verilog_model.delays_from_lib(_lib(), CELL)) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_specify_edges(sign):
    abs_ns = gate("verilog_delay_abs_ps") / 1000
    lib = _specparams()
    past = dict(lib, t_OUT_rise=lib["t_OUT_rise"] + sign * 1.2 * abs_ns)    # 0.6 ps
    inside = dict(lib, t_OUT_rise=lib["t_OUT_rise"] + sign * 0.8 * abs_ns)  # 0.4 ps
    _one(gates.specify(past, lib), "t_OUT_rise", "0.6 ps > 0.5 ps")
    assert gates.specify(inside, lib) == []


def test_specify_missing_and_extra():
    lib = _specparams()
    v = dict(lib)
    del v["t_IN_hold"]
    _one(gates.specify(v, lib), "t_IN_hold", "no specparam")
    _one(gates.specify(dict(lib, t_extra=0.1), lib), "t_extra", "none from the Liberty")


# ---------------------------------------------------------------- LEF
def test_lef_equal_and_one_grid_step():
    text = (VIEWS / f"{CELL}.lef").read_text()
    assert gates.lef(text, text) == []
    old = "RECT 1.035 0.400 1.335 0.700 ;"
    new = f"RECT {1.035 + GRID_UM:.3f} 0.400 1.335 0.700 ;"
    line = text.split("\n").index("        " + old) + 1
    m = _one(gates.lef(text.replace(old, new), text), f"line {line}", old, new)
    assert m.index(new) < m.index(old)   # committed first


def test_lef_missing_last_line():
    text = (VIEWS / f"{CELL}.lef").read_text()
    _one(gates.lef(text.rstrip("\n"), text), "<end of file>")


# ---------------------------------------------------------------- reports
# Fixed report inputs (copies of earlier reports, so the edges do not move with `make update`).
CASES = ROOT / "tests" / "cases" / "gates"
ENERGY = CASES / "energy.md"
BLOCK = CASES / "block.md"


def test_reports_committed_equal_themselves():
    for p in (ENERGY, BLOCK, UNMET, ROOT / "UNMET.md", *sorted((ROOT / "reports").glob("*.md"))):
        assert gates.report(p.read_text(), p.read_text(), p.name) == []


@pytest.mark.parametrize("sign", [1, -1])
def test_report_relative_edges(sign):
    rel = gate("report_regen_rel")
    fresh = ENERGY.read_text()
    cell = "| 2.22 |"
    assert fresh.count(cell) == 1
    line = fresh.split("\n").index(next(l for l in fresh.split("\n") if cell in l)) + 1
    past = fresh.replace(cell, f"| {2.22 * (1 + sign * 1.1 * rel):.6f} |")
    inside = fresh.replace(cell, f"| {2.22 * (1 + sign * 0.9 * rel):.6f} |")
    _one(gates.report(past, fresh, "energy.md"), f"energy.md line {line}", "fresh 2.22")
    assert gates.report(inside, fresh, "energy.md") == []


def test_report_doubled_figure():
    fresh = ENERGY.read_text()
    _one(gates.report(fresh.replace("| 54.07 |", "| 108.14 |"), fresh, "energy.md"),
         "committed 108.14, fresh 54.07")


def test_report_changed_word():
    fresh = ENERGY.read_text()
    committed = fresh.replace("| 2.22 | 0.06 | yes |", "| 2.22 | 0.06 | no |")
    _one(gates.report(committed, fresh, "energy.md"), "'no' where the fresh has 'yes'")


def test_report_removed_row():
    fresh = ENERGY.read_text()
    row = next(l for l in fresh.split("\n") if l.startswith("| ss | 10 MHz"))
    committed = fresh.replace(row + "\n", "")
    _one(gates.report(committed, fresh, "energy.md"), "missing from the committed file", "ss | 10 MHz")
    _one(gates.report(fresh, committed, "energy.md"), "not in the fresh build", "ss | 10 MHz")


def test_report_removed_row_among_drifting_rows():
    """Rows that look alike pair by their figures: with every figure of the
    fresh build a little off (inside the limit), one removed row is still
    one miss."""
    rel = gate("report_regen_rel")
    text = ENERGY.read_text()
    fresh = re.sub(r"(?<![\w.])\d+\.\d+(?![\w.])",
                   lambda m: f"{float(m.group()) * (1 + 0.5 * rel):.4f}", text)
    assert gates.report(text, fresh, "energy.md") == []
    row = next(l for l in text.split("\n") if l.startswith("| tt | 100 MHz"))
    _one(gates.report(text.replace(row + "\n", ""), fresh, "energy.md"),
         "missing from the committed file", "| tt | 100 MHz")


def test_report_removed_column():
    fresh = ENERGY.read_text()
    committed = fresh.replace("| dfrbp / ECRL |", "|").replace("| 24.4 |", "|")
    assert len(gates.report(committed, fresh, "energy.md")) == 2


@pytest.mark.parametrize("old,new", [
    ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2"),
    ("T/200", "T/201"),            # 0.5 %: would pass as a number
    ("Metal2-Metal4", "Metal2-Metal5"),
    ("rovecrl_site 0.48", "rovecrl_site2 0.48"),
    ("(dbu)", "(um)"),
])
def test_report_identifiers_with_digits_are_words(old, new):
    for p in (ENERGY, BLOCK):
        fresh = p.read_text()
        if old in fresh:
            _one(gates.report(fresh.replace(old, new, 1), fresh, p.name), "where the fresh has")
            break
    else:
        pytest.fail(f"{old!r} in no report")


def test_report_number_forms():
    rel = gate("report_regen_rel")
    fresh = BLOCK.read_text()
    assert "-75.135   data" in fresh
    # a signed figure: 0.1 % passes, 1 % + fails; re-aligned whitespace passes
    ok = fresh.replace("-75.135   data", f"{-75.135 * (1 + 0.1 * rel):.3f} data", 1)
    assert gates.report(ok, fresh, "block.md") == []
    bad = fresh.replace("-75.135   data", f"{-75.135 * (1 + 1.2 * rel):.3f}   data", 1)
    _one(gates.report(bad, fresh, "block.md"), "fresh -75.135")
    # exponent form and a sentence's full stop
    assert gates.report("E 1e-3 fJ.", "E 0.001 fJ.", "x") == []
    assert gates.report("slack: 24.865.", "slack: 24.865.", "x") == []
    _one(gates.report("slack: 25.9.", "slack: 24.865.", "x"), "committed 25.9, fresh 24.865")
    # a fresh 0 must stay 0
    _one(gates.report("violations: 0.001", "violations: 0", "x"), "fresh 0, must be 0")
    assert gates.report("violations: 0.00", "violations: 0", "x") == []


# ---------------------------------------------------------------- UNMET.md
UNMET = CASES / "UNMET.md"
EXTRA_ROW = "| power-clock generator loss | 0 fJ/cycle counted | no generator yet |"


def _unmet_rows(text):
    return [l for l in text.split("\n") if l.startswith("| ") and not l.startswith("| figure")]


def test_unmet_identical():
    t = UNMET.read_text()
    assert len(_unmet_rows(t)) == 1
    assert gates.unmet(t, t) == []


def test_unmet_committed_row_removed():
    fresh = UNMET.read_text()
    row = _unmet_rows(fresh)[0]
    committed = fresh.replace(row + "\n", "")
    fig = row.split("|")[1].strip()
    _one(gates.unmet(committed, fresh), f"figure '{fig}' not met and has no row in UNMET.md")


def test_unmet_extra_committed_row():
    fresh = UNMET.read_text()
    row = _unmet_rows(fresh)[0]
    committed = fresh.replace(row, row + "\n" + EXTRA_ROW)
    _one(gates.unmet(committed, fresh),
         "row 'power-clock generator loss' stands but the build meets it")


def test_unmet_rows_by_figure_not_order():
    base = UNMET.read_text()
    row = _unmet_rows(base)[0]
    a = base.replace(row, row + "\n" + EXTRA_ROW)
    b = base.replace(row, EXTRA_ROW + "\n" + row)
    assert gates.unmet(a, b) == []


def test_unmet_row_numbers_and_words():
    rel = gate("report_regen_rel")
    fresh = UNMET.read_text()
    assert "2.2 fJ/stage/cycle" in fresh
    inside = fresh.replace("2.2 fJ/stage/cycle", f"{2.2 * (1 + 0.9 * rel):.5f} fJ/stage/cycle")
    past = fresh.replace("2.2 fJ/stage/cycle", f"{2.2 * (1 + 1.1 * rel):.5f} fJ/stage/cycle")
    assert gates.unmet(inside, fresh) == []
    _one(gates.unmet(past, fresh), "fresh 2.2")
    _one(gates.unmet(fresh.replace("still open", "closed"), fresh), "where the fresh has")
    # the text around the table compares as a report does
    _one(gates.unmet(fresh.replace("No release", "A release"), fresh), "'A' where the fresh has 'No'")


def test_unmet_all_met():
    committed = UNMET.read_text()
    fresh = re.sub(r"\n\| figure.*", "\n", committed, flags=re.S)   # no table at all
    misses = gates.unmet(committed, fresh)
    assert any("stands but the build meets it" in m for m in misses)


# ---------------------------------------------------------------- the module itself
def test_gates_module_names_no_cell_or_pin():
    text = (ROOT / "rovecrl" / "gates.py").read_text()
    for w in ("ecrl_buf", "fill_1", "IN", "INB", "OUT", "OUTB", "PCLK", "VSS"):
        assert not re.search(rf"\b{w}\b", text), w


def test_gates_module_retypes_no_limit():
    text = (ROOT / "rovecrl" / "gates.py").read_text()
    for k in ("liberty_regen_rel", "liberty_regen_abs_ps", "arc_resim_rel", "arc_resim_abs_ps",
              "verilog_delay_abs_ps", "swing_high_min_fraction", "swing_low_max_fraction",
              "report_regen_rel"):
        v = gate(k)
        assert not re.search(rf"(?<![\w.]){re.escape(repr(v))}(?![\w.])", text), (k, v)
        assert f'gate("{k}")' in text, k
