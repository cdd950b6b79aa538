"""Guard-ring check (`make ringcheck`): reads a GDS and fails unless a closed ring of
substrate contact (p+ Activ, i.e. Activ under pSD, covered by Metal1 and contacted along
its length) surrounds every MOS gate of the cell, and its Metal1 carries the `vss` label.

Contacts are judged piece by piece, not over the whole ring: the ring polygon is cut into
its four sides (bands from its outer edge to the inner edge given by the bounding box of its
holes; bottom and top span the full width with the corners, left and right lie between them)
and the pieces left over (tap bars that cross the inside, e.g. the op-amp's bar between its
nmos rows and its n-well), each connected piece on its own. Every piece needs contacts at
the kit recipe's pitch (`relosc.layout.common.ring` / `contacts`: 0.16 um contacts at 0.36 um
pitch) along its long axis, the contacted run reaching to within END_UM of both its ends.

`python -m relosc.signoff.rings X.gds [--cell NAME] ...` prints the verdict per file, exit 1
if any fails (an unreadable or missing GDS is a FAIL with its reason).
"""
import sys
from pathlib import Path

import klayout.db as db

from relosc.layout.common import L

PITCH_UM = 0.36       # the kit recipe: neighbouring contact centres at most this far apart
ROUND_UM = 0.001      # rounding allowed on the pitch (1 dbu)
# Uncontacted length allowed at each end of a piece, from the piece's end to the outer edge of
# its nearest contact. The widest end the generators draw is the op-amp's tap bar
# (relosc/layout/opamp.py): its contact box starts 0.5 um in from the bar's left end and is
# the bar's width less 1.4 um, grown by opamp._fit by less than 0.36 um; contacts() leaves
# 0.14 um of that box at each end, so the run starts 0.64 um in and stops 0.68 .. 1.04 um short
# of the right end (0.72 as drawn now). The ring's sides, from common.ring(), stop at most
# 0.17 um short. 1.04 um is the bar's worst case: a run stopping further from either end fails.
END_UM = 1.04


class RingError(RuntimeError):
    """The GDS cannot be read or has no cell to check."""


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


def pieces(poly: db.Polygon) -> list[tuple[str, db.Polygon]]:
    """(name, polygon) of each piece of a ring polygon: its four sides, then every connected
    piece of what is left (tap bars), named 'bar at y=..' (horizontal) or 'bar at x=..' (um)."""
    o, hb = poly.bbox(), db.Box()
    for h in range(poly.holes()):
        hb += db.Polygon(list(poly.each_point_hole(h))).bbox()
    ring = db.Region(poly)
    bands = {"bottom": db.Box(o.left, o.bottom, o.right, hb.bottom), "top": db.Box(o.left, hb.top, o.right, o.top),
             "left": db.Box(o.left, hb.bottom, hb.left, hb.top), "right": db.Box(hb.right, hb.bottom, o.right, hb.top)}
    out = []
    for side, b in bands.items():
        part = list((ring & db.Region(b)).each())
        for q in part:
            out.append((f"side {side}" + (f" at {q.bbox()} (dbu)" if len(part) > 1 else ""), q))
    rest = ring - db.Region(list(bands.values()))
    for q in sorted(rest.each(), key=lambda q: (q.bbox().bottom, q.bbox().left)):
        b = q.bbox()
        along_x = b.width() >= b.height()
        c = b.center()
        out.append((f"bar at {'y' if along_x else 'x'}={(c.y if along_x else c.x) / 1000:.3f} um", q))
    return out


def _piece_fault(name: str, piece: db.Polygon, cont: db.Region, dbu: float) -> str | None:
    """Why the contacts of one ring piece fall short of the recipe, or None."""
    b = piece.bbox()
    along_x = b.width() >= b.height()
    spans = []   # (low edge, high edge) of each contact along the piece's long axis, dbu
    for c in cont.each():
        cb = c.bbox()
        if not piece.inside(cb.center()):   # a contact belongs to the piece holding its centre
            continue
        spans.append((cb.left, cb.right) if along_x else (cb.bottom, cb.top))
    lo, hi = (b.left, b.right) if along_x else (b.bottom, b.top)
    length = (hi - lo) * dbu
    if not spans:
        return f"{name}: no contact along its {length:.2f} um"
    spans.sort()
    centres = sorted({(a + z) / 2 for a, z in spans})
    gaps = [(y - x) * dbu for x, y in zip(centres, centres[1:])]
    worst = max(gaps, default=0.0)
    if worst > PITCH_UM + ROUND_UM + 1e-9:
        k = gaps.index(worst)
        at = centres[k] * dbu
        return (f"{name}: contacts {worst:.3f} um apart at {('x' if along_x else 'y')}={at:.3f} um "
                f"(pitch at most {PITCH_UM} um)")
    start, stop = (min(a for a, _ in spans) - lo) * dbu, (hi - max(z for _, z in spans)) * dbu
    if max(start, stop) > END_UM + 1e-9:
        return (f"{name}: contacted run stops {start:.3f} / {stop:.3f} um short of its ends "
                f"(at most {END_UM} um)")
    return None


