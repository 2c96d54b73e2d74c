"""library.toml and the block SDC against the specification (../shared/spec.toml).

Reads files only: the SDC is generated here with rovecrl.sdc.sdc_text (the
one SDC writer of the block flow) from block/ecrl_pipe4.v, so this test does
not depend on what was built. Each compared value is also moved one step (one
unit of its last decimal as written; a string or a list: another value) in a
copy, and that copy must fail: a comparison that cannot fail proves nothing.
"""
import copy
import re

import pytest

from rovecrl import config, kit, netlist, sdc

SPEC = config.read_toml(config.SPEC_TOML)
PROJECT = config.read_toml(config.LIBRARY_TOML)
LIB_TEXT = config.LIBRARY_TOML.read_text()
NETLIST = kit.ROOT / "block" / "ecrl_pipe4.v"
FREQS_HZ = [f * 1e6 for f in PROJECT["power_clock"]["frequencies_mhz"]]

# spec values the project carries: (table, key); corners as "corners.<name>"
VALUES = [(t, k) for t, k in sdc.spec_values(SPEC)
          if not t.startswith("corners.") or t.split(".", 1)[1] in PROJECT["corners"]]
# values the SDC is written from
SDC_VALUES = [("sdc", k) for k in SPEC["sdc"]] + [
    ("power_clock", k) for k in ("phases", "names", "rise_50_fraction", "fall_50_fraction",
                                 "slew_20_80_fraction_of_ramp")]


def literal(text: str, table: str, key: str) -> str:
    """The value of `key` in [table] as written in a TOML text."""
    current = None
    for raw in text.splitlines():
        line = raw.split("#", 1)[0].strip()
        m = re.fullmatch(r"\[([\w.]+)\]", line)
        if m:
            current = m.group(1)
        elif current == table:
            m = re.match(rf"{re.escape(key)}\s*=\s*(.+)$", line)
            if m:
                return m.group(1).strip()
    raise KeyError(f"{table}.{key} not in the text")


def step_number(lit: str, value):
    """One unit of the literal's last decimal more."""
    if isinstance(value, bool):
        return not value
    if isinstance(value, int):
        return value + 1
    decimals = len(lit.split(".", 1)[1]) if "." in lit else 0
    return round(value + 10 ** -decimals, decimals + 3)


def stepped(value, lit: str):
    """The value moved one step: a number by its last decimal, a string or a
    list to another value (a list's last element moved)."""
    if isinstance(value, str):
        return value + "x"
    if isinstance(value, list):
        items = [s.strip() for s in lit.strip("[]").split(",")]
        return value[:-1] + [stepped(value[-1], items[-1])]
    return step_number(lit, value)


def moved_copy(table, key):
    d = copy.deepcopy(PROJECT)
    t = d
    for part in table.split("."):
        t = t[part]
    t[key] = stepped(t[key], literal(LIB_TEXT, table, key))
    return d


# ------------------------------------------------------------ library.toml
def test_library_matches_spec():
    assert sdc.spec_errors(SPEC, PROJECT) == []


def test_every_spec_table_is_compared():
    tables = {t.split(".")[0] for t, _ in VALUES}
    assert {"template", "corners", "power_clock", "sdc", "gates", "energy"} <= tables
    assert {k for t, k in VALUES if t == "sdc"} == set(SPEC["sdc"])
    assert {k for t, k in VALUES if t == "gates"} == set(SPEC["gates"])
    assert {k for t, k in VALUES if t == "template"} == set(SPEC["template"])
    assert ("energy", "load_per_rail_ff") in VALUES
    for name, c in SPEC["corners"].items():
        if c["release"] == 1:
            assert all((f"corners.{name}", k) in VALUES for k in sdc.CORNER_KEYS)


@pytest.mark.parametrize("table, key", VALUES, ids=lambda x: str(x))
def test_one_step_off_fails(table, key):
    bad = moved_copy(table, key)
    errs = sdc.spec_errors(SPEC, bad)
    assert len(errs) == 1 and key in errs[0], errs


# values of the spec the benches read from library.toml that rovecrl.sdc's
# spec_errors does not compare: held here the same way
BENCH_VALUES = [("energy", "activities"), ("energy", "trigger_load_flip_flops")]


def bench_errors(spec: dict, project: dict) -> list:
    errs = []
    for table, key in BENCH_VALUES:
        want, got = spec[table][key], project.get(table, {}).get(key)
        if got is None or sdc._differs(got, want):
            errs.append(f"[{table}] {key}: project {got!r}, spec {want!r}")
    return errs


def test_bench_values_match_spec():
    assert bench_errors(SPEC, PROJECT) == []


@pytest.mark.parametrize("table, key", BENCH_VALUES, ids=lambda x: str(x))
def test_bench_value_one_step_off_fails(table, key):
    errs = bench_errors(SPEC, moved_copy(table, key))
    assert len(errs) == 1 and key in errs[0], errs


