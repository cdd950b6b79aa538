"""Layout of the reference resistor R (VDD -> X): `n` straight b=0 rppd segments joined in
Metal1 into a serpentine, a dummy segment on each side (tied to VSS), all inside a
hand-drawn substrate tap ring (VSS; the rppd body terminal).

Sizes come only from `sizing.devices(d)["core"]["r"]` (w, l, n). Pins: `vdd` and `x` on
Metal2 stubs that leave the ring (Via1 on the segment ends), `vss` on the ring's Metal1.
In LVS the kit merges the b=0 segments in series (lengths summed) on both sides.

Each dummy is tied to VSS at its bottom end only; its top end is left open. A dummy with both
ends on VSS has all three terminals on one net, and the kit's LVS (its RF-MOS mapping step
calls `purge_devices` on the layout netlist only) drops it from the layout but not from the
schematic: the netlists would not match. So each dummy is a CDL line `vss rdumN_open vss`.
"""
import sys
from pathlib import Path

import klayout.db as db

from relosc import sizing
from relosc.blocks.cell import Cell
from relosc.blocks.top import cdl_text
from relosc.layout import common as c
from relosc.sizing import Design

CELL = "rref"
PINS = ["vdd", "x", "vss"]

PITCH_UM = 0.72        # segment pitch: measured clean 0.68..0.86 um for w = 0.5 um (implants merge)
RING_GAP_UM = 0.8      # rppd PCell bounding box to the tap ring's Activ (EXTB.c, Sal.d need >= 0.31)
RING_W_UM = 0.36       # tap ring width
PAD_UM = 0.46          # Metal1 pad below a Via1 (one 0.19 via, 0.05 enclosure and more)
STUB_OUT_UM = 1.0      # Metal2 pin stub beyond the ring's outer edge


def schematic(d: Design = Design()) -> Cell:
    """The LVS schematic: the chain as in core.py plus one rppd per dummy (vss, open end, vss)."""
    r = sizing.devices(d)["core"]["r"]
    s = Cell(CELL, PINS)
    s.rppd_chain("r", r, "vdd", "x")
    for i in range(2):   # tied at the bottom end only, see the module's docstring
        s.rppd(f"rdum{i}", r, "vss", f"rdum{i}_open")
    return s


def cdl(d: Design = Design()) -> str:
    return cdl_text(schematic(d), dirs={p: "B" for p in PINS})


def draw(d: Design = Design()) -> db.Layout:
    r = sizing.devices(d)["core"]["r"]
    n = r["n"]
    ly = c.new_layout()
    top = ly.create_cell(CELL)
    seg = c.pcell(ly, "rppd", {"w": c.um(r["w"]), "l": c.um(r["l"]), "b": "0"})
    m1 = ly.layer(*c.L["m1"])
    heads = sorted((b for b in (s.dbbox() for s in seg.shapes(m1).each()) if not b.empty()),
                   key=lambda b: b.bottom)
    if len(heads) != 2:
        raise c.KitError(f"rppd PCell: expected 2 Metal1 contact heads, found {len(heads)}")
    bb = seg.dbbox()

    # segments -1 (dummy), 0 .. n-1 (R), n (dummy), at x = i * PITCH_UM
    def head(i: int, end: int) -> db.DBox:   # end 0: bottom, 1: top
        return heads[end].moved(db.DVector(i * PITCH_UM, 0))

    for i in range(-1, n + 1):
        top.insert(db.DCellInstArray(seg.cell_index(), db.DTrans(db.DVector(i * PITCH_UM, 0))))

    # joint j joins segments j and j+1: at the top for even j, at the bottom for odd j
    for j in range(n - 1):
        a, b = head(j, 1 - j % 2), head(j + 1, 1 - j % 2)
        c.box(top, "m1", a.left, a.bottom, b.right, b.top)

    array = db.DBox(bb.left - PITCH_UM, bb.bottom, bb.right + n * PITCH_UM, bb.top)
    inner = array.enlarged(RING_GAP_UM, RING_GAP_UM)
    outer = c.ring(top, inner, RING_W_UM, "p")
    c.label(top, "m1", outer.left + RING_W_UM / 2, outer.center().y, "vss")

    # dummies: the bottom head to the ring's left / right side on Metal1, the top head open
    h = head(-1, 0)
    c.box(top, "m1", inner.left, h.bottom, h.right, h.top)
    h = head(n, 0)
    c.box(top, "m1", h.left, h.bottom, inner.right, h.top)

    # pins: vdd at segment 0's free (bottom) end, x at segment n-1's free end
    x_end = 1 if n % 2 else 0     # segment n-1: the end its joint n-2 does not use
    for name, i, end in (("vdd", 0, 0), ("x", n - 1, x_end)):
        h = head(i, end)
        xc = h.center().x
        if end:   # a Metal1 pad PAD_UM beyond the head, Via1 in it, a Metal2 stub out of the ring
            via = db.DBox(xc - PAD_UM / 2, h.top, xc + PAD_UM / 2, h.top + PAD_UM)
            y_pin = outer.top + STUB_OUT_UM
        else:
            via = db.DBox(xc - PAD_UM / 2, h.bottom - PAD_UM, xc + PAD_UM / 2, h.bottom)
            y_pin = outer.bottom - STUB_OUT_UM
        c.box(top, "m1", via.left, min(via.bottom, h.bottom), via.right, max(via.top, h.top))
        c.via_array(top, "m1", "m2", via)
        c.box(top, "m2", via.left, via.center().y, via.right, y_pin)
        c.label(top, "m2", xc, y_pin - 0.2 if end else y_pin + 0.2, name)
    return ly


def write_gds(d: Design = Design(), path: Path | None = None) -> Path:
    ly = draw(d)
    return c.write(ly, ly.cell(CELL), path or c.BUILD / f"{CELL}.gds")


def main() -> int:
    gds = write_gds()
    cdl_path = gds.with_suffix(".cdl")
    cdl_path.write_text(cdl())
    bb = db.Layout()
    bb.read(str(gds))
    print(f"{gds} ({bb.cell(CELL).dbbox()} um), {cdl_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
