"""The top cell `relosc` and the netlist writers (SPICE for ngspice, CDL for the kit's LVS)."""
import io
import os
from functools import cache
from pathlib import Path

import hdl21 as h

from relosc import sizing

from relosc.blocks.bias import bias, divider
from relosc.blocks.cell import Cell
from relosc.sizing import Design
from relosc.blocks.comparator import ramp_comparator
from relosc.blocks.core import core
from relosc.blocks.logic import outputs, phase_logic
from relosc.blocks.oneshot import oneshot
from relosc.blocks.opamp import opamp

PINS = ["vdd", "vss", "trim0", "trim1", "trim2", "trim3", "clk50", "pulse"]
PIN_DIRS = {"vdd": "B", "vss": "B", "clk50": "O", "pulse": "O", **{f"trim{i}": "I" for i in range(4)}}
TRIM = {f"trim{i}": f"trim{i}" for i in range(4)}


@cache
def relosc(d: Design = Design()) -> Cell:
    c = Cell("relosc", PINS)
    s = {"vdd": "vdd", "vss": "vss"}
    c.inst("bias", bias(d), nbias="nbias", ncas="ncas", nbias2="nbias2", ncas2="ncas2", pbias="pbias", pbc="pbc",
           vrb="vrb", **s)
    c.inst("div", divider(d), vcm="vcm", vth="vth", **s)
    c.inst("amp", opamp(d), inp="vcm", inm="x", out="out", phi2b="phi2b", nbias="nbias",
           ncas="ncas", nbias2="nbias2", ncas2="ncas2", **s)
    c.inst("tcore", core(d), x="x", out="out", phi1="phi1", phi2="phi2", phi2b="phi2b", **TRIM, **s)
    c.inst("rcmp", ramp_comparator(d), inp="out", thr="vth", cmp="cmp", pbias="pbias", **s)
    c.inst("os", oneshot(d), osr="osr", osrb="osrb", done="done", vrb="vrb", pbias="pbias", pbc="pbc",
           **TRIM, **s)
    c.inst("ph", phase_logic(), cmp="cmp", done="done", phi1="phi1", phi1b="phi1b", phi2="phi2",
           phi2b="phi2b", osr="osr", osrb="osrb", **s)
    c.inst("obuf", outputs(), phi1="phi1", phi1b="phi1b", phi2="phi2", phi2b="phi2b", clk50="clk50", pulse="pulse", **s)
    # PHI2 -> VCM: when the op-amp's tail steps at PHI2's edges, its input gate draws charge
    # from VCM; this cmim puts the opposite charge on VCM with the same edge
    c.cmim("cvk", sizing.devices(d)["divider"]["c_kick"], "vcm", "phi2")
    return c


def spice_text(cell: Cell) -> str:
    """The Hdl21 SPICE netlist of `cell` (subcircuits only, ngspice syntax)."""
    buf = io.StringIO()
    h.netlist(cell.m, buf, fmt="spice")
    return buf.getvalue()


def _join_continuations(text: str) -> list[str]:
    lines: list[str] = []
    for ln in text.splitlines():
        if ln.startswith("+") and lines:
            lines[-1] += " " + ln[1:].strip()
        else:
            lines.append(ln.strip())
    return lines


DEVICE_PREFIX = {"sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "rppd": "R", "cap_cmim": "C"}


def cdl_text(top: Cell, dirs: dict | None = None) -> str:
    """CDL for the kit's LVS: devices as M/R/C (rppd with b=0), unquoted values,
    and a PININFO line on the top cell (directions from `dirs`, else the block's pins',
    else B)."""
    dirs = PIN_DIRS if dirs is None else dirs
    out = []
    for ln in _join_continuations(spice_text(top)):
        if not ln or ln.startswith("*"):
            continue
        toks = ln.replace("'", "").split()
        if toks[0].lower().startswith("x"):
            params = [t for t in toks if "=" in t]
            nodes_model = [t for t in toks[1:] if "=" not in t]
            model = nodes_model[-1]
            if model in DEVICE_PREFIX:
                if model == "rppd":
                    params = params + ["b=0"]
                ln = " ".join([DEVICE_PREFIX[model] + toks[0][1:]] + nodes_model + params)
            else:
                ln = " ".join(toks)
        else:
            ln = " ".join(toks)
        out.append(ln)
        if ln.upper().startswith(".SUBCKT") and ln.split()[1] == top.m.name:
            out.append("*.PININFO " + " ".join(f"{p}:{dirs.get(p, 'B')}" for p in top.ports))
    return "\n".join(out) + "\n"


def write_netlists(build_dir: Path, d: Design = Design()) -> dict:
    """SPICE and CDL of the top cell for design d."""
    bad = relosc(d).dangling()
    if bad:
        raise ValueError(f"relosc netlist has nets with a single connection: {bad}")
    build_dir.mkdir(parents=True, exist_ok=True)
    paths = {"spice": build_dir / "relosc.spice", "cdl": build_dir / "relosc.cdl"}
    _write_if_changed(paths["spice"], spice_text(relosc(d)))
    _write_if_changed(paths["cdl"], cdl_text(relosc(d)))
    return paths


def _write_if_changed(path: Path, text: str) -> None:
    """Parallel benches read these files while other processes write them: an unchanged
    file is left alone, a changed one is replaced in one step (never read half-written)."""
    if path.is_file() and path.read_text() == text:
        return
    tmp = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)
