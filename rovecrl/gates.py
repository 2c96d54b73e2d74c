"""Every pass/fail rule of CI in one place: a committed file or a measured
figure against a fresh build or an independent re-simulation.

Each gate is a small pure function that returns a list of human-readable
misses (empty = pass); every miss names the figure or path and both values.
The limits come from library.toml [gates] through config.gate(), read when a
gate runs, so that no limit is written twice.

Times: Liberty, Verilog and re-simulation figures are in the library's time
unit (ns unless the Liberty's time_unit says otherwise); the gate limits are
in ps and are converted here.
"""
import re

from . import liberty as _lib
from .config import gate

# Floors that are no design limits, only there so that a rule behaves at 0:
# a figure that is 0 in the fresh build must be (almost exactly) 0.
_FLOOR = 1e-9
# Float noise: a figure exactly on a limit passes even if the subtraction
# rounds a hair above it.
_NOISE = 1e-9

_PS_PER_UNIT = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}
_NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


def _over(diff, tol):
    return abs(diff) > tol * (1 + _NOISE)


def _is_number(s):
    """A literal number only (float() would also take 'inf' and 'nan')."""
    return _NUMBER.fullmatch(s.strip()) is not None


def _pct(a, b):
    return f"{abs(a - b) / abs(b) * 100:.3g} %" if b else "inf %"


def _cut(s, n=110):
    s = s.strip()
    return s if len(s) <= n else s[:n - 3] + "..."


# ------------------------------------------------------------------ swing
def swing(high_frac, low_frac, name="swing"):
    """Full-swing logic levels: the high rail at mid-hold must keep at least
    swing_high_min_fraction of the peak, the low rail no more than
    swing_low_max_fraction; otherwise the next stage sees a weak or a
    ghost '1'."""
    hi, lo = gate("swing_high_min_fraction"), gate("swing_low_max_fraction")
    misses = []
    if not high_frac >= hi:   # also catches NaN
        misses.append(f"{name}: high rail at mid-hold {high_frac:.4g} of the peak, "
                      f"limit >= {hi:g}")
    if not low_frac <= lo:
        misses.append(f"{name}: low rail at mid-hold {low_frac:.4g} of the peak, "
                      f"limit <= {lo:g}")
    return misses


# ------------------------------------------------------------------ Liberty
def _time_abs(tree):
    """liberty_regen_abs_ps in the library's own time unit."""
    unit = "1ns"
    for name, args, body in tree:
        if body is not None and name == "library":
            for n, a, b in body:
                if b is None and n == "time_unit" and a:
                    unit = a[0]
    m = re.fullmatch(r"\s*(\d+)\s*(fs|ps|ns|us)\s*", unit)
    if not m:
        raise ValueError(f"liberty gate: time_unit {unit!r} not understood")
    return gate("liberty_regen_abs_ps") / (int(m.group(1)) * _PS_PER_UNIT[m.group(2)])


def _keyed(items):
    """{key: (name, args, body)} in file order. Groups are keyed as
    liberty.figures names them: name(args), unnamed groups by related_pin and
    timing_type; a repeated key gets #2, #3... by its order."""
    out, seen = {}, {}
    for name, args, body in items:
        key = name if body is None else _lib.group_key(name, args, body)
        seen[key] = seen.get(key, 0) + 1
        if seen[key] > 1:
            key += f"#{seen[key]}"
        out[key] = (name, args, body)
    return out


def _atoms(name, args):
    """[(path suffix, value)] of an attribute: a quoted list of numbers
    ('values', 'index_1') is split at its commas, [row][column] as in
    liberty.figures; any other argument stays one string or number."""
    out = []
    for r, arg in enumerate(args):
        parts = [p.strip() for p in arg.split(",")]
        if len(parts) > 1 and all(_is_number(p) for p in parts):
            out += [(f"{name}[{r}][{c}]", float(p)) for c, p in enumerate(parts)]
        else:
            v = float(arg) if _is_number(arg) else arg
            out.append((f"{name}[{r}]" if len(args) > 1 else name, v))
    return out


