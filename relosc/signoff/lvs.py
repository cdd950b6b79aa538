"""LVS with the kit's KLayout deck (run_lvs.py) against the CDL from the generators, and
the two comparisons the deck does not make.

The deck (verdict read from its log `<gds>.log`, never from run_lvs.py's exit code, which is
0 even when the netlists differ, nor from the .lvsdb cross-reference, which says Match when a
pin label is missing) compares, after combining parallel fingers and series rppd segments on
both sides: MOS W, L, m; rppd w, l (a series chain by its summed length), ps, b, m; cmim area
and perimeter; each at KLayout's default relative tolerance of 1e-6 (the deck sets none). Its
strict port mode (missing or misplaced top-level labels are errors) is the default that
`--ignore_top_ports_mismatch` would switch off: that option is never passed, and a run whose
log does not say "strict port mode" is a failed run.

What it does not compare, done here:
- **fingers** (`fingers`): the deck merges fingers and never compares `ng`. For each matched
  MOS the layout's gate count (the device plus the devices combined into it, read from the
  .lvsdb) must equal the summed `ng` of the CDL devices combined into its schematic twin
  (same model, gate, bulk, L and source/drain pair);
- **port order** (`port_order`): the deck attaches nets by name, so ports swapped in the
  `.subckt` line still match, while a parent netlist instantiates the cell by position. The
  CDL's `.subckt` line must list the cell's interface (its generator's port list) in order.
Pin names against the extracted ports: relosc.signoff.pins.
"""
import os
import re
import subprocess
import time
from pathlib import Path

import klayout.db as kdb

from relosc.layout.common import KLAYOUT_TECH
from relosc.signoff.drc import python_exe, read_cell

DECK = KLAYOUT_TECH / "tech" / "lvs" / "run_lvs.py"
MATCH, NO_MATCH = "Congratulations! Netlists match.", "Netlists don't match"
STRICT = "LVS Comparison in strict port mode"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


class LvsRunError(RuntimeError):
    """The deck could not be run or left no verdict: nothing can be said of the match."""


def check_inputs(gds: Path, cdl: Path, top: str) -> None:
    """LvsRunError unless the GDS reads and holds `top` and the CDL defines `.SUBCKT top`."""
    read_cell(gds, top, LvsRunError)
    if not Path(cdl).is_file():
        raise LvsRunError(f"{cdl}: no such CDL")
    subckt_ports(cdl, top, LvsRunError)


def _joined(path: Path) -> list[str]:
    """The netlist's lines with '+' continuations joined."""
    out: list[str] = []
    for ln in Path(path).read_text(errors="replace").splitlines():
        if ln.startswith("+") and out:
            out[-1] += " " + ln[1:]
        else:
            out.append(ln)
    return out


def subckt_ports(cdl: Path, top: str, error=ValueError) -> list[str]:
    """The ports of `.SUBCKT top` in the order its line lists them."""
    for ln in _joined(cdl):
        t = ln.split()
        if len(t) >= 2 and t[0].upper() == ".SUBCKT" and t[1].lower() == top.lower():
            return [p for p in t[2:] if "=" not in p]
    raise error(f"{cdl}: no .SUBCKT {top}")


def port_order(cdl: Path, top: str, interface: list[str]) -> dict:
    """{'ok', 'cdl', 'interface'}: the CDL's .subckt ports are the interface, in order."""
    got = subckt_ports(cdl, top)
    return {"ok": [p.lower() for p in got] == [p.lower() for p in interface], "cdl": got,
            "interface": list(interface)}


def cdl_mos(cdl: Path, top: str) -> list[dict]:
    """The MOS lines of `.SUBCKT top` in a CDL: name, d, g, s, b, model, l, ng."""
    out, inside = [], False
    for ln in _joined(cdl):
        t = ln.split()
        if not t:
            continue
        if t[0].upper() == ".SUBCKT":
            inside = t[1].lower() == top.lower()
        elif t[0].upper() == ".ENDS":
            inside = False
        elif inside and t[0][0] in "Mm" and len(t) >= 6 and t[5] in MOS:
            kv = dict(x.split("=", 1) for x in t[6:] if "=" in x)
            out.append({"name": t[0][1:].upper(), "d": t[1], "g": t[2], "s": t[3], "b": t[4], "model": t[5],
                        "l": kv.get("l", "").lower(), "ng": int(kv.get("ng", "1"))})
    return out


