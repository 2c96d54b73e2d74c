"""two_wells schematic (test case): a static inverter with a long-channel
NMOS, its PMOS body on VDD, beside an ECRL buffer, its PMOS bodies on PCLK."""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS, IhpMosParams

STATIC_P = IhpMosParams(w=0.3 * µ, l=0.13 * µ, ng=1, m=1)
LONG_N = IhpMosParams(w=0.5 * µ, l=0.64 * µ, ng=1, m=1)
ECRL_P = IhpMosParams(w=0.3 * µ, l=0.13 * µ, ng=1, m=1)
ECRL_N = IhpMosParams(w=0.5 * µ, l=0.13 * µ, ng=1, m=1)


@h.module
class two_wells:
    A, Y, IN, INB, OUT, OUTB, PCLK, VDD, VSS = h.Ports(9)

    # Static inverter: the PMOS in the VDD well, a long-channel NMOS.
    P1 = LV_PMOS(STATIC_P)(d=Y, g=A, s=VDD, b=VDD)
    N1 = LV_NMOS(LONG_N)(d=Y, g=A, s=VSS, b=VSS)
    # ECRL buffer: cross-coupled PMOS on PCLK (the PCLK well), NMOS pull-downs.
    E1 = LV_PMOS(ECRL_P)(d=OUTB, g=OUT, s=PCLK, b=PCLK)
    E2 = LV_PMOS(ECRL_P)(d=OUT, g=OUTB, s=PCLK, b=PCLK)
    N2 = LV_NMOS(ECRL_N)(d=OUTB, g=IN, s=VSS, b=VSS)
    N3 = LV_NMOS(ECRL_N)(d=OUT, g=INB, s=VSS, b=VSS)
