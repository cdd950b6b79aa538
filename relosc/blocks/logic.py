"""Static CMOS logic drawn from sg13_lv transistors (no kit standard cells)."""
from functools import cache

from relosc import sizing
from relosc.blocks.cell import Cell


def _sz(strength: str) -> tuple[dict, dict]:
    lg = sizing.devices()["logic"]
    return {"strong": (lg["n_out"], lg["p_out"]), "weak": (lg["n_weak"], lg["p_weak"]),
            "starved": (lg["n_starved"], lg["p_starved"]), "normal": (lg["n"], lg["p"])}[strength]


INV_NAMES = {"normal": "inv", "strong": "inv_x4", "weak": "inv_weak", "starved": "inv_starved"}


@cache
def inverter(strength: str = "normal") -> Cell:
    """Inverter: normal, strong (phase and output buffers), weak (keeper of a latch
    loop, overridden by every driver that writes the latch) or starved (first stage after
    a slow analog node: long channels keep the crowbar current through the slow
    transition near 1 uA)."""
    n, p = _sz(strength)
    c = Cell(INV_NAMES[strength], ["a", "y", "vdd", "vss"])
    if strength == "weak":
        # the long nmos (L = 1 um) leaks about 12 nA/um off at ff, 85 C, seven times a
        # minimum-length one: a minimum-length nmos in series (the same gate) cuts the stack's
        # leakage and adds little to the on resistance. (The starved inverters, L = 4 um, are
        # left alone: footed, they slowed the block's start-up from 0.50 to 0.94 CLK50 periods
        # at typical for 8 nA of supply current.)
        c.nmos("mn", n, "y", "a", "nf")
        c.nmos("mnf", sizing.devices()["logic"]["n_foot"], "nf", "a", "vss")
    else:
        c.nmos("mn", n, "y", "a", "vss")
    c.pmos("mp", p, "y", "a", "vdd")
    return c


def inv(strong: bool = False) -> Cell:
    return inverter("strong" if strong else "normal")


def inv_weak() -> Cell:
    return inverter("weak")


@cache
def nand2() -> Cell:
    n, p = _sz("normal")
    c = Cell("nand2", ["a", "b", "y", "vdd", "vss"])
    c.nmos("mna", n, "y", "a", "mid")
    c.nmos("mnb", n, "mid", "b", "vss")
    c.pmos("mpa", p, "y", "a", "vdd")
    c.pmos("mpb", p, "y", "b", "vdd")
    return c


@cache
def nor2() -> Cell:
    n, p = _sz("normal")
    c = Cell("nor2", ["a", "b", "y", "vdd", "vss"])
    c.nmos("mna", n, "y", "a", "vss")
    c.nmos("mnb", n, "y", "b", "vss")
    c.pmos("mpa", p, "mid", "a", "vdd")
    c.pmos("mpb", p, "y", "b", "mid")
    return c


@cache
def tgate() -> Cell:
    """Transmission gate: on when en = 1 (enb = 0)."""
    n, p = _sz("normal")
    c = Cell("tgate", ["a", "b", "en", "enb", "vdd", "vss"])
    c.nmos("mn", n, "a", "en", "b")
    c.pmos("mp", p, "a", "enb", "b")
    return c


