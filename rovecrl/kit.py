"""Where the IHP SG13G2 kit and its tools live; every flow step asks here.

A missing or unknown kit is an error whose message starts with `nokit:`.
"""
import os
import sys
from pathlib import Path

from .config import ROOT, library

BUILD = ROOT / "build"
CELLS = ROOT / "cells"
VIEWS = ROOT / "views"          # committed views: the build never writes here
FRESH_VIEWS = BUILD / "views"   # the views a build makes, held against VIEWS
REPORTS = ROOT / "reports"
FRESH_REPORTS = BUILD / "reports"

# Template (um), from library.toml.
CELL_HEIGHT = library().template.cell_height_um
SITE_WIDTH = library().template.site_width_um
SITE_NAME = library().template.site_name


class NoKit(RuntimeError):
    def __init__(self, why):
        super().__init__(f"nokit: {why}")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NoKit("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    for sub in ("libs.tech/klayout/tech/drc/run_drc.py",
                "libs.tech/klayout/tech/lvs/run_lvs.py",
                "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"):
        if not (kit / sub).is_file():
            raise NoKit(f"{kit} is not an IHP SG13G2 kit (no {sub})")
    return kit


def tech(*parts) -> Path:
    return pdk_root() / "libs.tech" / Path(*parts)


def stdcell(*parts) -> Path:
    return pdk_root() / "libs.ref" / "sg13g2_stdcell" / Path(*parts)


def drc_rule(name: str) -> float:
    """A rule value from the kit's own DRC table, e.g. drc_rule('NW_b1')."""
    import json
    table = tech("klayout/tech/drc/rule_decks/sg13g2_tech_default.json")
    rules = json.loads(table.read_text())["drc_rules"]
    if name not in rules:
        raise NoKit(f"rule {name} not in {table}")
    return float(rules[name])


def python_exe() -> str:
    """The Python with the klayout module (the kit's DRC/LVS scripts need it)."""
    return os.environ.get("PYTHON_EXE", "python3")


def run_env(run_dir) -> dict:
    """The environment of one tool run: its own TMPDIR inside its run folder
    (the kit's PCell library writes, imports and deletes modules in $TMPDIR:
    two runs sharing one fail, KIT-NOTES)."""
    tmp = Path(run_dir) / "tmp"
    tmp.mkdir(parents=True, exist_ok=True)
    return dict(os.environ, TMPDIR=str(tmp.resolve()))


def _say_nokit(kind, value, tb, _default=sys.excepthook):
    # Every step's entry point: a missing kit ends on one line starting 'nokit:'
    # (exit 1), not on a traceback a user has to read from the bottom.
    if isinstance(value, NoKit):
        print(value, file=sys.stderr)
    else:
        _default(kind, value, tb)


sys.excepthook = _say_nokit