def _schematic_fingers(mos: list[dict]) -> dict:
    """{device name: summed ng of the CDL devices the deck combines with it (parallel: same
    model, gate, bulk, L and source/drain pair)}."""
    groups: dict = {}
    for m in mos:
        key = (m["model"], m["g"], m["b"], m["l"], frozenset((m["d"], m["s"])))
        groups.setdefault(key, []).append(m)
    return {m["name"]: sum(x["ng"] for x in g) for g in groups.values() for m in g}


def fingers(lvsdb: Path, cdl: Path, top: str) -> dict:
    """{'ok', 'diffs': [(layout device, schematic device, layout gates, schematic ng)],
    'compared': n, 'why'}: each matched MOS pair's finger count; not ok when the CDL has MOS
    and no pair was matched (nothing compared is no pass)."""
    l2n = kdb.LayoutVsSchematic()
    try:
        l2n.read(str(lvsdb))
    except RuntimeError as e:
        raise LvsRunError(f"{lvsdb}: cannot read the LVS database: {e}") from None
    xref = l2n.xref()
    sch = _schematic_fingers(cdl_mos(cdl, top))
    diffs, n = [], 0
    for cp in xref.each_circuit_pair():
        if not (cp.first() and cp.second()) or cp.second().name.lower() != top.lower():
            continue
        for dp in xref.each_device_pair(cp):
            a, b = dp.first(), dp.second()
            if not (a and b) or b.device_class().name.lower() not in MOS:
                continue
            gates = 1 + len(list(a.each_combined_abstract()))
            want = sch.get(b.expanded_name().upper())
            if want is None:
                raise LvsRunError(f"{cdl}: schematic device {b.expanded_name()} of the LVS database is not in the CDL")
            n += 1
            if gates != want:
                diffs.append((a.expanded_name(), b.expanded_name(), gates, want))
    why = (f"{len(diffs)} MOS with other finger counts (layout, schematic, gates, ng): {diffs}" if diffs else
           f"no matched MOS pair of {top} to compare fingers on" if n == 0 and sch else f"{n} MOS compared")
    return {"ok": not diffs and (n > 0 or not sch), "diffs": diffs, "compared": n, "why": why}


def verdict(text: str, where: str) -> bool:
    """Match or not, from the deck's log text; LvsRunError when the comparison was not in
    strict port mode or the log holds no verdict or both."""
    tail = "\n".join(text.strip().splitlines()[-6:])
    if STRICT not in text:
        raise LvsRunError(f"{where}: no comparison in strict port mode in the log: {tail or '(empty log)'}")
    verdicts = [v for v in (MATCH, NO_MATCH) if v in text]
    if len(verdicts) != 1:
        raise LvsRunError(f"{where}: {len(verdicts)} verdicts in the log: {tail}")
    return verdicts[0] == MATCH


def run(gds: Path, cdl: Path, top: str, run_dir: Path) -> dict:
    """{'match', 'extracted', 'lvsdb', 'seconds', 'text'}; LvsRunError on bad inputs, a
    comparison not in strict port mode, or a log without one verdict."""
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), Path(run_dir).resolve()
    check_inputs(gds, cdl, top)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in [*run_dir.glob("*.log"), *run_dir.glob("*.cir"), *run_dir.glob("*.lvsdb")]:
        old.unlink()
    # strict port mode: the deck's default; --ignore_top_ports_mismatch is never passed
    cmd = [python_exe(), str(DECK), f"--layout={gds}", f"--netlist={cdl}", f"--run_dir={run_dir}",
           f"--topcell={top}"]
    env = {**os.environ, "KLAYOUT_PATH": str(KLAYOUT_TECH), "PDK": "ihp-sg13g2"}
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=run_dir)
    dt = time.time() - t0
    (run_dir / "lvs_run.txt").write_text(p.stdout + p.stderr)
    log = run_dir / f"{gds.stem}.log"
    text = log.read_text(errors="replace") if log.is_file() else ""
    match = verdict(text, f"LVS of {gds.name} ({top}), log {log.name}, exit {p.returncode}")
    ext, db = run_dir / f"{gds.stem}_extracted.cir", run_dir / f"{gds.stem}.lvsdb"
    return {"match": match, "extracted": ext if ext.is_file() else None,
            "lvsdb": db if db.is_file() else None, "seconds": dt, "text": text}


def devices(cir: Path) -> dict:
    """{model: count} of the devices in an extracted netlist (after the deck's merging)."""
    out: dict = {}
    for ln in Path(cir).read_text().splitlines():
        t = ln.split()
        if t and t[0][0] in "MRCmrc" and not t[0].startswith("*"):
            model = next((x for x in t[1:] if x.startswith(("sg13", "rppd", "cap_"))), "?")
            out[model] = out.get(model, 0) + 1
    return out
