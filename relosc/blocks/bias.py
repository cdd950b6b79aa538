"""Bias: weak-inversion beta multiplier with a self-disabling start-up, its reference legs, and
the VCM / VTH divider (n_div = 5 matched diode pmos, each with its own body)."""
from functools import cache

from relosc import sizing
from relosc.blocks.cell import Cell
from relosc.sizing import Design


@cache
def bias(d: Design = Design()) -> Cell:
    """I_b = n*UT*ln(K)/R_b. Outputs: nbias (I_b per 4 um nmos at L = 2 um),
    pbias (same for pmos; also the one-shot units), nbias2 (8x denser nmos, PHI2
    devices), pbc (pmos at L = 0.5 um, pulse comparator) and vrb = I_b*R_b (one-shot
    threshold)."""
    b = sizing.devices(d)["bias"]
    c = Cell("bias", ["nbias", "nbias2", "pbias", "pbc", "vrb", "vdd", "vss"])
    c.nmos("mn1", b["mn1"], "nbias", "nbias", "vss")
    c.nmos("mn2", b["mn2"], "pbias", "nbias", "vrb")
    c.pmos("mp1", b["mp1"], "nbias", "pbias", "vdd")
    c.pmos("mp2", b["mp2"], "pbias", "pbias", "vdd")
    c.rppd_chain("rb", b["rb"], "vrb", "vss")
    # pbc: a pmos line of its own for the PHI2-switched pulse comparator, so its turn-on
    # kicks land here and not on pbias, which sets the one-shot current
    c.nmos("mn_pc", b["mn_pc"], "pbc", "nbias", "vss")
    c.pmos("mp_pc", b["mp_pc"], "pbc", "pbc", "vdd")
    # start-up: su follows VDD up through c_su, mst then pulls pbias into nbias until
    # the loop runs; running, mst_n (I_b/4) beats mst_p (I_b/8) and holds su at VSS,
    # so mst is off (a start-up gated by a fixed voltage leaked 30 nA into nbias)
    c.cmim("csu", b["c_su"], "su", "vdd")
    c.pmos("mst_p", b["mst_p"], "su", "pbias", "vdd")
    c.nmos("mst_n", b["mst_n"], "su", "nbias", "vss")
    c.nmos("mst", b["mst"], "pbias", "su", "nbias")
    c.pmos("mp_n2", b["mp_n2"], "nbias2", "pbias", "vdd")
    c.nmos("mn_n2", b["mn_n2"], "nbias2", "nbias2", "vss")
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
