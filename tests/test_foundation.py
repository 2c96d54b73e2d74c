"""The foundation: every cell from its own folder, the flow free of cell and
pin names, bad input stopped with file and line, a failing step naming its
cause, runs that do not collide, a build that writes only into build/, and the
committed-file gate proved end to end."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rovecrl import bench, characterize, describe, kit, liberty, runner

CASES = Path(__file__).parent / "cases"
HDL21 = kit.BUILD / "venv-hdl21" / "bin" / "python"
WORK = kit.BUILD / "tests" / "foundation"


def fresh_dir(name) -> Path:
    d = WORK / name
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d


def copy_cell(cell, tag) -> Path:
    """A copy of a library cell's folder, to damage: build/tests/foundation/<tag>/<cell>."""
    src = describe.find(cell).folder
    dst = fresh_dir(tag) / src.name
    shutil.copytree(src, dst)
    return dst


# ------------------------------------------------------------------ names
def test_flow_holds_no_cell_or_pin_name():
    words = set()
    for c in describe.library_cells():
        words |= {c.name, *c.pins}
    pat = re.compile(r"\b(" + "|".join(sorted(map(re.escape, words))) + r")\b")
    hits = []
    for p in sorted((kit.ROOT / "rovecrl").rglob("*")):
        if p.is_file() and "__pycache__" not in p.parts:
            for n, line in enumerate(p.read_text(errors="replace").splitlines(), 1):
                if pat.search(line):
                    hits.append(f"{p.relative_to(kit.ROOT)}:{n}: {line.strip()}")
    assert hits == []


def test_every_library_cell_is_described():
    folders = sorted(p.name for p in kit.CELLS.iterdir() if p.is_dir())
    assert [c.name for c in describe.library_cells()] == folders
    for c in describe.library_cells():
        assert (c.folder / "schematic.py").is_file() and (c.folder / f"{c.name}.stk").is_file()


# ------------------------------------------------------------- bad input
def _line_of(path, start):
    return next(n for n, l in enumerate(Path(path).read_text().splitlines(), 1) if l.startswith(start))


def test_unknown_pin_role_names_file_and_line():
    d = copy_cell("ecrl_buf", "bad_role")
    toml = d / "cell.toml"
    toml.write_text(toml.read_text().replace('OUT  = { role = "dual_out"', 'OUT  = { role = "dual_output"'))
    with pytest.raises(describe.DescriptionError) as e:
        describe.load(d)
    assert str(e.value).startswith(f"{toml}:{_line_of(toml, 'OUT ')}: pin OUT: unknown role 'dual_output'")


