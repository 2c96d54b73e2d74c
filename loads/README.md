# Bench loads

Circuits the benches drive that are not (yet) cells of the library. Each is
a folder with a description (`cell.toml`, docs/cells.md) and an Hdl21
schematic (`schematic.py`); the flow exports the schematic to SPICE and
never lays it out.

- `ecrl_dffn_6t`: the paper's six-transistor negative-edge ECRL D flip-flop,
  the load of the trigger generators' benches (library.toml [energy]
  trigger_load, trigger_load_flip_flops of them on NEGTRIGG). The flip-flop
  cells of the library come with their own issue; until then this is the
  circuit that shows a generator's pulse writes and its residue does not.
