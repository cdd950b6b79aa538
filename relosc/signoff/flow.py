"""The sign-off of each laid-out cell: GDS and CDL from the generators, DRC (full deck),
LVS (the kit's deck) with the pin check, and the guard-ring check where the cell has one.

`python -m relosc.signoff.flow layout|drc|lvs|ringcheck [cell ...]` (the make targets of the
same names) writes build/layout/<cell>.{gds,cdl} and short logs docs/signoff/<cell>-<step>.txt;
exit 1 when a gate fails. Cells are signed off one after another (the DRC deck runs 8
threads of its own).
"""
import importlib
import sys
from pathlib import Path

import klayout.db as db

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


def build(cell: str, d: Design = Design(), out: Path = common.BUILD, tag: str = "", **faults) -> tuple[Path, Path]:
    """GDS and CDL of one cell (a planted fault is a generator parameter)."""
    g = generator(cell)
    name = cell + (f"-{tag}" if tag else "")
    gds = g.write_gds(d, out / f"{name}.gds", **faults)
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
    """LVS verdict and the pin check on the extracted netlist."""
    r = lvs.run(gds, cdl, cell, RUNS / f"{cell}{'-' + tag if tag else ''}" / "lvs")
    if r["extracted"] is None:
        r["pins"] = {"ok": False, "missing": [], "extra": [], "why": "no extracted netlist"}
    else:
        r["pins"] = pins.compare(generator(cell).PINS, pins.extracted_ports(r["extracted"], cell))
    r["ok"] = r["match"] and r["pins"]["ok"]
    return r


def lvs_log_text(cell: str, r: dict) -> str:
    p = r["pins"]
    dev = lvs.devices(r["extracted"]) if r["extracted"] else {}
    return (f"LVS {cell}: {'match' if r['match'] else 'NO MATCH'} (kit deck run_lvs.py, verdict from its log; "
            f"MOS w, l, m, rppd w, l, cmim area and perimeter compared); extracted devices after merging "
            f"{', '.join(f'{k} {n}' for k, n in sorted(dev.items()))}; "
            f"pins {'ok' if p['ok'] else 'FAIL'} (missing {p['missing']}, extra {p['extra']}); {r['seconds']:.0f} s\n")


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in ("layout", "drc", "lvs", "ringcheck"):
        print("usage: python -m relosc.signoff.flow layout|drc|lvs|ringcheck [cell ...]", file=sys.stderr)
        return 2
    step, cells = argv[0], argv[1:] or list(CELLS)
    LOGS.mkdir(parents=True, exist_ok=True)
    bad = 0
    for cell in cells:
        gds, cdl = build(cell)
        if step == "layout":
            print(f"{cell}: {gds} ({area_um2(gds):.0f} um2), {cdl}")
        elif step == "drc":
            try:
                text = drc.log_text(cell, r := run_drc(cell, gds))
                bad += r["total"] > 0
            except drc.DrcRunError as e:
                text, bad = f"DRC {cell}: FAILED RUN: {e}\n", bad + 1
            (LOGS / f"{cell}-drc.txt").write_text(text)
            print(text, end="")
        elif step == "lvs":
            try:
                text = lvs_log_text(cell, r := run_lvs(cell, gds, cdl))
                bad += not r["ok"]
            except lvs.LvsRunError as e:
                text, bad = f"LVS {cell}: FAILED RUN: {e}\n", bad + 1
            (LOGS / f"{cell}-lvs.txt").write_text(text)
            print(text, end="")
        elif cell in RINGED:
            r = rings.check(gds, cell)
            text = f"ring check {cell}: {'PASS' if r['ok'] else 'FAIL'}: {r['why']}\n"
            (LOGS / f"{cell}-ring.txt").write_text(text)
            print(text, end="")
            bad += not r["ok"]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