def test_description_pin_missing_from_schematic_stops_export():
    d = copy_cell("ecrl_buf", "bad_schematic_pins")
    toml = d / "cell.toml"
    toml.write_text(toml.read_text().replace('VSS  = { role = "ground" }',
                                             'VSS  = { role = "ground" }\nEN   = { role = "static_in" }'))
    cell = describe.load(d)
    shutil.rmtree(cell.build, ignore_errors=True)
    p = subprocess.run([str(HDL21), "-m", "rovecrl.netlist_export", str(d)], cwd=kit.ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 1
    assert f"{toml}:{_line_of(toml, 'EN ')}: pin EN of the description is not in" in p.stderr, p.stderr
    # nothing half-written
    assert not list(cell.build.glob("*.spice")) and not list(cell.build.glob("*.cdl"))


def test_stick_pins_that_disagree_stop_layout():
    d = copy_cell("ecrl_buf", "bad_stick_pins")
    stk = d / "ecrl_buf.stk"
    stk.write_text(re.sub(r"^pin\s+INB\s.*\n", "", stk.read_text(), flags=re.M))
    cell = describe.load(d)
    shutil.rmtree(cell.build, ignore_errors=True)
    p = subprocess.run([sys.executable, "-m", "rovecrl.layout", str(d)], cwd=kit.ROOT,
                       capture_output=True, text=True)
    assert p.returncode != 0
    toml = d / "cell.toml"
    assert f"{toml}:{_line_of(toml, 'INB ')}: pin INB of the description is not in" in p.stderr, p.stderr
    assert not list(cell.build.glob("*.gds"))


# ------------------------------------------------- a new cell, its folder only
def test_new_ecrl_cell_needs_only_its_folder():
    """A throwaway AND2 (tests/cases/ecrl_and2, not in the library) through
    schematic export, the chain bench against its model and the Liberty writer."""
    folder = CASES / "ecrl_and2"
    cell = describe.load(folder)
    assert cell.build.is_relative_to(kit.BUILD / "cases")
    p = subprocess.run([str(HDL21), "-m", "rovecrl.netlist_export", str(folder)], cwd=kit.ROOT,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    sch = cell.build / f"{cell.name}.spice"
    r = bench.chain(cell, "tt", 10e6, 12, spice_netlist=sch)
    assert r["passed"] and r["compared"] == 4 * 12, r["fails"]
    # the damaged bench (the first stage's A/AB crossed in the analog deck) is caught
    assert not bench.chain(cell, "tt", 10e6, 12, spice_netlist=sch, cross="s2")["passed"]
    ch = characterize.characterize(cell, "tt", netlist=sch)
    text = liberty.lib_text("tt", {cell.name: dict(cell=cell, char=ch, area=1.0)})
    f = liberty.figures(text)
    base = f"library({kit.library().corners.tt.liberty[:-4]})/cell({cell.name})"
    for pin in cell.pins:
        if pin != cell.ground:
            assert any(k.startswith(f"{base}/pin({pin})/") for k in f), pin
    assert any("/pin(Y)/timing(PCLK,rising_edge)/cell_rise" in k for k in f)
    assert any("/pin(B)/timing(PCLK,setup_rising)/rise_constraint" in k for k in f)


# ------------------------------------------------ a failing step, its cause
def _cellflow(folder):
    return subprocess.run([sys.executable, "-m", "rovecrl.cellflow", str(folder)], cwd=kit.ROOT,
                          capture_output=True, text=True)


def test_pmos_width_off_between_schematic_and_sticks_names_the_property():
    d = copy_cell("ecrl_buf", "cause_width")
    stk = d / "ecrl_buf.stk"
    stk.write_text(stk.read_text().replace("device  P sg13_lv_pmos w=0.30u", "device  P sg13_lv_pmos w=0.40u"))
    p = _cellflow(d)
    assert p.returncode == 1
    assert "netgen: property errors" in p.stderr and "w circuit1: 4e-07" in p.stderr, p.stderr
    assert "sign-off failed" in p.stderr


def test_ntap_gone_names_the_rule_and_place():
    d = copy_cell("ecrl_buf", "cause_ntap")
    stk = d / "ecrl_buf.stk"
    text = stk.read_text()
    stk.write_text(text.replace(".xPXPx..T", ".xPXPx..."))
    p = _cellflow(d)
    assert p.returncode == 1
    assert re.search(r"drc: LU\.a at .*\(\S+,\S+", p.stderr), p.stderr


# ------------------------------------------------------ runs do not collide
def test_each_run_has_its_own_tmpdir():
    seen = []
    for k in range(2):
        d = fresh_dir(f"tmpdir{k}")
        _, out = runner.run(["sh", "-c", "echo TMP=$TMPDIR"], d, "env.log")
        tmp = Path(re.search(r"TMP=(\S+)", out).group(1))
        assert tmp.is_relative_to(d.resolve()), tmp
        seen.append(tmp)
    assert seen[0] != seen[1]


def test_parallel_layout_runs_do_not_collide():
    """Three layouts at once (the kit's PCell library writes and deletes
    modules in $TMPDIR): each in its own TMPDIR, each must succeed."""
    folders = [copy_cell("ecrl_buf", f"parallel{k}") for k in range(3)]
    procs = [subprocess.Popen([sys.executable, "-m", "rovecrl.layout", str(f)], cwd=kit.ROOT,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
             for f in folders]
    outs = [(p.wait(), p.stdout.read()) for p in procs]
    assert all(rc == 0 for rc, _ in outs), outs
    for f in folders:
        assert (describe.load(f).build / "ecrl_buf.gds").is_file()


# ------------------------------------------ the committed-file gate, end to end
def _tree_copy(name) -> Path:
    """The tracked files as they stand, with build/ linked to this build."""
    dst = WORK / name
    shutil.rmtree(dst, ignore_errors=True)
    files = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=kit.ROOT, capture_output=True,
                           text=True, check=True).stdout.split("\0")
    for f in filter(None, files):
        src = kit.ROOT / f
        if src.is_file():
            (dst / f).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dst / f)
    (dst / "build").symlink_to(kit.BUILD.resolve())
    return dst


def _run_committed_tests(tree):
    return subprocess.run([sys.executable, "-m", "pytest", "-p", "no:cacheprovider", "-q",
                           "tests/test_committed.py"], cwd=tree, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(tree)))


