"""ecrl_and2 schematic (test case): ECRL AND2/NAND2.

Cross-coupled PMOS on PCLK; YB is pulled down by A AND B in series (so Y
rises), Y by AB OR BB in parallel (so YB rises).
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS, IhpMosParams

NMOS = IhpMosParams(w=0.5 * µ, l=0.13 * µ, ng=1, m=1)
PMOS = IhpMosParams(w=0.3 * µ, l=0.13 * µ, ng=1, m=1)


@h.module
class ecrl_and2:
    A, AB, B, BB, Y, YB, PCLK, VSS = h.Ports(8)
    mid = h.Signal()

    P1 = LV_PMOS(PMOS)(d=YB, g=Y, s=PCLK, b=PCLK)
    P2 = LV_PMOS(PMOS)(d=Y, g=YB, s=PCLK, b=PCLK)
    NA = LV_NMOS(NMOS)(d=YB, g=A, s=mid, b=VSS)
    NB = LV_NMOS(NMOS)(d=mid, g=B, s=VSS, b=VSS)
    NAB = LV_NMOS(NMOS)(d=Y, g=AB, s=VSS, b=VSS)
    NBB = LV_NMOS(NMOS)(d=Y, g=BB, s=VSS, b=VSS)
