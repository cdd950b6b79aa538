"""Comparators: pmos-input preamp with nmos mirror load, nmos common-source
second stage with a pmos current load, then two inverters.

ramp_comparator: cmp = 1 while OUT < VTH (sets PHI2); always on, 40 nA.
pulse_comparator: done = 1 once V(C_P) > V(R_b) (ends PHI2); biased while PHI1 is low,
its output held low in PHI1. V(C_P) drives the diode side here (o1 rises as C_P passes
V(R_b)), so the PHI1 pre-set pulls o1 to VSS: pulling it to VDD instead (against a
gate at V(C_P) = 0) turns the input device on backwards, a 60 uA crowbar.
"""
from functools import cache

from relosc import sizing
from relosc.blocks.cell import Cell
from relosc.sizing import Design
from relosc.blocks.logic import inverter


def _preamp_and_output(c: Cell, k: dict, in_diode: str, in_out: str, tail: str, load_src: str,
                       out: str, n_inv: int = 2, load_drain: str = "o2", pgate: str = "pbias",
                       m2_src: str = "vss") -> None:
    """pmos pair (in_diode on the mirror's diode side), nmos mirror, nmos CS stage (source on
    m2_src) with a pmos current load from load_src, n_inv inverters to `out`: with two,
    out = 1 while in_diode < in_out."""
    c.pmos("mina", k["min"], "da", in_diode, tail)
    c.pmos("minb", k["min"], "o1", in_out, tail)
    c.nmos("mlda", k["mld"], "da", "da", "vss")
    c.nmos("mldb", k["mld"], "o1", "da", "vss")
    c.nmos("m2", k["m2"], "o2", "o1", m2_src)
    c.pmos("m2ld", k["m2ld"], load_drain, pgate, load_src)
    nodes = ["o2"] + [f"o{3 + i}" for i in range(n_inv - 1)] + [out]
    for i, (a, y) in enumerate(zip(nodes[:-1], nodes[1:])):
        # o2 moves at the comparator's nA currents: a normal first inverter conducted
        # tens of uA through that slow edge (70 nA of average supply current)
        c.inst(f"i{i + 1}", inverter("starved" if i == 0 else "normal"), a=a, y=y, vdd="vdd", vss="vss")


@cache
def ramp_comparator(d: Design = Design()) -> Cell:
    k = sizing.devices(d)["comparator"]
    c = Cell("ramp_comparator", ["inp", "thr", "cmp", "pbias", "vdd", "vss"])
    c.pmos("mt", k["mt"], "tail", "pbias", "vdd")
    _preamp_and_output(c, k, "inp", "thr", "tail", "vdd", "cmp")
    return c


@cache
def pulse_comparator(d: Design = Design()) -> Cell:
    k = sizing.devices(d)["pulse_comparator"]
    c = Cell("pulse_comparator", ["vcp", "vref", "done", "osr", "osrb", "pbc", "vdd", "vss"])
    # current sources switched at their drains, short L: their VGS and gate charge stay
    # put when the comparator turns on (switched at the sources, the 80 um tail device
    # pulled pbias up by 13 mV for the whole PHI2 and the one-shot current fell 25 %)
    c.pmos("mt", k["mt"], "tsw", "pbc", "vdd")
    c.pmos("mts", k["mts"], "tail", "osr", "tsw")
    c.pmos("m2s", k["m2s"], "o2", "osr", "lsw")
    _preamp_and_output(c, k, "vcp", "vref", "tail", "vdd", "done", n_inv=3, load_drain="lsw", pgate="pbc",
                       m2_src="o2f")
    # PHI1: o1 low, o2 high = the state of V(C_P) < V(R_b), so PHI2 starts without an
    # early `done`. Neither pull meets a conducting path (the current sources are cut off).
    c.nmos("mpre", k["mpre"], "o1", "osr", "vss")
    c.pmos("mpd", k["mpd"], "o2", "osrb", "vdd")
    # m2's foot, off in PHI1: mpd holds o2 at VDD against m2, which is off but, at L = 1 um,
    # leaked about 12 nA/um at ff, 85 C; in series with a minimum-length nmos that is off too
    # (1.75 nA/um there) the stack leaks a fraction of that
    c.nmos("m2f", k["m2f"], "o2f", "osrb", "vss")
    return c