def test_committed_liberty_10_percent_off_fails_ci():
    lib_name = kit.library().corners.tt.liberty
    tree = _tree_copy("e2e_clean")
    ok = _run_committed_tests(tree)
    assert ok.returncode == 0, ok.stdout[-3000:]
    tree = _tree_copy("e2e_damaged")
    lib = tree / "views" / lib_name
    text = lib.read_text()
    m = re.search(r"cell_rise \(\w+\) \{\s*values \( \\\s*\"([0-9.]+)", text)
    lib.write_text(text[:m.start(1)] + f"{float(m.group(1)) * 1.1:.6f}" + text[m.end(1):])
    bad = _run_committed_tests(tree)
    assert bad.returncode == 1, bad.stdout[-3000:]
    assert "test_views_equal_fresh_build FAILED" in bad.stdout or "FAILED tests/test_committed.py::test_views_equal_fresh_build" in bad.stdout
    assert re.search(r"cell_rise.*values\[0\]\[0\]", bad.stdout), bad.stdout[-3000:]


# ------------------------------------------------------ nothing outside build/
def test_reports_carry_no_run_times_or_dates():
    for p in [*kit.FRESH_REPORTS.glob("*.md"), kit.BUILD / "UNMET.md"]:
        text = p.read_text()
        assert not re.search(r"\b20\d\d-\d\d-\d\d\b", text), p
        assert not re.search(r"(?i)\b(runtime|wall time|run time|seconds)\b|\d s\)", text), p


def test_build_wrote_only_into_build():
    """Runs last (conftest): git's view of the tree now is what it was before
    `make` began (build/tree-before.txt, the Makefile's first step)."""
    before = (kit.BUILD / "tree-before.txt").read_text()
    assert before != "no git checkout\n", "the tree is no git checkout"
    now = subprocess.run("git status --porcelain --untracked-files=all && git diff HEAD | sha1sum",
                         shell=True, cwd=kit.ROOT, capture_output=True, text=True).stdout
    assert now == before, f"before make:\n{before}\nnow:\n{now}"


def test_extraction_lists_its_capacitors_in_one_order():
    """Magic lists an extraction's capacitors in the order of its hash
    tables, new each run; rovecrl.extract writes them in one order, so a
    build's netlist (and every figure simulated on it) is the same each
    time: the built file is canonical, and a shuffled copy with its nodes
    swapped comes back to it."""
    import random
    from rovecrl import extract
    cell = next(c for c in describe.library_cells() if not c.physical)
    text = (cell.build / f"{cell.name}.ext.spice").read_text()
    assert extract.canonical_caps(text) == text
    lines = text.splitlines()
    caps = [i for i, x in enumerate(lines) if re.match(r"C\d+ ", x)]
    assert len(caps) > 2
    body = [lines[i].split() for i in caps]
    random.Random(1).shuffle(body)
    for k, (_, a, b, v) in enumerate(body):
        lines[caps[k]] = f"C{k} {b} {a} {v}"
    shuffled = "\n".join(lines) + "\n"
    assert shuffled != text
    assert extract.canonical_caps(shuffled) == text
