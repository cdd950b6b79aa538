"""Bias: weak-inversion beta multiplier with a self-disabling start-up, its reference legs, and
the VCM / VTH divider (n_div = 5 matched diode pmos, each with its own body)."""
from functools import cache

from relosc import sizing
from relosc.blocks.cell import Cell
from relosc.sizing import Design


@cache
def bias(d: Design = Design()) -> Cell:
    """I_b = k_vrb*UT*ln(K)/R_b (PTAT/R: the nmos pair is cascoded). Outputs: nbias (I_b per
    4 um nmos at L = 2 um) and ncas (the cascode gate of every nbias copy: a diode stacked on
    mn1), pbias (I_b per 4 um pmos; also the one-shot units), nbias2 (I_b per 2 um nmos at
    L = 0.5 um, the PHI2 devices) and ncas2 (their cascode gate, a leg of its own), pbc (pmos at
    L = 0.5 um, pulse comparator) and vrb = I_b*R_b (one-shot threshold)."""
    b = sizing.devices(d)["bias"]
    c = Cell("bias", ["nbias", "ncas", "nbias2", "ncas2", "pbias", "pbc", "vrb", "vdd", "vss"])
    # nmos pair cascoded so mn1 and mn2 see equal drain voltages: mnc1 is stacked on the
    # diode mn1 (gate and drain at ncas), mnc2 (K units like mn2) takes mn2's drain to
    # V(vrb) + V(nbias), so V_DS(mn2) = V_DS(mn1) = V(nbias) at every VDD and corner and
    # I_b = UT*ln(K)/R_b (PTAT/R). ncas is also the cascode gate of every nbias copy.
    c.nmos("mn1", b["mn1"], "nbias", "nbias", "vss")
    c.nmos("mnc1", b["mnc1"], "ncas", "ncas", "nbias")
    c.nmos("mn2", b["mn2"], "n2c", "nbias", "vrb")
    c.nmos("mnc2", b["mnc2"], "pbias", "ncas", "n2c")
    c.pmos("mp1", b["mp1"], "ncas", "pbias", "vdd")
    c.pmos("mp2", b["mp2"], "pbias", "pbias", "vdd")
    c.rppd_chain("rb", b["rb"], "vrb", "vss")
    # pbc: a pmos line of its own for the PHI2-switched pulse comparator, so its turn-on
    # kicks land here and not on pbias, which sets the one-shot current
    c.nmos("mnc_pc", b["mn_pc"], "pbc", "ncas", "pcc")      # cascoded like every nbias copy
    c.nmos("mn_pc", b["mn_pc"], "pcc", "nbias", "vss")
    c.pmos("mp_pc", b["mp_pc"], "pbc", "pbc", "vdd")
    # start-up: su follows VDD up through c_su, mst then pulls pbias into nbias until
    # the loop runs; running, mst_n (I_b/4) beats mst_p (I_b/8) and holds su at VSS,
    # so mst is off (a start-up gated by a fixed voltage leaked 30 nA into nbias)
    c.cmim("csu", b["c_su"], "su", "vdd")
    c.pmos("mst_p", b["mst_p"], "su", "pbias", "vdd")
    c.nmos("mst_n", b["mst_n"], "su", "nbias", "vss")
    c.nmos("mst", b["mst"], "pbias", "su", "nbias")
    # PHI2 reference leg (nbias2) and, in a leg of its own, the PHI2 cascodes' gate ncas2: two
    # stacked diodes at nbias2's density, so the copies' drains sit near V(nbias2). Stacked on
    # mn_n2 instead, the charge OUT's PHI2 step puts on ncas2 (through the sink cascode's Cgd)
    # ran through the stacked diode into nbias2: +18 mV there, the PHI2 currents x1.7
    c.pmos("mp_n2", b["mp_n2"], "nbias2", "pbias", "vdd")
    c.nmos("mn_n2", b["mn_n2"], "nbias2", "nbias2", "vss")
    c.pmos("mp_nc2", b["mp_nc2"], "ncas2", "pbias", "vdd")
    c.nmos("mnc_n2", b["mnc_n2"], "ncas2", "ncas2", "nc2m")
    c.nmos("mnc_n2b", b["mnc_n2"], "nc2m", "nc2m", "vss")
    return c


def divider_taps(d: Design) -> dict:
    """Diode index (from VSS) of the VCM and VTH taps: k_cm and k_th must be multiples of 1/n_div."""
    taps = {}
    for name, k in (("vcm", d.k_cm), ("vth", d.k_th)):
        n = round(k * d.n_div)
        if abs(n - k * d.n_div) > 1e-9 or not 0 < n < d.n_div:
            raise ValueError(f"Design: {name} ratio {k} is not a tap of a {d.n_div}-diode divider")
        taps[name] = n
    return taps


@cache
def divider(d: Design = Design()) -> Cell:
    """VDD -> ... -> VSS through n_div matched diode pmos, VCM and VTH at taps; ratios by
    matching, each diode in its own n-well with the body on its source; VCM also sits on a
    capacitive divider of the same ratio."""
    dv = sizing.devices(d)["divider"]
    c = Cell("divider", ["vcm", "vth", "vdd", "vss"])
    taps = divider_taps(d)
    by_index = {v: k for k, v in taps.items()}
    nodes = [by_index.get(i, f"v{i}") for i in range(d.n_div, 0, -1)]
    nodes = ["vdd"] + nodes[1:] + ["vss"]
    for i in range(d.n_div):
        c.pmos(f"mp{i}", dv["mp"], nodes[i + 1], nodes[i + 1], nodes[i], b=nodes[i])
    # capacitive divider beside the diode one, same ratio: VCM starts at its value when VDD
    # ramps and follows supply steps at once, not after the diodes' RC (at 8 nA, ss, 0 C and
    # 1.08 V that RC is tens of us and start-up took 7 periods with VCM's cap to VSS alone).
    # VTH carries only the comparator's gate: its RC is short without a cap
    c.cmim("cvcmt", dv["c_vcm_top"], "vcm", "vdd")
    c.cmim("cvcmb", dv["c_vcm_bot"], "vcm", "vss")

    return c
