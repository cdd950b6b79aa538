"""Comparators: pmos-input preamp with nmos mirror load, nmos common-source
second stage with a pmos current load, then two inverters.

ramp_comparator: cmp = 1 while OUT < VTH (sets PHI2); always on, 40 nA.
pulse_comparator: done = 1 once V(C_P) > V(R_b) (ends PHI2); biased in PHI2 only,
its output held low in PHI1.
"""
from functools import cache

from relosc import sizing
from relosc.blocks.cell import Cell
from relosc.sizing import Design
from relosc.blocks.logic import inv


def _preamp_and_output(c: Cell, k: dict, in_diode: str, in_out: str, tail: str, load_src: str,
                       out: str) -> None:
    """pmos pair (in_diode on the mirror's diode side), nmos mirror, nmos CS stage with a
    pmos current load from load_src, two inverters to `out`."""
    c.pmos("mina", k["min"], "da", in_diode, tail)
    c.pmos("minb", k["min"], "o1", in_out, tail)
    c.nmos("mlda", k["mld"], "da", "da", "vss")
    c.nmos("mldb", k["mld"], "o1", "da", "vss")
    c.nmos("m2", k["m2"], "o2", "o1", "vss")
    c.pmos("m2ld", k["m2ld"], "o2", "pbias", load_src)
    c.inst("i1", inv(), a="o2", y="o3", vdd="vdd", vss="vss")
    c.inst("i2", inv(), a="o3", y=out, vdd="vdd", vss="vss")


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
    c = Cell("pulse_comparator", ["vcp", "vref", "done", "phi2", "phi2b", "pbias", "vdd", "vss"])
    c.pmos("mts", k["mts"], "ts", "phi2b", "vdd")
    c.pmos("mt", k["mt"], "tail", "pbias", "ts")
    c.pmos("m2s", k["m2s"], "ls", "phi2b", "vdd")
    _preamp_and_output(c, k, "vref", "vcp", "tail", "ls", "done")
    c.pmos("mpre", k["mpd"], "o1", "phi2", "vdd")   # o1 high before PHI2: no early `done`
    c.nmos("mpd", k["mpd"], "o2", "phi2b", "vss")
    return c
