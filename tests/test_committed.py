"""Committed files held against the fresh build (make writes build/views,
build/reports and build/UNMET.md; the committed copies change only through
`make update`). Every rule and its limit is in rovecrl.gates; its edge cases
are in test_gates.py. test_foundation.py runs this file on a copy of the
tree with a damaged Liberty and expects it to fail."""
from rovecrl import gates, kit, views


def test_views_equal_fresh_build():
    assert views.check() == []


def test_reports_equal_fresh_build():
    committed = {p.name for p in kit.REPORTS.glob("*.md")}
    fresh = {p.name for p in kit.FRESH_REPORTS.glob("*.md")}
    assert fresh, "no fresh reports: run `make`"
    assert committed == fresh, (sorted(committed - fresh), sorted(fresh - committed))
    errs = []
    for name in sorted(fresh):
        errs += gates.report((kit.REPORTS / name).read_text(),
                             (kit.FRESH_REPORTS / name).read_text(), name)
    assert errs == []


def test_unmet_equals_what_the_build_measures():
    fresh = kit.BUILD / "UNMET.md"
    assert fresh.is_file(), "no build/UNMET.md: run `make`"
    assert gates.unmet((kit.ROOT / "UNMET.md").read_text(), fresh.read_text()) == []
