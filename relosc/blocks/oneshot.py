"""PHI2 one-shot: C_P, discharged outside PHI2, is charged in PHI2 by
(70 - code) pmos units of I_b/40 and compared with V(R_b) = I_b*R_b by the pulse
comparator: t = R_b*C_P*40/(70 - code) + t_comp, so the width follows the trim
code with the period and I_b cancels. A trim bit of 1 switches its units off."""
from functools import cache

from relosc import sizing
from relosc.blocks.cell import Cell
from relosc.sizing import Design
from relosc.blocks.comparator import pulse_comparator


@cache
def oneshot(d: Design = Design()) -> Cell:
    k = sizing.devices(d)["oneshot"]
    ports = ["phi2", "phi2b", "done", "vrb", "pbias", "pch", "trim0", "trim1", "trim2", "trim3", "vdd", "vss"]
    c = Cell("oneshot", ports)
    c.pmos("mch", k["mch"], "ich", "pch", "vdd")
    for i, dev in enumerate(k["mch_bits"]):
        c.pmos(f"mchb{i}", dev, f"ib{i}", "pch", "vdd")
        c.pmos(f"mtb{i}", k["msw"], "ich", f"trim{i}", f"ib{i}")
    c.pmos("msw", k["msw"], "vcp", "phi2b", "ich")
    c.nmos("mdis", k["mdis"], "vcp", "phi2b", "vss")
    c.cmim("cp", k["cp"], "vcp", "vss")
    c.inst("cmp", pulse_comparator(d), vcp="vcp", vref="vrb", done="done", phi2="phi2", phi2b="phi2b",
           pbias="pbias", vdd="vdd", vss="vss")
    return c
