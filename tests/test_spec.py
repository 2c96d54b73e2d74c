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
