"""tap_1 schematic: no devices; the VSS rails (joined by the ptaps) and the
DC supply VDD (the Metal2 strip, tied to the NWell by the ntap)."""
import hdl21 as h


@h.module
class tap_1:
    VDD, VSS = h.Ports(2)
