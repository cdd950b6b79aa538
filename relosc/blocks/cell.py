"""A small builder for Hdl21 modules wired by net name, with the kit's devices.

Only sg13_lv_nmos/pmos, rppd and cap_cmim from ihp-hdl21 are used. ihp-hdl21
writes values unchanged, so every size is passed in metres with an SI prefix
(`µ`) to come out as e.g. `w='2u'`.
"""
import hdl21 as h
import ihp_hdl21 as ihp
from hdl21.prefix import µ

NMOS = next(v for k, v in ihp.xtors.items() if k[0] == "LV_NMOS")
PMOS = next(v for k, v in ihp.xtors.items() if k[0] == "LV_PMOS")
RPPD = ihp.ress["rppd"]
CMIM = ihp.caps["cap_cmim"]


def um(x_m: float):
    """Metres to an Hdl21 micro-prefixed value (rounded to 0.1 nm)."""
    return round(x_m * 1e6, 4) * µ


class Cell:
    """Build one module: ports and signals by name, devices and sub-cells wired by name."""

    def __init__(self, name: str, ports: list[str]):
        self.m = h.Module(name=name)
        self.ports = list(ports)
        self.uses: dict[str, int] = {}
        self.children: list["Cell"] = []
        for p in ports:
            setattr(self.m, p, h.Port())

    def net(self, name: str):
        sig = self.m.get(name)
        if sig is not None and not isinstance(sig, h.Signal):
            raise ValueError(f"{self.m.name}: net name {name!r} is already an instance name")
        if sig is None:
            sig = h.Signal()
            setattr(self.m, name, sig)
        return sig

    def _add(self, name: str, inst, conns: dict) -> None:
        for v in conns.values():
            self.uses[v] = self.uses.get(v, 0) + 1
        setattr(self.m, name, inst(**{k: self.net(v) for k, v in conns.items()}))

    def nmos(self, name: str, dev: dict, d: str, g: str, s: str, b: str = "vss") -> None:
        self._add(name, NMOS(w=um(dev["w"]), l=um(dev["l"]), ng=dev.get("ng", 1), m=1),
                  {"d": d, "g": g, "s": s, "b": b})

    def pmos(self, name: str, dev: dict, d: str, g: str, s: str, b: str = "vdd") -> None:
        self._add(name, PMOS(w=um(dev["w"]), l=um(dev["l"]), ng=dev.get("ng", 1), m=1),
                  {"d": d, "g": g, "s": s, "b": b})

    def rppd(self, name: str, dev: dict, p: str, n: str, b: str = "vss") -> None:
        self._add(name, RPPD(w=um(dev["w"]), l=um(dev["l"]), m=1), {"p": p, "n": n, "b": b})

    def rppd_chain(self, name: str, dev: dict, p: str, n: str, b: str = "vss") -> None:
        """dev['n'] straight segments in series from p to n."""
        nodes = [p] + [f"{name}_{i}" for i in range(1, dev["n"])] + [n]
        for i in range(dev["n"]):
            self.rppd(f"{name}{i}", dev, nodes[i], nodes[i + 1], b)

    def cmim(self, name: str, dev: dict, p: str, n: str, m: int = 1) -> None:
        self._add(name, CMIM(w=um(dev["w"]), l=um(dev["l"]), m=m), {"p": p, "n": n})

    def inst(self, name: str, cell: "Cell", **conns: str) -> None:
        missing = set(cell.ports) - set(conns)
        if missing:
            raise ValueError(f"{self.m.name}.{name}: unconnected ports {sorted(missing)} of {cell.m.name}")
        self.children.append(cell)
        self._add(name, cell.m(), conns)

    def dangling(self) -> list[str]:
        """Internal nets with a single connection (a floating gate or an open node),
        in this cell and below, as 'cell.net'."""
        out = [f"{self.m.name}.{n}" for n, k in self.uses.items() if k == 1 and n not in self.ports]
        for ch in self.children:
            out += [x for x in ch.dangling() if x not in out]
        return out