def liberty(committed_text, fresh_text):
    """The committed Liberty against the fresh build: the same groups and
    attributes (statement order aside, except among repeated groups), every
    word equal, every number within liberty_regen_rel of the fresh one, or
    liberty_regen_abs_ps for the values of delay, transition and constraint
    tables, whichever is larger. Other numbers are held relatively only."""
    ctree, ftree = _lib.parse(committed_text), _lib.parse(fresh_text)
    rel, abs_t = gate("liberty_regen_rel"), _time_abs(ftree)
    misses = []

    def cmp_attr(path, cargs, fargs):
        ca, fa = _atoms(path.rsplit("/", 1)[-1], cargs), _atoms(path.rsplit("/", 1)[-1], fargs)
        base = path.rsplit("/", 1)[0]
        if len(ca) != len(fa):
            misses.append(f"{path}: committed {len(ca)} entries {_cut(', '.join(cargs), 60)!r}, "
                          f"fresh {len(fa)} entries {_cut(', '.join(fargs), 60)!r}")
            return
        for (suffix, c), (_, f) in zip(ca, fa):
            p = f"{base}/{suffix}"
            if isinstance(c, str) or isinstance(f, str):
                if c != f:
                    misses.append(f"{p}: committed {c!r}, fresh {f!r}")
                continue
            time = _lib.is_time(p)
            tol = max(rel * abs(f), abs_t if time else _FLOOR)
            if _over(c - f, tol):
                if time:
                    ps = abs_t / gate("liberty_regen_abs_ps")   # units per ps
                    why = f"off {abs(c - f) / ps:.3g} ps > {tol / ps:.3g} ps"
                else:
                    why = f"off {_pct(c, f)} > {rel * 100:g} %"
                misses.append(f"{p}: committed {c:g}, fresh {f:g} ({why})")

    def walk(citems, fitems, path):
        ck, fk = _keyed(citems), _keyed(fitems)
        for key in list(fk) + [k for k in ck if k not in fk]:
            p = f"{path}/{key}" if path else key
            if key not in ck or key not in fk:
                body = (ck.get(key) or fk.get(key))[2]
                what = "attribute" if body is None else "group"
                side = "committed file" if key in ck else "fresh build"
                misses.append(f"{p}: {what} only in the {side}")
                continue
            (_, cargs, cbody), (_, fargs, fbody) = ck[key], fk[key]
            if (cbody is None) != (fbody is None):
                misses.append(f"{p}: committed {'attribute' if cbody is None else 'group'}, "
                              f"fresh {'attribute' if fbody is None else 'group'}")
            elif cbody is None:
                cmp_attr(p, cargs, fargs)
            else:
                walk(cbody, fbody, p)

    walk(ctree, ftree, "")
    return misses


# ------------------------------------------------------------------ re-simulation
def _cells(x, idx=()):
    if isinstance(x, (list, tuple)):
        out = []
        for i, v in enumerate(x):
            out += _cells(v, idx + (i,))
        return out
    return [(idx, float(x))]


def resim(simulated, table, time=True, name="arc"):
    """An independent re-simulation against a Liberty entry (a number or a
    table of the same shape, library time unit = ns): times within
    arc_resim_rel of the table or arc_resim_abs_ps, whichever is larger;
    other figures (energy, capacitance) within arc_resim_rel only."""
    rel, abs_ns = gate("arc_resim_rel"), gate("arc_resim_abs_ps") / _PS_PER_UNIT["ns"]
    s, t = _cells(simulated), _cells(table)
    if [i for i, _ in s] != [i for i, _ in t]:
        return [f"{name}: simulated shape {[i for i, _ in s]} is not the table's {[i for i, _ in t]}"]
    misses = []
    for (idx, a), (_, b) in zip(s, t):
        where = name + "".join(f"[{i}]" for i in idx)
        tol = max(rel * abs(b), abs_ns if time else _FLOOR)
        if _over(a - b, tol):
            why = (f"off {abs(a - b) * 1e3:.3g} ps > {tol * 1e3:.3g} ps" if time
                   else f"off {_pct(a, b)} > {rel * 100:g} %")
            misses.append(f"{where}: simulated {a:g}, Liberty {b:g} ({why})")
    return misses


# ------------------------------------------------------------------ power
def power_vs_sim(sta_w, sim_w, name="power"):
    """OpenSTA's report_power total of a block (its Liberty, SPEF and the
    activity of its own Verilog simulation) against the block's ngspice
    energy x frequency: within power_vs_sim_rel of the simulation, so that a
    user's power tool sees what the block draws."""
    rel = gate("power_vs_sim_rel")
    if not sim_w > 0:   # also catches NaN
        return [f"{name}: ngspice {sim_w:.4g} W, nothing to hold OpenSTA against"]
    if not abs(sta_w - sim_w) <= rel * sim_w * (1 + _NOISE):   # NaN fails too
        return [f"{name}: OpenSTA {sta_w:.4g} W, ngspice {sim_w:.4g} W "
                f"(off {_pct(sta_w, sim_w)} > {rel * 100:g} %)"]
    return []