@cache
def toggle() -> Cell:
    """Master-slave toggle flip-flop on the non-overlapping phases: the master is
    transparent in PHI1, the slave in PHI2, so no edge skew can race through.
    q toggles at each PHI2; qm (master output) equals the old q during PHI2.
    The loop inverters are keepers (inv_weak): with normal ones, the slave's keeper,
    still on while PHI2 rises, overwrote the master through the slave's input gate."""
    c = Cell("toggle", ["phi1", "phi1b", "phi2", "phi2b", "q", "qm", "vdd", "vss"])
    s = {"vdd": "vdd", "vss": "vss"}
    # D = not q from its own inverter: fed from the slave's storage node s1 instead,
    # the master's charge flipped the slave when PHI1 opened the master (seen in simulation)
    # ... through a weak inverter into c_gap: the loop (slave, dq, master, slave) takes
    # several ns, longer than any overlap of the phases at the flip-flop (a 1.3 ns
    # simulator step that merged PHI1 falling and PHI2 rising let it race through)
    c.inst("id", inv_weak(), a="q", y="dq", **s)
    c.cmim("cdq", sizing.devices()["logic"]["c_gap"], "dq", "vss")
    c.inst("tm", tgate(), a="dq", b="m1", en="phi1", enb="phi1b", **s)
    c.inst("im", inv(), a="m1", y="qm", **s)
    c.inst("imf", inv_weak(), a="qm", y="m1f", **s)
    c.inst("tmf", tgate(), a="m1f", b="m1", en="phi1b", enb="phi1", **s)
    c.inst("ts", tgate(), a="qm", b="s1", en="phi2", enb="phi2b", **s)
    c.inst("is", inv(), a="s1", y="q", **s)
    c.inst("isf", inv_weak(), a="q", y="s1f", **s)
    c.inst("tsf", tgate(), a="s1f", b="s1", en="phi2b", enb="phi2", **s)
    return c


@cache
def phase_logic() -> Cell:
    """SR latch (set by the ramp comparator, reset by the one-shot), a
    non-overlapping PHI1/PHI2 generator with complements, and the one-shot reset."""
    c = Cell("phase_logic", ["cmp", "done", "phi1", "phi1b", "phi2", "phi2b", "osr", "osrb", "vdd", "vss"])
    s = {"vdd": "vdd", "vss": "vss"}
    c.inst("nq", nor2(), a="done", b="qb", y="q", **s)
    c.inst("nqb", nor2(), a="cmp", b="q", y="qb", **s)
    c.inst("n1", nor2(), a="q", b="phi2_d", y="phi1_i", **s)
    c.inst("n2", nor2(), a="qb", b="phi1_d", y="phi2_i", **s)
    for k in ("1", "2"):
        c.inst(f"a{k}", inv(), a=f"phi{k}_i", y=f"phi{k}_ib", **s)
        c.inst(f"b{k}", inv(True), a=f"phi{k}_ib", y=f"phi{k}", **s)
        c.inst(f"b{k}b", inv(True), a=f"phi{k}", y=f"phi{k}b", **s)
        # non-overlap feedback from the last driven node (the complement), three gates
        # later: the other phase starts only once this one and its complement have
        # switched at the flip-flop (feedback taken before the buffers let PHI1 and PHI2
        # touch there, and the toggle raced through)
        # The gap is a starved inverter into c_nov (tens of ns, against about 1 ns for plain
        # gates): with 1 ns, one 10 ns simulator step spanned PHI1 falling and PHI2 rising and
        # the master flipped with the slave open (a missed or a double CLK50 toggle at tt and
        # ff, 85 C); a gap the solver must step through keeps the phases apart. The second
        # starved inverter keeps the slow edge from drawing a crowbar current.
        c.inst(f"f{k}a", inv(), a=f"phi{k}b", y=f"phi{k}_f1", **s)
        c.inst(f"f{k}b", inverter("starved"), a=f"phi{k}_f1", y=f"phi{k}_f2", **s)
        c.cmim(f"cnov{k}", sizing.devices()["logic"]["c_nov"], f"phi{k}_f2", "vss")
        c.inst(f"f{k}c", inverter("starved"), a=f"phi{k}_f2", y=f"phi{k}_d", **s)
    # one-shot reset (osr = 1: C_P held empty, `done` cleared): PHI1 four gates later, so
    # `done` keeps forcing the latch until it has regenerated (PHI1 can rise while q and
    # qb are still mid-way; clearing `done` then left the latch to fall back)
    for a, y in [("phi1", "r1"), ("r1", "r2"), ("r2", "osrb"), ("osrb", "osr")]:
        c.inst(f"dr_{y}", inv(), a=a, y=y, **s)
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