def test_release_1_corner_missing_fails():
    for name, c in SPEC["corners"].items():
        if c["release"] == 1:
            bad = copy.deepcopy(PROJECT)
            del bad["corners"][name]
            assert any(name in e for e in sdc.spec_errors(SPEC, bad)), name


def test_corner_unknown_to_spec_fails():
    bad = copy.deepcopy(PROJECT)
    bad["corners"]["xx"] = dict(next(iter(PROJECT["corners"].values())))
    assert any("xx" in e for e in sdc.spec_errors(SPEC, bad))


def test_step_is_one_unit_of_the_last_decimal():
    assert step_number("1.20", 1.2) == pytest.approx(1.21)
    assert step_number("0.125", 0.125) == pytest.approx(0.126)
    assert step_number("6.0", 6.0) == pytest.approx(6.1)
    assert step_number("25", 25) == 26


# ------------------------------------------------------------ the block SDC
@pytest.fixture(scope="module")
def nl():
    return netlist.parse(NETLIST)


@pytest.mark.parametrize("freq", FREQS_HZ, ids=lambda f: f"{f / 1e6:g}MHz")
def test_block_sdc_matches_spec(nl, freq):
    text = sdc.sdc_text(nl, freq)
    values = sdc.read_sdc(text)
    assert sdc.sdc_errors(values, nl, freq, SPEC) == []
    # every power clock of the netlist is a clock; every port is constrained
    assert set(nl.power_clocks()) <= set(values["clocks"])
    data_in = [p for p, d in nl.ports.items() if d == "input" and p not in nl.power_clocks()]
    assert sorted(values["input_delay"]) == sorted(data_in)
    assert sorted(values["output_delay"]) == sorted(nl.port_outputs())


def test_sdc_edges_by_phase(nl):
    """Phase k's 50 % edges are phase 1's, (k-1)/4 period later."""
    freq = FREQS_HZ[0]
    T = 1e9 / freq
    pc = SPEC["power_clock"]
    values = sdc.read_sdc(sdc.sdc_text(nl, freq))
    for k, name in enumerate(pc["names"], 1):
        c = values["clocks"][name]
        assert c["rise_ns"] == pytest.approx((pc["rise_50_fraction"] + (k - 1) / 4) * T)
        assert c["fall_ns"] == pytest.approx((pc["fall_50_fraction"] + (k - 1) / 4) * T)


@pytest.mark.parametrize("table, key", SDC_VALUES, ids=lambda x: str(x))
def test_sdc_from_a_library_one_step_off_fails(nl, table, key):
    bad = moved_copy(table, key)
    freq = FREQS_HZ[1]
    try:
        errs = sdc.sdc_errors(sdc.read_sdc(sdc.sdc_text(nl, freq, lib=bad)), nl, freq, SPEC)
    except ValueError as e:      # no SDC at all is a failure too
        errs = [str(e)]
    assert errs, (table, key)


def _sdc_edits(text):
    """Every compared figure of an SDC text moved one unit of its last decimal,
    and every clock reference moved to another clock: [(what, edited text)]."""
    out = []
    lines = text.splitlines()
    for n, line in enumerate(lines):
        if line.startswith("#") or line.startswith("set_units"):
            continue
        delay = line.startswith(("set_input_delay", "set_output_delay"))
        for m in re.finditer(r"(?<![\w.])(\d+(?:\.\d+)?)(?![\w.])", line):
            if delay:      # the delay itself is no spec value; its clock is
                continue
            lit = m.group(1)
            new = stepped(float(lit) if "." in lit else int(lit), lit)
            out.append((f"line {n + 1} {lit}",
                        "\n".join(lines[:n] + [line[:m.start()] + f"{new:g}" + line[m.end():]] + lines[n + 1:])))
        for m in re.finditer(r"-clock (\S+)", line):
            out.append((f"line {n + 1} clock", "\n".join(
                lines[:n] + [line[:m.start(1)] + m.group(1) + "x" + line[m.end(1):]] + lines[n + 1:])))
    return out


def test_sdc_text_one_step_off_fails(nl):
    freq = FREQS_HZ[1]
    text = sdc.sdc_text(nl, freq)
    edits = _sdc_edits(text)
    assert len(edits) > 20
    missed = [what for what, t in edits if not sdc.sdc_errors(sdc.read_sdc(t), nl, freq, SPEC)]
    assert missed == []


