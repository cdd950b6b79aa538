"""Parasitic extraction with klayout-pex (kpex, 2.5D engine, R and C, MIM caps kept as
devices) from its own Python 3.12 venv (.venv-pex, requirements-pex.txt; `make pex`
makes it). The extracted netlists go to build/pex/<cell>.spice, never committed.

A failed or empty extraction is an error naming the cell: `validate` requires the
`.SUBCKT <cell>` line with every port of the layout generator's PINS, a matching `.ENDS`,
and at least one device instance of the kit's models in between. For benches the extracted
subcircuit is renamed <cell>_pex, so it sits beside the schematic one in a deck.
"""
import importlib
import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KPEX = ROOT / ".venv-pex" / "bin" / "kpex"
OUT = ROOT / "build" / "pex"
THREADS = 2          # kpex's default is 32
# TICER drops the nodes whose RC time constant is at most 1 ps (metal squares of a few fF):
# the op-amp netlist falls from 3000 R / 6100 C to 370 / 3300, its PHI2 settling moves by
# 0.02 % (0.4301 -> 0.4300 us), the bench runs 7x faster; the circuit's times are 10 ns and up
REDUCE_TAU = "1p"


# kpex writes the MOS and the kept MIM (and rppd) as X instances of the kit's subcircuit
# models; parasitics are R and C lines. An extraction holding none of these devices is empty.
DEVICE_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd")
EXTRA_PORTS = ("sub!",)   # kpex may add a substrate port of its own


class PexError(RuntimeError):
    """An extraction failed or wrote no usable netlist."""


def _lines(text: str) -> list[str]:
    """SPICE lines with `+` continuation lines joined and comment lines dropped."""
    out = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def _model(line: str) -> str | None:
    """The model (subcircuit) name of an X instance line: the last token before its parameters."""
    toks = [t for t in line.split() if "=" not in t]
    return toks[-1].lower() if len(toks) > 2 else None


def validate(net: Path, cell: str, ports: list[str]) -> None:
    """Raise PexError naming the cell and the reason unless `net` holds `.SUBCKT <cell>` with
    every one of `ports` (case-insensitive; any other port only kpex's sub!), a matching `.ENDS`
    after it, and at least one X instance of a kit device model (DEVICE_MODELS) in between
    (parasitic R and C alone do not count)."""
    net = Path(net)
    if not net.is_file():
        raise PexError(f"{cell}: extracted netlist {net} is missing")
    try:
        text = net.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise PexError(f"{cell}: extracted netlist {net} unreadable: {e}") from e
    if not text.strip():
        raise PexError(f"{cell}: extracted netlist {net} is empty")
    lines = _lines(text)
    head = [k for k, ln in enumerate(lines)
            if ln.split()[0].lower() == ".subckt" and len(ln.split()) > 1 and ln.split()[1].lower() == cell.lower()]
    if not head:
        raise PexError(f"{cell}: no .SUBCKT {cell} line in {net}")
    if len(head) > 1:
        raise PexError(f"{cell}: {len(head)} .SUBCKT {cell} lines in {net}")
    k0 = head[0]
    body, end = [], None
    for ln in lines[k0 + 1:]:
        t = ln.split()
        if t[0].lower() == ".ends":
            end = t[1] if len(t) > 1 else cell
            break
        if t[0].lower() == ".subckt":
            raise PexError(f"{cell}: .SUBCKT {t[1] if len(t) > 1 else ''} opens inside .SUBCKT {cell} in {net}")
        body.append(ln)
    if end is None:
        raise PexError(f"{cell}: no .ENDS after .SUBCKT {cell} in {net}")
    if end.lower() != cell.lower():
        raise PexError(f"{cell}: .SUBCKT {cell} closed by .ENDS {end} in {net}")
    have = [p.lower() for p in lines[k0].split()[2:] if "=" not in p]
    want = [p.lower() for p in ports]
    missing = [p for p in want if p not in have]
    if missing:
        raise PexError(f"{cell}: port(s) {', '.join(missing)} missing from .SUBCKT {cell} in {net} (has {have})")
    extra = [p for p in have if p not in want and p not in EXTRA_PORTS]
    if extra:
        raise PexError(f"{cell}: unexpected port(s) {', '.join(extra)} on .SUBCKT {cell} in {net} (ports {want})")
    n_dev = sum(1 for ln in body if ln[0] in "Xx" and _model(ln) in DEVICE_MODELS)
    if n_dev == 0:
        n_rc = sum(1 for ln in body if ln[0] in "RrCc")
        raise PexError(f"{cell}: no device instance ({', '.join(DEVICE_MODELS)}) in .SUBCKT {cell} of {net} "
                       f"({n_rc} R/C lines only)")


