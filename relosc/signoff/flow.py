"""The sign-off of each laid-out cell: GDS and CDL from the generators, DRC (full deck),
LVS (the kit's deck) with the pin, port-order and finger checks, and the guard-ring check
where the cell has one.

`python -m relosc.signoff.flow layout|drc|lvs|ringcheck [cell ...]` (the make targets of the
same names) writes build/layout/<cell>.{gds,cdl} and short logs docs/signoff/<cell>-<step>.txt;
exit 1 when a gate fails; a step that cannot run writes its log too, with the reason.
Cells are signed off one after another (the DRC deck runs 8 threads of its own).
"""
import importlib
import sys
from pathlib import Path

import klayout.db as db

from relosc import reports
from relosc.layout import common
from relosc.signoff import drc, lvs, pins, rings
from relosc.sizing import Design

CELLS = ("opamp", "rref")
RINGED = ("opamp",)            # cells that must sit inside a substrate guard ring
RUNS = common.BUILD.parent / "signoff"
LOGS = Path(__file__).resolve().parents[2] / "docs" / "signoff"


def generator(cell: str):
    if cell not in CELLS:
        raise ValueError(f"unknown cell {cell!r} (laid out: {CELLS})")
    return importlib.import_module(f"relosc.layout.{cell}")


def build(cell: str, d: Design = Design(), out: Path = common.BUILD, tag: str = "") -> tuple[Path, Path]:
    """GDS and CDL of one cell from its generators."""
    g = generator(cell)
    name = cell + (f"-{tag}" if tag else "")
    gds = g.write_gds(d, out / f"{name}.gds")
    cdl = out / f"{name}.cdl"
    cdl.parent.mkdir(parents=True, exist_ok=True)
    cdl.write_text(g.cdl(d))
    return gds, cdl


def area_um2(gds: Path) -> float:
    ly = db.Layout()
    ly.read(str(gds))
    return ly.top_cell().dbbox().area()


def run_drc(cell: str, gds: Path, tag: str = "") -> dict:
    return drc.run(gds, cell, RUNS / f"{cell}{'-' + tag if tag else ''}" / "drc")


def run_lvs(cell: str, gds: Path, cdl: Path, tag: str = "") -> dict:
    """The kit's LVS verdict, and the three checks it does not make: the pin names on the
    extracted netlist, the CDL's port order against the cell's interface, the fingers."""
    r = lvs.run(gds, cdl, cell, RUNS / f"{cell}{'-' + tag if tag else ''}" / "lvs")
    interface = generator(cell).PINS
    try:
        if r["extracted"] is None:
            raise ValueError("no extracted netlist")
        r["pins"] = pins.compare(interface, pins.extracted_ports(r["extracted"], cell))
    except ValueError as e:
        r["pins"] = {"ok": False, "missing": list(interface), "extra": [], "why": str(e)}
    r["ports"] = lvs.port_order(cdl, cell, interface)
    r["fingers"] = (lvs.fingers(r["lvsdb"], cdl, cell) if r["lvsdb"] else
                    {"ok": False, "diffs": [], "compared": 0, "why": "no LVS database"})
    r["ok"] = r["match"] and r["pins"]["ok"] and r["ports"]["ok"] and r["fingers"]["ok"]
    return r


def lvs_log_text(cell: str, r: dict) -> str:
    p, o, f = r["pins"], r["ports"], r["fingers"]
    dev = lvs.devices(r["extracted"]) if r["extracted"] else {}
    return (f"LVS {cell}: {'PASS' if r['ok'] else 'FAIL'}\n"
            f"  kit deck run_lvs.py, strict port mode, verdict from its log: {'match' if r['match'] else 'NO MATCH'} "
            f"(MOS W, L, m; rppd w, l, ps, b, m; cmim area and perimeter; relative tolerance 1e-6); "
            f"extracted devices after merging {', '.join(f'{k} {n}' for k, n in sorted(dev.items())) or 'none'}\n"
            f"  pins: {'ok' if p['ok'] else 'FAIL'} (missing {p['missing']}, extra {p['extra']}"
            f"{', ' + p['why'] if p.get('why') else ''})\n"
            f"  port order of the CDL's .subckt line: {'ok' if o['ok'] else 'FAIL'} ({' '.join(o['cdl'])}; "
            f"interface {' '.join(o['interface'])})\n"
            f"  fingers: {'ok' if f['ok'] else 'FAIL'} ({f['why']})\n"
            f"  {r['seconds']:.0f} s\n")


def _step(step: str, cell: str) -> tuple[str, bool]:
    """(short log, passed) of one sign-off step on one cell; a step that cannot run is a
    failure with its reason in the log, never a pass."""
    name = {"drc": "DRC", "lvs": "LVS", "ringcheck": "ring check"}[step]
    try:
        gds, cdl = build(cell)
        if step == "drc":
            r = run_drc(cell, gds)
            return drc.log_text(cell, r), r["total"] == 0
        if step == "lvs":
            r = run_lvs(cell, gds, cdl)
            return lvs_log_text(cell, r), r["ok"]
        r = rings.check(gds, cell)
        return f"ring check {cell}: {'PASS' if r['ok'] else 'FAIL'}: {r['why']}\n", r["ok"]
    except Exception as e:   # noqa: BLE001: any failure is written down, named, and fails
        return f"{name} {cell}: FAILED RUN: {type(e).__name__}: {e}\n", False


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("layout", "drc", "lvs", "ringcheck"):
        print("usage: python -m relosc.signoff.flow layout|drc|lvs|ringcheck [cell ...]", file=sys.stderr)
        return 2
    step, cells = argv[0], argv[1:] or list(CELLS)
    LOGS.mkdir(parents=True, exist_ok=True)
    bad = 0
    for cell in cells:
        if step == "layout":
            gds, cdl = build(cell)
            print(f"{cell}: {gds} ({area_um2(gds):.0f} um2), {cdl}")
            continue
        if step == "ringcheck" and cell not in RINGED:
            continue
        text, ok = _step(step, cell)
        text += reports.made_by(f"make {step}") + "\n"
        (LOGS / f"{cell}-{'ring' if step == 'ringcheck' else step}.txt").write_text(text)
        print(text, end="")
        bad += not ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
