"""ecrl_trig schematic: the LVS reference of the paper's trigger generator,
re-sized for sg13_lv at 1.2 V.

Static gates on the DC VDD open a window while PCLK4 is high and EN is low,
and the pass device carries PCLK1 into NEGTRIGG through it: NEGTRIGG is PCLK1
AND PCLK4. The chain: ENB = INV(EN); i1 = NAND(ENB, PCLK4); win = NOR(EN, i1)
(the paper's NOR of EN and the clock); i2 = INV(win); g = INV(i2), the pass
gate. The clamp MCL holds NEGTRIGG at VSS while the window is shut (its gate
is i2). In a blocked cycle ENB cuts the NAND's pull-down, so PCLK4's ramps
draw no crowbar and EN's edges make no glitch on the window. The NAND is the
stage that sees PCLK4's slow ramps: its PCLK4 PMOS has a long channel to cut
the crowbar current.

The pass device is the paper's NMOS with a PMOS beside it (gate i2, low while
the window is open): an NMOS alone carries PCLK1 only to VDD - Vtn, 0.62 V at
ss, and the flip-flop needs 0.735 V from an ideal trigger at ss 100 MHz
(sizing study: reports/triggers.md).
"""
import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS, IhpMosParams


def mos(w, l):
    # µ units: a plain float would netlist as metres.
    return IhpMosParams(w=w * µ, l=l * µ, ng=1, m=1)


# Minimum devices except the PCLK4 PMOS of the NAND: longer chain devices
# cost more in the chain's own switching than they save in crowbar.
INV_EN_P, INV_EN_N = mos(0.30, 0.13), mos(0.30, 0.13)
NAND_P_CLK, NAND_P_ENB = mos(0.30, 4.21), mos(0.30, 0.13)
NAND_N_CLK, NAND_N_ENB = mos(0.30, 0.13), mos(0.30, 0.13)
NOR_P_EN, NOR_P_I1 = mos(0.30, 0.13), mos(0.30, 0.13)
NOR_N_I1, NOR_N_EN = mos(0.30, 0.13), mos(0.30, 0.13)
INV2_P, INV2_N = mos(0.30, 0.13), mos(0.30, 0.13)
INV3_P, INV3_N = mos(0.30, 0.13), mos(0.30, 0.13)
PASS_N, PASS_P = mos(0.30, 0.13), mos(0.30, 0.13)
CLAMP = mos(0.30, 0.13)


@h.module
class ecrl_trig:
    # Declaration order is the .SUBCKT pin order.
    EN, PCLK1, PCLK4, VDD, VSS, NEGTRIGG = h.Ports(6)
    enb, i1, x1, x2, win, i2, g = h.Signals(7)

    # ENB = INV(EN)
    MPE = LV_PMOS(INV_EN_P)(d=enb, g=EN, s=VDD, b=VDD)
    MNE = LV_NMOS(INV_EN_N)(d=enb, g=EN, s=VSS, b=VSS)
    # i1 = NAND(ENB, PCLK4): parallel PMOS, series NMOS (PCLK4 on the output side)
    MPA = LV_PMOS(NAND_P_CLK)(d=i1, g=PCLK4, s=VDD, b=VDD)
    MPB = LV_PMOS(NAND_P_ENB)(d=i1, g=enb, s=VDD, b=VDD)
    MNC = LV_NMOS(NAND_N_CLK)(d=i1, g=PCLK4, s=x1, b=VSS)
    MND = LV_NMOS(NAND_N_ENB)(d=x1, g=enb, s=VSS, b=VSS)
    # win = NOR(EN, i1): series PMOS (EN on the supply side), parallel NMOS
    MPF = LV_PMOS(NOR_P_EN)(d=x2, g=EN, s=VDD, b=VDD)
    MPG = LV_PMOS(NOR_P_I1)(d=win, g=i1, s=x2, b=VDD)
    MNG = LV_NMOS(NOR_N_I1)(d=win, g=i1, s=VSS, b=VSS)
    MNH = LV_NMOS(NOR_N_EN)(d=win, g=EN, s=VSS, b=VSS)
    # i2 = INV(win) (the clamp's gate), g = INV(i2) (the pass gate)
    MP2 = LV_PMOS(INV2_P)(d=i2, g=win, s=VDD, b=VDD)
    MN2 = LV_NMOS(INV2_N)(d=i2, g=win, s=VSS, b=VSS)
    MP3 = LV_PMOS(INV3_P)(d=g, g=i2, s=VDD, b=VDD)
    MN3 = LV_NMOS(INV3_N)(d=g, g=i2, s=VSS, b=VSS)
    # The pass device (PCLK1 AND the window) and the clamp
    MPASS = LV_NMOS(PASS_N)(d=NEGTRIGG, g=g, s=PCLK1, b=VSS)
    MPASSP = LV_PMOS(PASS_P)(d=NEGTRIGG, g=i2, s=PCLK1, b=VDD)
    MCL = LV_NMOS(CLAMP)(d=NEGTRIGG, g=i2, s=VSS, b=VSS)
