"""ecrl_dffn_6t schematic: the paper's six-transistor ECRL D flip-flop.

P1/P2 cross-coupled on PCLK; QB pulled down by D in series with NEGTRIGG, Q
by DB in series with NEGTRIGG. Sizes as the ECRL buffer's (KIT-NOTES).
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS, IhpMosParams

NMOS = IhpMosParams(w=0.5 * µ, l=0.13 * µ, ng=1, m=1)
PMOS = IhpMosParams(w=0.3 * µ, l=0.13 * µ, ng=1, m=1)


@h.module
class ecrl_dffn_6t:
    # Declaration order is the .SUBCKT pin order.
    D, DB, NEGTRIGG, PCLK, Q, QB, VSS = h.Ports(7)
    m1, m2 = h.Signals(2)

    P1 = LV_PMOS(PMOS)(d=QB, g=Q, s=PCLK, b=PCLK)
    P2 = LV_PMOS(PMOS)(d=Q, g=QB, s=PCLK, b=PCLK)
    N1 = LV_NMOS(NMOS)(d=QB, g=D, s=m1, b=VSS)
    N2 = LV_NMOS(NMOS)(d=m1, g=NEGTRIGG, s=VSS, b=VSS)
    N3 = LV_NMOS(NMOS)(d=Q, g=DB, s=m2, b=VSS)
    N4 = LV_NMOS(NMOS)(d=m2, g=NEGTRIGG, s=VSS, b=VSS)
