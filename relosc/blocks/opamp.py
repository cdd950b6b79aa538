"""Two-stage Miller op-amp with a PHI1 (low-power) and a PHI2 (fast) bias.

Stage 1: nmos pair, pmos mirror load; inm (X) on the diode side, inp (VCM) on the
output side. Stage 2: one pmos common source (always on) and an nmos sink. Each
nmos current source is a PHI1 device (always on, from nbias, cascoded on ncas) plus a
PHI2 device (from nbias2, cascoded on ncas2) switched in between copy and cascode; the
gate biases stay static, and every copy's drain sits at its diode's (issue 27). The mirror
load has PHI2 legs switched in at their sources, sized so d1 sits at the stage-2
VSG in both phases (sizing.size_load): o1 = d1, no systematic offset. The
stage-2 pmos is not switched: a source-switched one left its source node charged
and kicked OUT by 0.3 V at the end of PHI2.
"""
from functools import cache

from relosc import sizing
from relosc.blocks.cell import Cell
from relosc.sizing import Design


@cache
def opamp(d: Design = Design()) -> Cell:
    o = sizing.devices(d)["opamp"]
    c = Cell("opamp", ["inp", "inm", "out", "phi2b", "nbias", "ncas", "nbias2", "ncas2", "vdd", "vss"])
    # soft end of PHI2: phi2l (the gate of the nmos PHI2 switches) rises at once when PHI2
    # starts but falls slowly through a weak nmos into c_soft, so the PHI2 currents fade out
    # while the loop follows. Switched off at once, the stage-2 pmos, still at its PHI2 VSG,
    # kicked OUT and X up by 0.26 V at every end of PHI2 (an error of about 1 % that moved
    # with VDD).
    c.pmos("msp", o["soft_p"], "phi2l", "phi2b", "vdd")
    c.nmos("msn", o["soft_n"], "phi2l", "phi2b", "vss")
    c.cmim("csoft", o["c_soft"], "phi2l", "vss")
    c.nmos("min1", o["min"], "d1", "inm", "tail")
    c.nmos("min2", o["min"], "o1", "inp", "tail")
    c.pmos("mld1", o["mld"], "d1", "d1", "vdd")
    c.pmos("mld2", o["mld"], "o1", "d1", "vdd")
    if o["mld2"]["w"] > 0:   # PHI2 legs only where the PHI1 pair cannot carry i_tail_phi2/2 at VSG2
        c.pmos("mld1f", o["mld2"], "d1", "d1", "sl1")
        c.pmos("mld2f", o["mld2"], "o1", "d1", "sl2")
        c.pmos("mls1", o["mlds"], "sl1", "phi2b", "vdd")
        c.pmos("mls2", o["mlds"], "sl2", "phi2b", "vdd")
    c.nmos("mtc1", o["mtc1"], "tail", "ncas", "tc1")
    c.nmos("mt1", o["mt1"], "tc1", "nbias", "vss")
    c.nmos("mtc2", o["mtc2"], "tail", "ncas2", "tc2")
    c.nmos("mts", o["mts"], "tc2", "phi2l", "t2")
    c.nmos("mt2", o["mt2"], "t2", "nbias2", "vss")
    c.pmos("mo", o["mo"], "out", "o1", "vdd")
    c.nmos("msc1", o["msc1"], "out", "ncas", "sc1")
    c.nmos("ms1", o["ms1"], "sc1", "nbias", "vss")
    c.nmos("msc2", o["msc2"], "out", "ncas2", "sc2")
    c.nmos("mss", o["mss"], "sc2", "phi2l", "s2")
    c.nmos("ms2", o["ms2"], "s2", "nbias2", "vss")
    c.cmim("cc", o["cc"], "o1", "out")
    c.cmim("cnb2", o["c_nbias2"], "nbias2", "vss")
    c.cmim("cnc2", o["c_ncas2"], "ncas2", "vss")
    return c
