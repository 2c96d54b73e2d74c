"""ecrl_trig_a schematic: the LVS reference of the adiabatic trigger generator.

An ECRL gate on PCLK1: the cross-coupled PMOS pair charges NEGTRIGG or
NEGTRIGGB from PCLK1 and returns the charge on its ramp down. NEGTRIGG is
pulled down by PCLK4 in series with EN, NEGTRIGGB by PCLK4 in series with ENB:
while PCLK1 ramps up, PCLK4 holds high and EN decides; once PCLK4 falls both
pull-downs are off, so EN may change without a crowbar. ENB comes from one
static inverter on the DC VDD (its PMOS well on VDD, apart from PCLK1's).
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS, IhpMosParams


def mos(w, l):
    # µ units: a plain float would netlist as metres.
    return IhpMosParams(w=w * µ, l=l * µ, ng=1, m=1)


# Minimum devices: wider PMOS cost more per cycle (sizing study, reports/triggers.md).
ECRL_P = mos(0.30, 0.13)
ECRL_N = mos(0.30, 0.13)
# EN's inverter sees EN's edges only, but a slow edge drives a crowbar through
# it: long channels keep that small (EN may change anywhere in half a period).
INV_N, INV_P = mos(0.30, 1.15), mos(0.30, 1.15)


@h.module
class ecrl_trig_a:
    # Declaration order is the .SUBCKT pin order.
    EN, PCLK1, PCLK4, VDD, VSS, NEGTRIGG, NEGTRIGGB = h.Ports(7)
    enb, m1, m2 = h.Signals(3)

    # EN's complement: a static inverter on the DC supply
    MPI = LV_PMOS(INV_P)(d=enb, g=EN, s=VDD, b=VDD)
    MNI = LV_NMOS(INV_N)(d=enb, g=EN, s=VSS, b=VSS)
    # Cross-coupled pull-ups on the power clock; bodies on PCLK1
    MP1 = LV_PMOS(ECRL_P)(d=NEGTRIGGB, g=NEGTRIGG, s=PCLK1, b=PCLK1)
    MP2 = LV_PMOS(ECRL_P)(d=NEGTRIGG, g=NEGTRIGGB, s=PCLK1, b=PCLK1)
    # Pull-downs: PCLK4 next to the output, EN (ENB) below it: an EN edge
    # then couples into the inner node, not into the floating low output.
    MN1 = LV_NMOS(ECRL_N)(d=NEGTRIGG, g=PCLK4, s=m1, b=VSS)
    MN2 = LV_NMOS(ECRL_N)(d=m1, g=EN, s=VSS, b=VSS)
    MN3 = LV_NMOS(ECRL_N)(d=NEGTRIGGB, g=PCLK4, s=m2, b=VSS)
    MN4 = LV_NMOS(ECRL_N)(d=m2, g=enb, s=VSS, b=VSS)
