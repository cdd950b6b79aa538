"""Static CMOS logic drawn from sg13_lv transistors (no kit standard cells)."""
from functools import cache

from relosc import sizing
from relosc.blocks.cell import Cell


def _sz(strong: bool) -> tuple[dict, dict]:
    lg = sizing.devices()["logic"]
    return (lg["n_out"], lg["p_out"]) if strong else (lg["n"], lg["p"])


@cache
def inv(strong: bool = False) -> Cell:
    n, p = _sz(strong)
    c = Cell("inv_x4" if strong else "inv", ["a", "y", "vdd", "vss"])
    c.nmos("mn", n, "y", "a", "vss")
    c.pmos("mp", p, "y", "a", "vdd")
    return c


@cache
def nand2() -> Cell:
    n, p = _sz(False)
    c = Cell("nand2", ["a", "b", "y", "vdd", "vss"])
    c.nmos("mna", n, "y", "a", "mid")
    c.nmos("mnb", n, "mid", "b", "vss")
    c.pmos("mpa", p, "y", "a", "vdd")
    c.pmos("mpb", p, "y", "b", "vdd")
    return c


@cache
def nor2() -> Cell:
    n, p = _sz(False)
    c = Cell("nor2", ["a", "b", "y", "vdd", "vss"])
    c.nmos("mna", n, "y", "a", "vss")
    c.nmos("mnb", n, "y", "b", "vss")
    c.pmos("mpa", p, "mid", "a", "vdd")
    c.pmos("mpb", p, "y", "b", "mid")
    return c


@cache
def tgate() -> Cell:
    """Transmission gate: on when en = 1 (enb = 0)."""
    n, p = _sz(False)
    c = Cell("tgate", ["a", "b", "en", "enb", "vdd", "vss"])
    c.nmos("mn", n, "a", "en", "b")
    c.pmos("mp", p, "a", "enb", "b")
    return c


@cache
def toggle() -> Cell:
    """Master-slave toggle flip-flop on the non-overlapping phases: the master is
    transparent in PHI1, the slave in PHI2, so no edge skew can race through.
    q toggles at each PHI2; qm (master output) equals the old q during PHI2."""
    c = Cell("toggle", ["phi1", "phi1b", "phi2", "phi2b", "q", "qm", "vdd", "vss"])
    s = {"vdd": "vdd", "vss": "vss"}
    c.inst("tm", tgate(), a="s1", b="m1", en="phi1", enb="phi1b", **s)    # D = qb = s1
    c.inst("im", inv(), a="m1", y="qm", **s)
    c.inst("imf", inv(), a="qm", y="m1f", **s)
    c.inst("tmf", tgate(), a="m1f", b="m1", en="phi1b", enb="phi1", **s)
    c.inst("ts", tgate(), a="qm", b="s1", en="phi2", enb="phi2b", **s)
    c.inst("is", inv(), a="s1", y="q", **s)
    c.inst("isf", inv(), a="q", y="s1f", **s)
    c.inst("tsf", tgate(), a="s1f", b="s1", en="phi2b", enb="phi2", **s)
    return c


@cache
def phase_logic() -> Cell:
    """SR latch (set by the ramp comparator, reset by the one-shot) and a
    non-overlapping PHI1/PHI2 generator with complements."""
    c = Cell("phase_logic", ["cmp", "done", "phi1", "phi1b", "phi2", "phi2b", "vdd", "vss"])
    s = {"vdd": "vdd", "vss": "vss"}
    c.inst("nq", nor2(), a="done", b="qb", y="q", **s)
    c.inst("nqb", nor2(), a="cmp", b="q", y="qb", **s)
    c.inst("n1", nor2(), a="q", b="phi2_d", y="phi1_i", **s)
    c.inst("n2", nor2(), a="qb", b="phi1_d", y="phi2_i", **s)
    c.inst("d1a", inv(), a="phi1_i", y="phi1_ib", **s)
    c.inst("d1b", inv(), a="phi1_ib", y="phi1_d", **s)
    c.inst("d2a", inv(), a="phi2_i", y="phi2_ib", **s)
    c.inst("d2b", inv(), a="phi2_ib", y="phi2_d", **s)
    c.inst("b1", inv(True), a="phi1_ib", y="phi1", **s)
    c.inst("b1b", inv(True), a="phi1", y="phi1b", **s)
    c.inst("b2", inv(True), a="phi2_ib", y="phi2", **s)
    c.inst("b2b", inv(True), a="phi2", y="phi2b", **s)
    return c


@cache
def outputs() -> Cell:
    """Divide-by-two CLK50 and PULSE = PHI2 on every other core cycle, buffered."""
    c = Cell("outputs", ["phi1", "phi1b", "phi2", "phi2b", "clk50", "pulse", "vdd", "vss"])
    s = {"vdd": "vdd", "vss": "vss"}
    c.inst("ff", toggle(), phi1="phi1", phi1b="phi1b", phi2="phi2", phi2b="phi2b", q="q", qm="qm", **s)
    c.inst("ib1", inv(), a="q", y="qb", **s)
    c.inst("ib2", inv(True), a="qb", y="clk50", **s)
    c.inst("na", nand2(), a="phi2", b="qm", y="pn", **s)
    c.inst("ip", inv(True), a="pn", y="pulse", **s)
    return c
