"""Write a cell's schematic netlists from its folder's schematic.py.

    python -m rovecrl.netlist_export CELL|FOLDER     (in build/venv-hdl21)

<build>/<cell>.spice: X calls of sg13_lv_nmos/pmos (ngspice, netgen).
<build>/<cell>.cdl:   M elements (the KLayout LVS deck; X calls would
                      be black boxes there and nothing gets compared).

The module's ports must be the pins of the cell's description (cell.toml).
Runs in the Hdl21 venv: no klayout here.
"""
import importlib.util
import re
import sys

import hdl21 as h
import vlsirtools
from vlsir import circuit_pb2

from rovecrl import describe
from rovecrl.files import write_atomic

# Kit devices that are subcircuits for ngspice/netgen but M devices for LVS.
MOS_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


class SchematicError(RuntimeError):
    pass


def load_module(cell: describe.Cell) -> h.Module:
    """The Hdl21 module named after the cell in its folder's schematic.py."""
    path = cell.folder / "schematic.py"
    if not path.is_file():
        raise SchematicError(f"{path}:1: no such schematic")
    spec = importlib.util.spec_from_file_location(f"rovecrl_schematic_{cell.name}", path)
    mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(mod)
    except Exception as e:
        line = getattr(e, "lineno", None) or 1
        raise SchematicError(f"{path}:{line}: failed to load: {type(e).__name__}: {e}") from e
    top = getattr(mod, cell.name, None)
    if not isinstance(top, h.Module):
        raise SchematicError(f"{path}:1: defines no Hdl21 module named '{cell.name}'")
    if top.name != cell.name:
        raise SchematicError(f"{path}:1: module is named '{top.name}', not '{cell.name}'")
    return top


def _raw_netlist(pkg) -> str:
    import io
    buf = io.StringIO()
    vlsirtools.netlist(pkg, buf, fmt="spice")
    return buf.getvalue()


def normalize(text: str) -> str:
    """Plain one-line-per-element SPICE: no comments, no '+' continuations,
    no quotes around values (vlsirtools writes w='0.3u'; netgen and KLayout
    want bare values)."""
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not lines:
                raise SchematicError("netlist starts with a continuation line")
            lines[-1] += " " + s[1:].strip()
        else:
            lines.append(s)
    out = []
    for s in lines:
        if s.lower().startswith((".include", ".lib", ".param", ".option")):
            # A reference netlist must be self-contained.
            raise SchematicError(f"unexpected control line in netlist: {s}")
        s = re.sub(r"='([^'\s]*)'", r"=\1", s)
        s = re.sub(r"\s+", " ", s)
        if s[0] in "xm":
            s = s[0].upper() + s[1:]
        out.append(s)
    return "\n".join(out) + "\n"


def netlists(top: h.Module) -> tuple:
    """(X-form, M-form) SPICE text of `top`."""
    pkg = h.to_proto(top)
    spice = normalize(_raw_netlist(pkg))
    # M-form: the same proto with the kit MOS ExternalModules switched to
    # SpiceType.MOS, so vlsirtools itself writes M elements (no text rewrite).
    cdl_pkg = circuit_pb2.Package()
    cdl_pkg.CopyFrom(pkg)
    for ext in cdl_pkg.ext_modules:
        if ext.name.name in MOS_DEVICES:
            ext.spicetype = circuit_pb2.SpiceType.MOS
    cdl = normalize(_raw_netlist(cdl_pkg))
    return spice, cdl


def export(cell) -> tuple:
    cell = describe.find(cell)
    top = load_module(cell)
    describe.check_pins(cell, list(top.ports), f"{cell.folder / 'schematic.py'} (module ports)")
    spice, cdl = netlists(top)
    out = cell.build
    paths = (out / f"{cell.name}.spice", out / f"{cell.name}.cdl")
    write_atomic(paths[0], spice)
    write_atomic(paths[1], cdl)
    return paths


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m rovecrl.netlist_export CELL|FOLDER", file=sys.stderr)
        return 2
    try:
        for p in export(argv[0]):
            print(p)
    except (SchematicError, describe.DescriptionError) as e:
        print(f"netlist_export: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
