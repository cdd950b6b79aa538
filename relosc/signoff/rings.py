"""Guard-ring check (`make ringcheck`): reads a GDS and fails unless a closed ring of
substrate contact (p+ Activ, i.e. Activ under pSD, covered by Metal1 and contacted along
its length) surrounds every MOS gate of the cell, and its Metal1 carries the `vss` label.

`python -m relosc.signoff.rings build/layout/opamp.gds` prints the verdict, exit 1 if none.
"""
import sys
from pathlib import Path

import klayout.db as db

from relosc.layout.common import L

CONT_PER_UM = 1.0   # at least one contact per um of ring length (the kit recipe: 0.36 um pitch)


def _region(top: db.Cell, name: str) -> db.Region:
    ly = top.layout()
    return db.Region(top.begin_shapes_rec(ly.layer(*L[name]))).merged()


def _texts(top: db.Cell, name: str) -> list[tuple[str, db.Point]]:
    ly = top.layout()
    out = []
    it = top.begin_shapes_rec(ly.layer(*L[name]))
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            out.append((s.text_string, it.trans() * s.text_pos))
        it.next()
    return out


def _ring_fault(poly: db.Polygon, gates: db.Region, m1: db.Region, cont: db.Region, vss: list, dbu: float):
    """Why this p+ polygon is not a guard ring around the gates, or None if it is one. A ring
    crossed by tap bars has several windows: every gate must lie in one of them."""
    ring = db.Region(poly)
    inside = db.Region()
    for h in range(poly.holes()):
        inside.insert(db.Polygon(list(poly.each_point_hole(h))))
    if not (gates - inside).is_empty():
        return f"ring at {poly.bbox()}: {(gates - inside).count()} gate shape(s) outside its windows"
    if not (ring - m1).is_empty():
        return f"ring at {poly.bbox()}: not covered by Metal1 all along"
    n_cont, length_um = (cont & ring).count(), poly.perimeter() * dbu / 2
    if n_cont < CONT_PER_UM * length_um:
        return f"ring at {poly.bbox()}: {n_cont} contacts over {length_um:.0f} um"
    ring_m1 = m1.interacting(ring)
    if not any(ring_m1.interacting(db.Region(db.Box(p, p).enlarged(1, 1))).count() for p in vss):
        return f"ring at {poly.bbox()}: its Metal1 carries no vss label"
    return None


def check(gds: Path, top_name: str | None = None) -> dict:
    """{'ok': bool, 'why': str, 'rings': n}: the first ring that meets every condition."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(top_name) if top_name else ly.top_cell()
    if top is None:
        return {"ok": False, "why": f"{gds}: no cell {top_name}", "rings": 0}
    gates = _region(top, "gatpoly") & _region(top, "activ")
    if gates.is_empty():
        return {"ok": False, "why": "no MOS gate in the cell", "rings": 0}
    ptap = _region(top, "activ") & _region(top, "psd")
    m1, cont = _region(top, "m1"), _region(top, "cont")
    vss = [p for t, p in _texts(top, "m1_text") if t.lower() == "vss"]
    why, n_rings = "no closed p+ ring (Activ under pSD with a hole) in the cell", 0
    for poly in ptap.each():
        if poly.holes() == 0:
            continue
        n_rings += 1
        why = _ring_fault(poly, gates, m1, cont, vss, ly.dbu)
        if why is None:
            return {"ok": True, "why": f"ring at {poly.bbox()} (dbu) around every gate, contacted, vss", "rings": n_rings}
    return {"ok": False, "why": why, "rings": n_rings}


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    bad = 0
    for g in argv:
        r = check(Path(g))
        print(f"ring check {g}: {'PASS' if r['ok'] else 'FAIL'}: {r['why']}")
        bad += not r["ok"]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
