"""Shared test set-up: the tree-clean check runs last, after every test that
could have written somewhere it should not."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def pytest_collection_modifyitems(session, config, items):
    last = [i for i in items if i.name == "test_build_wrote_only_into_build"]
    items[:] = [i for i in items if i not in last] + last