def _ring_fault(poly: db.Polygon, gates: db.Region, m1: db.Region, cont: db.Region, vss: list, dbu: float):
    """Why this p+ polygon is not a guard ring around the gates, or None if it is one. A ring
    crossed by tap bars has several windows: every gate must lie in one of them."""
    ring = db.Region(poly)
    inside = db.Region()
    for h in range(poly.holes()):
        inside.insert(db.Polygon(list(poly.each_point_hole(h))))
    faults = []
    if not (gates - inside).is_empty():
        faults.append(f"{(gates - inside).count()} gate shape(s) outside its windows")
    if not (ring - m1).is_empty():
        faults.append("not covered by Metal1 all along")
    ring_cont = cont & ring
    for name, piece in pieces(poly):
        why = _piece_fault(name, piece, ring_cont, dbu)
        if why:
            faults.append(why)
    ring_m1 = m1.interacting(ring)
    if not any(ring_m1.interacting(db.Region(db.Box(p, p).enlarged(1, 1))).count() for p in vss):
        faults.append("its Metal1 carries no vss label")
    return f"ring at {poly.bbox()} (dbu): " + "; ".join(faults) if faults else None


def _read(gds: Path, top_name: str | None) -> tuple[db.Layout, db.Cell]:
    gds = Path(gds)
    if not gds.is_file():
        raise RingError(f"{gds}: no such GDS file")
    if gds.stat().st_size == 0:
        raise RingError(f"{gds}: empty file")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:   # klayout's reader: unknown format, unexpected end of file, ...
        raise RingError(f"{gds}: unreadable GDS: {str(e).splitlines()[0] if str(e) else type(e).__name__}") from e
    if top_name:
        top = ly.cell(top_name)
        if top is None:
            raise RingError(f"{gds}: no cell {top_name}")
    else:
        try:
            top = ly.top_cell()
        except RuntimeError as e:   # several top cells
            raise RingError(f"{gds}: {e}") from e
        if top is None:
            raise RingError(f"{gds}: no cell in the file")
    return ly, top


def check(gds: Path, top_name: str | None = None) -> dict:
    """{'ok': bool, 'why': str, 'rings': n}: ok when one ring meets every condition. A
    missing, empty or unreadable GDS, or a cell not in it, is a failed check (ok False)."""
    try:
        ly, top = _read(gds, top_name)
    except RingError as e:
        return {"ok": False, "why": str(e), "rings": 0}
    gates = _region(top, "gatpoly") & _region(top, "activ")
    if gates.is_empty():
        return {"ok": False, "why": "no MOS gate in the cell", "rings": 0}
    ptap = _region(top, "activ") & _region(top, "psd")
    m1, cont = _region(top, "m1"), _region(top, "cont")
    vss = [p for t, p in _texts(top, "m1_text") if t.lower() == "vss"]
    whys, n_rings = [], 0
    for poly in ptap.each():
        if poly.holes() == 0:
            continue
        n_rings += 1
        why = _ring_fault(poly, gates, m1, cont, vss, ly.dbu)
        if why is None:
            return {"ok": True, "why": f"ring at {poly.bbox()} (dbu) around every gate, each side and bar "
                                       f"contacted at {PITCH_UM} um pitch, vss", "rings": n_rings}
        whys.append(why)
    if not whys:
        whys = ["no closed p+ ring (Activ under pSD with a hole) in the cell"]
    return {"ok": False, "why": " | ".join(whys), "rings": n_rings}


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    cell = None
    if "--cell" in argv:
        k = argv.index("--cell")
        if k + 1 >= len(argv):
            print("usage: python -m relosc.signoff.rings X.gds ... [--cell NAME]", file=sys.stderr)
            return 2
        cell = argv[k + 1]
        del argv[k:k + 2]
    if not argv:
        print("usage: python -m relosc.signoff.rings X.gds ... [--cell NAME]", file=sys.stderr)
        return 2
    bad = 0
    for g in argv:
        try:
            r = check(Path(g), cell)
        except (RingError, RuntimeError, OSError) as e:   # a reader failure check() did not foresee
            r = {"ok": False, "why": f"{type(e).__name__}: {e}"}
        print(f"ring check {g}: {'PASS' if r['ok'] else 'FAIL'}: {r['why']}")
        bad += not r["ok"]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