# ------------------------------------------------------------------ Verilog
def specify(specparams: dict, liberty_delays: dict, name="specify"):
    """The Verilog model's specparams against the Liberty (both ns): the same
    names, each within verilog_delay_abs_ps, so that a gate-level simulation
    times as the STA does."""
    tol = gate("verilog_delay_abs_ps") / _PS_PER_UNIT["ns"]
    misses = []
    for k in sorted(set(specparams) | set(liberty_delays)):
        if k not in specparams:
            misses.append(f"{name} {k}: Liberty {liberty_delays[k]:g} ns, no specparam in the Verilog")
        elif k not in liberty_delays:
            misses.append(f"{name} {k}: specparam {specparams[k]:g} ns in the Verilog, none from the Liberty")
        elif _over(specparams[k] - liberty_delays[k], tol):
            a, b = specparams[k], liberty_delays[k]
            misses.append(f"{name} {k}: Verilog {a:g} ns, Liberty {b:g} ns "
                          f"(off {abs(a - b) * 1e3:.3g} ps > {tol * 1e3:.3g} ps)")
    return misses


# ------------------------------------------------------------------ LEF
def lef(committed_text, fresh_text, name="LEF"):
    """The committed LEF must be the fresh one, character for character
    (lef_regen = "equal"): a placer takes every coordinate as it stands."""
    rule = gate("lef_regen")
    if rule != "equal":
        raise ValueError(f"lef gate: rule lef_regen = {rule!r} not known (only 'equal')")
    if committed_text == fresh_text:
        return []
    c, f = committed_text.split("\n"), fresh_text.split("\n")
    for i in range(max(len(c), len(f))):
        a = c[i] if i < len(c) else "<end of file>"
        b = f[i] if i < len(f) else "<end of file>"
        if a != b:
            return [f"{name} line {i + 1}: committed {a!r}, fresh {b!r}"]
    return [f"{name}: texts differ"]   # unreachable: equal lines mean equal texts


# ------------------------------------------------------------------ reports
# Tokens of a report line. A token is a run of letters, digits and the
# characters _ . + - / ^ (so 'sg13g2_dfrbp_1', '1p20V', 'T/200',
# 'Metal2-Metal4', 'um^2', '2026-12-16', '30/25' are each one token), or any
# other single non-space character ('|', '(', ',', '%', ...). A token is a
# number only if all of it is a number literal (sign, decimals, exponent:
# '-75.135', '1e-3'), after dropping one full stop that ends a sentence;
# every other token is a word and must stay as it is. Whitespace is not held,
# so re-aligned columns pass.
_TOKEN = re.compile(r"[A-Za-z0-9_.+\-/^]+|\S")


def _tokens(line):
    """[(is_number, text)] of one line."""
    out = []
    for t in _TOKEN.findall(line):
        if _NUMBER.fullmatch(t):
            out.append((True, t))
        elif t.endswith(".") and _NUMBER.fullmatch(t[:-1]):
            out += [(True, t[:-1]), (False, ".")]
        else:
            out.append((False, t))
    return out


def _skeleton(line):
    return tuple(None if num else t for num, t in _tokens(line))


def _where(name, cn, fn):
    return f"{name} line {cn}" if cn == fn else f"{name} line {cn} (fresh line {fn})"


def _numbers(line):
    return [t for num, t in _tokens(line) if num]


def _number_misses(name, cn, ctext, cnum, fn, fnum):
    """Two lines with the same words: every number within report_regen_rel
    of the fresh one; a fresh 0 must stay 0."""
    rel = gate("report_regen_rel")
    misses = []
    for k, (a, b) in enumerate(zip(cnum, fnum)):
        x, y = float(a), float(b)
        if _over(x - y, rel * abs(y)):
            why = (f"off {_pct(x, y)} > {rel * 100:g} %" if y else "fresh 0, must be 0")
            misses.append(f"{_where(name, cn, fn)}, number {k + 1}: committed {a}, fresh {b} "
                          f"({why}) in {_cut(ctext)!r}")
    return misses


def _first_word_change(a, b):
    for x, y in zip(a, b):
        if x != y:
            return f"{'<number>' if x is None else x!r} where the fresh has {'<number>' if y is None else y!r}"
    return f"{len(a)} tokens where the fresh has {len(b)}"


# Alignment costs (no limits): a line removed or added costs 2; two lines
# with other words pair for 3 (one 'changed' miss rather than two); two
# lines with the same words pair for up to 1, by the share of their numbers
# off. So table rows that look alike pair by their figures, and a removed row
# is one miss, not a shift of every row below it.
_GAP, _CHANGED, _OFF = 2, 3, 1


