"""Timing core: R (rppd) from VDD into X, C1 from X to OUT, C2 and its binary
trim units (cap_cmim) with their switches.

PHI1: C2's top plate c2t is discharged to VSS. PHI2: c2t joins X through a
transmission gate, C2 charges to VX = VCM and the charge C2*VCM leaves X
through C1. A trim bit of 1 joins its unit to c2t; a bit of 0 holds the unit
at VSS, where it moves no charge.
"""
from functools import cache

from relosc import sizing
from relosc.blocks.cell import Cell
from relosc.sizing import Design
from relosc.blocks.logic import inv, tgate


@cache
def core(d: Design = Design()) -> Cell:
    k = sizing.devices(d)["core"]
    ports = ["x", "out", "phi1", "phi2", "phi2b", "trim0", "trim1", "trim2", "trim3", "vdd", "vss"]
    c = Cell("core", ports)
    s = {"vdd": "vdd", "vss": "vss"}
    c.rppd_chain("r", k["r"], "vdd", "x")
    c.cmim("c1", k["c1_unit"], "x", "out", m=k["c1_m"])
    c.cmim("c2", k["c2_unit"], "c2t", "vss", m=k["c2_m"])
    c.nmos("mx", k["tg_n"], "c2t", "phi2", "x")
    c.pmos("mxp", k["tg_p"], "c2t", "phi2b", "x")
    c.nmos("mdis", k["mdis"], "c2t", "phi1", "vss")
    for i, dev in enumerate(k["c_trim"]):
        c.cmim(f"ct{i}", dev, f"cu{i}", "vss")
        c.inst(f"it{i}", inv(), a=f"trim{i}", y=f"trimb{i}", **s)
        c.inst(f"tt{i}", tgate(), a=f"cu{i}", b="c2t", en=f"trim{i}", enb=f"trimb{i}", **s)
        c.nmos(f"mtd{i}", k["mdis"], f"cu{i}", f"trimb{i}", "vss")
    return c
