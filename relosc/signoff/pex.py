"""Parasitic extraction with klayout-pex (kpex, 2.5D engine, R and C, MIM caps kept as
devices) from its own Python 3.12 venv (.venv-pex, requirements-pex.txt; `make pex`
makes it). The extracted netlists go to build/pex/<cell>.spice, never committed.

A failed or empty extraction is an error naming the cell. For benches the extracted
subcircuit is renamed <cell>_pex, so it sits beside the schematic one in a deck.
"""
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


class PexError(RuntimeError):
    """An extraction failed or wrote no usable netlist."""


def extract(cell: str, gds: Path, cdl: Path, out: Path = OUT, tag: str = "") -> Path:
    """kpex on one cell; returns build/pex/<cell>[-tag].spice."""
    if not KPEX.is_file():
        raise PexError(f"{cell}: {KPEX} not found: run `make pex` (it makes .venv-pex from requirements-pex.txt)")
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
    if p.returncode != 0 or not net.is_file() or f".SUBCKT {cell} " not in net.read_text():
        tail = "\n".join((p.stdout + p.stderr).strip().splitlines()[-6:])
        raise PexError(f"{cell}: extraction failed or empty (exit {p.returncode}, {net}): {tail}")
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
