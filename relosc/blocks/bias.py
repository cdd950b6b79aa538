"""Bias: weak-inversion beta multiplier with start-up, its reference legs, and
the VCM / VTH divider (four matched diode pmos, each with its own body)."""
from functools import cache

from relosc import sizing
from relosc.blocks.cell import Cell
from relosc.sizing import Design


@cache
def bias(d: Design = Design()) -> Cell:
    """I_b = n*UT*ln(K)/R_b. Outputs: nbias (I_b per 4 um nmos at L = 2 um),
    pbias (same for pmos), nbias2 (8x denser nmos, PHI2 devices), pch (5x sparser
    pmos, one-shot units) and vrb = I_b*R_b (one-shot threshold)."""
    b = sizing.devices(d)["bias"]
    c = Cell("bias", ["nbias", "nbias2", "pbias", "pch", "vrb", "vth", "vdd", "vss"])
    c.nmos("mn1", b["mn1"], "nbias", "nbias", "vss")
    c.nmos("mn2", b["mn2"], "pbias", "nbias", "vrb")
    c.pmos("mp1", b["mp1"], "nbias", "pbias", "vdd")
    c.pmos("mp2", b["mp2"], "pbias", "pbias", "vdd")
    c.rppd_chain("rb", b["rb"], "vrb", "vss")
    # start-up: conducts while nbias sits below VTH (loop off), off once it runs
    c.nmos("mst", b["mst"], "pbias", "vth", "nbias")
    c.pmos("mp_n2", b["mp_n2"], "nbias2", "pbias", "vdd")
    c.nmos("mn_n2", b["mn_n2"], "nbias2", "nbias2", "vss")
    c.nmos("mn_ch", b["mn_ch"], "pch", "nbias", "vss")
    c.pmos("mp_ch", b["mp_ch"], "pch", "pch", "vdd")
    return c


@cache
def divider(d: Design = Design()) -> Cell:
    """VDD -> 3/4 -> VCM (1/2) -> VTH (1/4) -> VSS; ratios by matching, each
    diode in its own n-well with the body on its source."""
    dv = sizing.devices(d)["divider"]
    c = Cell("divider", ["vcm", "vth", "vdd", "vss"])
    nodes = ["vdd", "v34", "vcm", "vth", "vss"]
    for i in range(4):
        c.pmos(f"mp{i}", dv["mp"], nodes[i + 1], nodes[i + 1], nodes[i], b=nodes[i])
    c.cmim("cvcm", dv["c_vcm"], "vcm", "vss")
    return c