def _lines_misses(name, clines, flines):
    """clines, flines: [(line number, text)] aligned line by line (equal
    lines first and last, a minimal-cost alignment in between): paired lines
    must have the same words, then their numbers are compared."""
    C = [(n, t, _skeleton(t), _numbers(t)) for n, t in clines]
    F = [(n, t, _skeleton(t), _numbers(t)) for n, t in flines]

    def pair(c, f):
        if c[2] != f[2]:
            return None
        return _number_misses(name, c[0], c[1], c[3], f[0], f[3])

    def cost(c, f):
        if c[2] != f[2]:
            return _CHANGED
        m = pair(c, f)
        return _OFF * len(m) / max(1, len(c[3]))

    misses = []
    lo = 0
    while lo < min(len(C), len(F)) and pair(C[lo], F[lo]) == []:
        lo += 1
    hc, hf = len(C), len(F)
    while hc > lo and hf > lo and pair(C[hc - 1], F[hf - 1]) == []:
        hc, hf = hc - 1, hf - 1
    c, f = C[lo:hc], F[lo:hf]
    m, n = len(c), len(f)
    # d[i][j]: least cost aligning c[i:] with f[j:]
    d = [[0.0] * (n + 1) for _ in range(m + 1)]
    for i in range(m, -1, -1):
        for j in range(n, -1, -1):
            if i == m or j == n:
                d[i][j] = _GAP * ((m - i) + (n - j))
            else:
                d[i][j] = min(cost(c[i], f[j]) + d[i + 1][j + 1],
                              _GAP + d[i + 1][j], _GAP + d[i][j + 1])
    i = j = 0
    while i < m or j < n:
        if i < m and j < n and abs(d[i][j] - cost(c[i], f[j]) - d[i + 1][j + 1]) < 1e-12:
            (cn, ct, cs, _), (fn, ft, fs, _) = c[i], f[j]
            if cs == fs:
                misses += pair(c[i], f[j])
            else:
                misses.append(f"{_where(name, cn, fn)}: {_first_word_change(cs, fs)}; "
                              f"committed {_cut(ct)!r}, fresh {_cut(ft)!r}")
            i, j = i + 1, j + 1
        elif i < m and abs(d[i][j] - _GAP - d[i + 1][j]) < 1e-12:
            misses.append(f"{name} line {c[i][0]}: committed {_cut(c[i][1])!r} is not in the fresh build")
            i += 1
        else:
            misses.append(f"{name} fresh line {f[j][0]}: {_cut(f[j][1])!r} is missing from the committed file")
            j += 1
    return misses


def _numbered(text):
    return list(enumerate(text.split("\n"), 1))


def report(committed_text, fresh_text, name):
    """A committed markdown report against the fresh one: the same words,
    rows and columns (numbers aside), and every number within
    report_regen_rel of the fresh one."""
    return _lines_misses(name, _numbered(committed_text), _numbered(fresh_text))


# ------------------------------------------------------------------ UNMET.md
def _cells_of(row):
    parts = re.split(r"(?<!\\)\|", row.strip())
    if parts and parts[0] == "":
        parts = parts[1:]
    if parts and parts[-1] == "":
        parts = parts[:-1]
    return [p.strip() for p in parts]


def _table(lines):
    """Split [(n, text)] into (text outside the data rows, {figure: (n, row)},
    duplicate figures). The table is the first run of '|' lines whose second
    line is a |---| separator; header and separator stay with the text."""
    for s in range(len(lines) - 1):
        if lines[s][1].lstrip().startswith("|") and re.fullmatch(r"\s*\|[\s:|-]+\|?\s*", lines[s + 1][1]) \
                and "-" in lines[s + 1][1]:
            e = s + 2
            while e < len(lines) and lines[e][1].lstrip().startswith("|"):
                e += 1
            rows, dup = {}, []
            for n, t in lines[s + 2:e]:
                fig = " ".join(_cells_of(t)[0].split()) if _cells_of(t) else ""
                if fig in rows:
                    dup.append((n, fig))
                rows.setdefault(fig, (n, t))
            return lines[:s + 2] + lines[e:], rows, dup
    return lines, {}, []


def unmet(committed_text, fresh_text, name="UNMET.md"):
    """UNMET.md against the fresh build's list of figures not met: a row
    (keyed by its figure column) per unmet figure, none for a met one; the
    numbers of a row and the text around the table as in report()."""
    cout, crows, cdup = _table(_numbered(committed_text))
    fout, frows, fdup = _table(_numbered(fresh_text))
    misses = _lines_misses(name, cout, fout)
    for n, fig in cdup:
        misses.append(f"{name} line {n}: figure '{fig}' has a second row")
    for n, fig in fdup:
        misses.append(f"{name} fresh line {n}: figure '{fig}' listed twice by the build")
    for fig, (n, t) in crows.items():
        if fig not in frows:
            misses.append(f"{name} line {n}: row '{fig}' stands but the build meets it")
    for fig, (n, t) in frows.items():
        if fig not in crows:
            misses.append(f"{name}: figure '{fig}' not met and has no row in UNMET.md")
        else:
            cn, ct = crows[fig]
            misses += _lines_misses(name, [(cn, ct)], [(n, t)])
    return misses
