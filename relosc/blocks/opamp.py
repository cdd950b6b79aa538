"""Two-stage Miller op-amp with a PHI1 (low-power) and a PHI2 (fast) bias.

Stage 1: nmos pair, pmos mirror load; inm (X) on the diode side, inp (VCM) on the
output side. Stage 2: pmos common source, nmos sink. Each current source is a
PHI1 device (always on, from nbias) plus a PHI2 device (from nbias2) whose drain
is switched in by PHI2; the gate biases stay static. The pmos loads are split
the same way (mld/mo1 always, mld*f/mo switched in at their sources), in the
ratio of the PHI1 and PHI2 currents: every pmos keeps one VSG in both phases, so
o1 matches d1 (no systematic offset) and the phase change does not kick OUT.
"""
from functools import cache

from relosc import sizing
from relosc.blocks.cell import Cell
from relosc.sizing import Design
from relosc.blocks.logic import inv


@cache
def opamp(d: Design = Design()) -> Cell:
    o = sizing.devices(d)["opamp"]
    c = Cell("opamp", ["inp", "inm", "out", "phi2b", "nbias", "nbias2", "vdd", "vss"])
    # nmos PHI2 switches follow the pmos ones (phi2l = not phi2b, one gate later):
    # the pmos legs turn off first at the end of PHI2, so OUT is not kicked up
    c.inst("il", inv(True), a="phi2b", y="phi2l", vdd="vdd", vss="vss")
    c.nmos("min1", o["min"], "d1", "inm", "tail")
    c.nmos("min2", o["min"], "o1", "inp", "tail")
    c.pmos("mld1", o["mld"], "d1", "d1", "vdd")
    c.pmos("mld2", o["mld"], "o1", "d1", "vdd")
    c.pmos("mld1f", o["mld2"], "d1", "d1", "sl1")
    c.pmos("mld2f", o["mld2"], "o1", "d1", "sl2")
    c.pmos("mls1", o["mlds"], "sl1", "phi2b", "vdd")
    c.pmos("mls2", o["mlds"], "sl2", "phi2b", "vdd")
    c.nmos("mt1", o["mt1"], "tail", "nbias", "vss")
    c.nmos("mt2", o["mt2"], "t2", "nbias2", "vss")
    c.nmos("mts", o["mts"], "tail", "phi2l", "t2")
    c.pmos("mo1", o["mo1"], "out", "o1", "vdd")
    c.pmos("mos", o["mos"], "so", "phi2b", "vdd")
    c.pmos("mo", o["mo"], "out", "o1", "so")
    c.nmos("ms1", o["ms1"], "out", "nbias", "vss")
    c.nmos("ms2", o["ms2"], "s2", "nbias2", "vss")
    c.nmos("mss", o["mss"], "out", "phi2l", "s2")
    c.cmim("cc", o["cc"], "o1", "out")
    c.cmim("cnb2", o["c_nbias2"], "nbias2", "vss")
    return c