def generator_pins(cell: str) -> list[str]:
    """The layout generator's PINS of a cell (relosc.layout.<cell>.PINS)."""
    try:
        return list(importlib.import_module(f"relosc.layout.{cell}").PINS)
    except (ImportError, AttributeError) as e:
        raise PexError(f"{cell}: no layout generator with PINS (relosc.layout.{cell}): {e}") from e


def extract(cell: str, gds: Path, cdl: Path, out: Path = OUT, tag: str = "", ports: list[str] | None = None) -> Path:
    """kpex on one cell; returns build/pex/<cell>[-tag].spice, validated (`validate`) against
    `ports` (default: the layout generator's PINS)."""
    if not KPEX.is_file():
        raise PexError(f"{cell}: {KPEX} not found: run `make pex` (it makes .venv-pex from requirements-pex.txt)")
    ports = generator_pins(cell) if ports is None else list(ports)
    name = cell + (f"-{tag}" if tag else "")
    run_dir, net = (out / name).resolve(), (out / f"{name}.spice").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if net.exists():
        net.unlink()
    cmd = [str(KPEX), "extract", "--pdk", "ihp-sg13g2", "--gds", str(Path(gds).resolve()), "--cell", cell,
           "--schematic", str(Path(cdl).resolve()), "--2.5D", "--mode", "RC", "--blackbox", "True",
           "--threads", str(THREADS), "--reduce", "ticer", "--reduce-tau", REDUCE_TAU,
           "--out-dir", str(run_dir), "-o", str(net)]
    env = {**os.environ, "PDK": "ihp-sg13g2"}
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=run_dir)
    (run_dir / "kpex_run.txt").write_text(p.stdout + p.stderr)
    tail = "\n".join((p.stdout + p.stderr).strip().splitlines()[-6:])
    if p.returncode != 0:
        raise PexError(f"{cell}: extraction failed (exit {p.returncode}, {net}): {tail}")
    try:
        validate(net, cell, ports)
    except PexError as e:
        raise PexError(f"{e}\nkpex: {tail}") from e
    print(f"  extracted {name}: {net} ({time.time() - t0:.0f} s)", flush=True)
    return net


def for_bench(net: Path, cell: str) -> tuple[Path, str, list[str]]:
    """The extracted netlist with its subcircuit renamed <cell>_pex: (path, name, ports)."""
    text = Path(net).read_text()
    m = re.search(rf"^\.SUBCKT {cell} (.*)$", text, flags=re.M)
    if not m:
        raise PexError(f"{net}: no .SUBCKT {cell}")
    name = f"{cell}_pex"
    text = text.replace(f".SUBCKT {cell} ", f".SUBCKT {name} ", 1).replace(f".ENDS {cell}", f".ENDS {name}")
    out = Path(net).resolve().with_name(Path(net).stem + "_bench.spice")
    out.write_text(text)
    return out, name, m.group(1).split()


def instance(name: str, sub: tuple[Path, str, list[str]], nets: dict) -> str:
    """An instance line of an extracted subcircuit, its ports mapped by name (sub! to ground)."""
    _, sub_name, ports = sub
    return f"{name} " + " ".join(nets.get(p, "0" if p.startswith("sub") else p) for p in ports) + f" {sub_name}"


def base_net(node: str) -> str:
    """The layout net of an extracted node ('o1.P0.GatPoly', '$9.$3.Metal2' -> 'o1', '$9')."""
    return node.lstrip("\\").split(".")[0]


def wiring_cap_f(net: Path, names: list[str]) -> dict:
    """{layout net: total extracted wiring capacitance to every other net, F}."""
    out = {n: 0.0 for n in names}
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}
    for ln in Path(net).read_text().splitlines():
        t = ln.split()
        if len(t) < 4 or not t[0].startswith("C"):
            continue
        a, b, v = base_net(t[1]), base_net(t[2]), t[3]
        val = float(v[:-1]) * scale[v[-1]] if v[-1] in scale else float(v)
        for n in {a, b}:
            if n in out and a != b:
                out[n] += val
    return out


def device_net(net: Path, model: str, w_m: float, l_m: float, terminal: int) -> str:
    """The layout net on `terminal` (0 d, 1 g, 2 s, 3 b) of the extracted device of that model
    and size: how a bench names an internal net the layout does not label (o1, d1, tail)."""
    joined = re.sub(r"\n\+", " ", Path(net).read_text())
    for ln in joined.splitlines():
        t = ln.split()
        if len(t) > 5 and t[0].startswith("X") and t[5] == model:
            kv = dict(x.split("=") for x in t[6:] if "=" in x)
            if abs(float(kv["w"]) - w_m) < 1e-9 and abs(float(kv["l"]) - l_m) < 1e-9:
                return base_net(t[1 + terminal])
    raise PexError(f"{net}: no {model} w={w_m} l={l_m}")