# ------------------------------------------------------------ Liberty ranges
# spec.toml [liberty] names a range, the project its points (library.toml
# [liberty]): the tables must reach both ends with enough points.
def liberty_errors(spec: dict, project: dict) -> list:
    s, p = spec["liberty"], project.get("liberty", {})
    errs = []

    def need(cond, what):
        if not cond:
            errs.append(f"[liberty] {what}")

    pclk, load = p.get("pclk_transition_ns", []), p.get("load_ff", [])
    data, cpclk = p.get("data_transition_ns", []), p.get("constraint_pclk_transition_ns", [])
    for name, pts in (("pclk_transition_ns", pclk), ("load_ff", load), ("data_transition_ns", data),
                      ("constraint_pclk_transition_ns", cpclk)):
        need(pts and all(b > a for a, b in zip(pts, pts[1:])), f"{name} {pts}: not increasing")
    # the transition indices (the data rails' too: a previous stage's ramp)
    # must reach both ends of the spec's range
    for name, pts in (("pclk_transition_ns", pclk), ("constraint_pclk_transition_ns", cpclk),
                      ("data_transition_ns", data)):
        need(pts and pts[0] <= s["pclk_transition_min_ns"],
             f"{name} starts at {pts[:1]}, above spec pclk_transition_min_ns {s['pclk_transition_min_ns']}")
        need(pts and pts[-1] >= s["pclk_transition_max_ns"],
             f"{name} ends at {pts[-1:]}, below spec pclk_transition_max_ns {s['pclk_transition_max_ns']}")
    need(len(pclk) >= s["pclk_transition_points_min"],
         f"pclk_transition_ns has {len(pclk)} points, spec pclk_transition_points_min {s['pclk_transition_points_min']}")
    need(load and load[0] <= s["load_min_ff"], f"load_ff starts at {load[:1]}, above spec load_min_ff {s['load_min_ff']}")
    need(len(load) >= s["load_points_min"], f"load_ff has {len(load)} points, spec load_points_min {s['load_points_min']}")
    for name, pts in (("data_transition_ns", data), ("constraint_pclk_transition_ns", cpclk)):
        need(len(pts) >= s["constraint_points_min"],
             f"{name} has {len(pts)} points, spec constraint_points_min {s['constraint_points_min']}")
    for k in ("hold_low_max_fraction", "hold_high_min_fraction"):
        need(k in p and not sdc._differs(p[k], s[k]), f"{k}: project {p.get(k)!r}, spec {s[k]!r}")
    return errs


def test_liberty_ranges_match_spec():
    assert liberty_errors(SPEC, PROJECT) == []


def _liberty_moved(key, how):
    """A copy with one end just past the spec's range (first above the min,
    last below the max: one unit of the spec value's last decimal), or a
    fraction one step off."""
    d = copy.deepcopy(PROJECT)
    s = SPEC["liberty"]
    lit = lambda k: re.search(rf"^{k}\s*=\s*(\S+)", config.SPEC_TOML.read_text(), re.M).group(1)
    if how == "first":
        k = "load_min_ff" if key == "load_ff" else "pclk_transition_min_ns"
        d["liberty"][key][0] = step_number(lit(k), s[k])
    elif how == "last":
        k = "pclk_transition_max_ns"
        d["liberty"][key][-1] = 2 * s[k] - step_number(lit(k), s[k])
    else:
        d["liberty"][key] = stepped(d["liberty"][key], literal(LIB_TEXT, "liberty", key))
    return d


LIBERTY_MOVES = [("pclk_transition_ns", "first"), ("pclk_transition_ns", "last"),
                 ("constraint_pclk_transition_ns", "first"), ("constraint_pclk_transition_ns", "last"),
                 ("data_transition_ns", "first"), ("data_transition_ns", "last"),
                 ("load_ff", "first"), ("hold_low_max_fraction", "value"),
                 ("hold_high_min_fraction", "value")]


@pytest.mark.parametrize("key, how", LIBERTY_MOVES, ids=lambda x: str(x))
def test_liberty_range_one_step_off_fails(key, how):
    errs = liberty_errors(SPEC, _liberty_moved(key, how))
    assert len(errs) == 1 and key in errs[0], errs


def test_liberty_range_ends_on_the_spec_pass():
    """Ends exactly on the spec's range still cover it."""
    d = copy.deepcopy(PROJECT)
    s = SPEC["liberty"]
    for key in ("pclk_transition_ns", "constraint_pclk_transition_ns", "data_transition_ns"):
        d["liberty"][key][0], d["liberty"][key][-1] = s["pclk_transition_min_ns"], s["pclk_transition_max_ns"]
    d["liberty"]["load_ff"][0] = s["load_min_ff"]
    assert liberty_errors(SPEC, d) == []


@pytest.mark.parametrize("key", ["pclk_transition_ns", "load_ff", "data_transition_ns",
                                 "constraint_pclk_transition_ns"])
def test_liberty_one_point_short_fails(key):
    """The project has exactly the spec's minimum of points (or one point
    more for the PCLK index): dropping points until one short fails."""
    s = SPEC["liberty"]
    need = {"pclk_transition_ns": s["pclk_transition_points_min"], "load_ff": s["load_points_min"],
            "data_transition_ns": s["constraint_points_min"],
            "constraint_pclk_transition_ns": s["constraint_points_min"]}[key]
    d = copy.deepcopy(PROJECT)
    pts = d["liberty"][key]
    assert len(pts) >= need
    d["liberty"][key] = pts[:need - 2] + pts[-1:]     # need - 1 points, the ends kept
    errs = liberty_errors(SPEC, d)
    assert any(key in e and "points" in e for e in errs), errs
    d["liberty"][key] = pts[:need - 1] + pts[-1:]     # exactly the minimum passes
    assert not [e for e in liberty_errors(SPEC, d) if key in e and "points" in e]
