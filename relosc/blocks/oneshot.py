"""PHI2 one-shot: C_P, discharged outside PHI2, is charged in PHI2 by
(70 - code) pmos units of I_b/40 and compared with V(R_b) = I_b*R_b by the pulse
comparator: t = R_b*C_P*40/(70 - code) + t_comp, so the width follows the trim
code with the period and I_b cancels. A trim bit of 1 switches its units off.

The one-shot runs while PHI1 is low, not on PHI2 itself: `done` then stays high
until PHI1 returns, i.e. until the SR latch has surely flipped. Enabled by PHI2,
`done` would vanish as soon as PHI2 starts to fall and could leave the latch
half-way (seen in simulation: q = qb = 0.61 V, 30 uA through the latch)."""
from functools import cache

from relosc import sizing
from relosc.blocks.cell import Cell
from relosc.sizing import Design
from relosc.blocks.comparator import pulse_comparator


@cache
def oneshot(d: Design = Design()) -> Cell:
    k = sizing.devices(d)["oneshot"]
    ports = ["osr", "osrb", "done", "vrb", "pbias", "pbc", "trim0", "trim1", "trim2", "trim3", "vdd", "vss"]
    c = Cell("oneshot", ports)
    # the switch sits at the sources: the drains stay on C_P, so no charge parked on a
    # floating drain is dumped onto C_P when PHI2 starts (it was 40 % of V(R_b))
    c.pmos("msw", k["msw"], "sch", "osr", "vdd")
    c.pmos("mch", k["mch"], "vcp", "pbias", "sch", b="vdd")
    for i, dev in enumerate(k["mch_bits"]):
        c.pmos(f"mchb{i}", dev, f"ib{i}", "pbias", "sch", b="vdd")
        c.pmos(f"mtb{i}", k["mtb"], "vcp", f"trim{i}", f"ib{i}", b="vdd")
    c.nmos("mdis", k["mdis"], "vcp", "osr", "vss")
    c.cmim("cp", k["cp"], "vcp", "vss")
    c.inst("cmp", pulse_comparator(d), vcp="vcp", vref="vrb", done="done", osr="osr", osrb="osrb",
           pbc="pbc", vdd="vdd", vss="vss")
    return c
