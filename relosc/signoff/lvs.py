"""LVS with the kit's KLayout deck (run_lvs.py) against the CDL from the generators.

run_lvs.py exits 0 even when the netlists differ, and its .lvsdb cross-reference says
Match even when a pin label is missing: the verdict is read from the run's log
("Congratulations! Netlists match." / "Netlists don't match"); the device sizes are
compared by the deck (MOS w, l, m; rppd w, l; cmim area, perimeter); the pins by
relosc.signoff.pins on the extracted netlist.
"""
import os
import subprocess
import time
from pathlib import Path

from relosc.layout.common import KLAYOUT_TECH
from relosc.signoff.drc import python_exe

DECK = KLAYOUT_TECH / "tech" / "lvs" / "run_lvs.py"
MATCH = "Congratulations! Netlists match."


class LvsRunError(RuntimeError):
    """The deck ran but left no verdict in its log."""


def run(gds: Path, cdl: Path, top: str, run_dir: Path) -> dict:
    """{'match': bool, 'log', 'extracted', 'seconds'}; raises LvsRunError without a verdict."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in list(run_dir.glob("*.log")) + list(run_dir.glob("*.cir")):
        old.unlink()
    cmd = [python_exe(), str(DECK), f"--layout={gds}", f"--netlist={cdl}", f"--run_dir={run_dir}",
           f"--topcell={top}"]
    env = {**os.environ, "KLAYOUT_PATH": str(KLAYOUT_TECH), "PDK": "ihp-sg13g2"}
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=run_dir)
    dt = time.time() - t0
    (run_dir / "lvs_run.txt").write_text(p.stdout + p.stderr)
    logs = [f for f in run_dir.glob("*.log") if f.read_text(errors="replace").strip()]
    text = "\n".join(f.read_text(errors="replace") for f in logs) + p.stdout + p.stderr
    if MATCH in text:
        match = True
    elif "don't match" in text or "do not match" in text:
        match = False
    else:
        tail = "\n".join(text.strip().splitlines()[-8:])
        raise LvsRunError(f"LVS of {gds} ({top}) left no verdict (exit {p.returncode}): {tail}")
    ext = sorted(run_dir.glob("*_extracted.cir")) or sorted(run_dir.glob("*.cir"))
    return {"match": match, "extracted": ext[0] if ext else None, "seconds": dt, "text": text}


def devices(cir: Path) -> dict:
    """{model: count} of the devices in an extracted netlist (after the deck's merging)."""
    out: dict = {}
    for ln in Path(cir).read_text().splitlines():
        t = ln.split()
        if t and t[0][0] in "MRCmrc" and not t[0].startswith("*"):
            model = next((x for x in t[1:] if x.startswith(("sg13", "rppd", "cap_"))), "?")
            out[model] = out.get(model, 0) + 1
    return out
