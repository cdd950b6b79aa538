"""Shared pieces of the layout generators: the kit's SG13_dev PCells through the pip
`klayout` module, the layers, boxes, labels, vias and a substrate guard ring.

Units: every coordinate here is in um (KLayout's D-types); the layout's dbu is 1 nm.
Sizes never come from here: each generator reads `relosc.sizing.devices(d)`.
"""
import os
import sys
from pathlib import Path

import klayout.db as db

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KLAYOUT_TECH = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "klayout"
BUILD = Path(__file__).resolve().parents[2] / "build" / "layout"

# (layer, datatype) of the kit (libs.tech/klayout/tech/sg13g2.lyp)
L = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "m1": (8, 0), "m1_text": (8, 25),
     "m1_pin": (8, 2), "m2": (10, 0), "m2_text": (10, 25), "m2_pin": (10, 2), "psd": (14, 0), "via1": (19, 0),
     "via2": (29, 0), "m3": (30, 0), "m3_text": (30, 25), "nwell": (31, 0), "mim": (36, 0), "via3": (49, 0),
     "m4": (50, 0), "m4_text": (50, 25), "via4": (66, 0), "m5": (67, 0), "m5_text": (67, 25), "vmim": (129, 0),
     "topvia1": (125, 0), "tm1": (126, 0), "tm1_text": (126, 25), "prboundary": (189, 0)}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = {("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3", ("m4", "m5"): "via4"}
# Via1..Via4: 0.19 um squares, enclosure 0.05 (metal around a via, one side 0.05, other 0.005 ok)
VIA_UM, VIA_SPACE_UM, VIA_ENC_UM = 0.19, 0.22, 0.05
CONT_UM, CONT_SPACE_UM = 0.16, 0.18


class KitError(RuntimeError):
    """The kit's KLayout PCells cannot be loaded."""


def load_pcells() -> None:
    """Make the kit's SG13_dev PCell library known to the pip `klayout` module."""
    if "SG13_dev" in db.Library.library_names():
        return
    py = KLAYOUT_TECH / "python"
    if not py.is_dir():
        raise KitError(f"{py}: the kit's KLayout Python folder is missing (PDK_ROOT={PDK_ROOT})")
    for p in (py, py / "pycell4klayout-api" / "source" / "python"):
        if str(p) not in sys.path:
            sys.path.insert(0, str(p))
    os.environ["KLAYOUT"] = "1"
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)
    if "SG13_dev" not in db.Library.library_names():
        raise KitError("sg13g2_pycell_lib loaded but registered no SG13_dev library")


def new_layout() -> db.Layout:
    load_pcells()
    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    return ly


def layer(ly: db.Layout, name: str) -> int:
    return ly.layer(*L[name])


def um(x: float) -> str:
    """A PCell parameter string in um ('2.5u')."""
    return f"{round(x * 1e6, 4):g}u"


def pcell(ly: db.Layout, name: str, params: dict) -> db.Cell:
    c = ly.create_cell(name, "SG13_dev", params)
    if c is None:
        raise KitError(f"SG13_dev has no PCell {name!r}")
    return c


def place(top: db.Cell, child: db.Cell, x: float, y: float, rot: int = 0, mirror: bool = False) -> db.DBox:
    """Place child with its bounding box's lower-left corner at (x, y) um (after rotation by
    rot x 90 degrees); returns the placed bounding box."""
    t = db.DTrans(rot, mirror, db.DVector(0, 0))
    bb = child.dbbox().transformed(t)
    t = db.DTrans(rot, mirror, db.DVector(x - bb.left, y - bb.bottom))
    top.insert(db.DCellInstArray(child.cell_index(), t))
    return child.dbbox().transformed(t)


def box(top: db.Cell, lay: str, x1: float, y1: float, x2: float, y2: float) -> db.DBox:
    b = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layer(top.layout(), lay)).insert(b)
    return b


def label(top: db.Cell, metal: str, x: float, y: float, text: str) -> None:
    """A pin label on the metal's text purpose (the kit's LVS reads pins from these)."""
    top.shapes(layer(top.layout(), f"{metal}_text")).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def via_array(top: db.Cell, lower: str, upper: str, b: db.DBox) -> None:
    """Vias between two adjacent metals filling box b (um), both metals drawn over it."""
    cut = VIAS[(lower, upper)]
    n_x = max(1, int((b.width() - 2 * VIA_ENC_UM + VIA_SPACE_UM) // (VIA_UM + VIA_SPACE_UM)))
    n_y = max(1, int((b.height() - 2 * VIA_ENC_UM + VIA_SPACE_UM) // (VIA_UM + VIA_SPACE_UM)))
    w_x = n_x * VIA_UM + (n_x - 1) * VIA_SPACE_UM
    w_y = n_y * VIA_UM + (n_y - 1) * VIA_SPACE_UM
    x0, y0 = b.center().x - w_x / 2, b.center().y - w_y / 2
    for i in range(n_x):
        for j in range(n_y):
            x, y = x0 + i * (VIA_UM + VIA_SPACE_UM), y0 + j * (VIA_UM + VIA_SPACE_UM)
            box(top, cut, x, y, x + VIA_UM, y + VIA_UM)
    box(top, lower, b.left, b.bottom, b.right, b.top)
    box(top, upper, b.left, b.bottom, b.right, b.top)


def contacts(top: db.Cell, b: db.DBox, pitch: float = 0.36) -> None:
    """A row/array of 0.16 um contacts centred in box b (Activ or GatPoly below, Metal1 above)."""
    n_x = max(1, int((b.width() - 0.14) // pitch) + 1) if b.width() >= 0.30 else 1
    n_y = max(1, int((b.height() - 0.14) // pitch) + 1) if b.height() >= 0.30 else 1
    x0 = b.center().x - ((n_x - 1) * pitch + CONT_UM) / 2
    y0 = b.center().y - ((n_y - 1) * pitch + CONT_UM) / 2
    for i in range(n_x):
        for j in range(n_y):
            box(top, "cont", x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + CONT_UM, y0 + j * pitch + CONT_UM)


def ring(top: db.Cell, inner: db.DBox, width: float = 0.36, kind: str = "p") -> db.DBox:
    """A closed tap ring around `inner` (um): Activ with pSD (kind 'p', substrate ring for VSS)
    or nSD in an n-well (kind 'n', for VDD), contacts at 0.36 um pitch, Metal1 over it.
    Returns the ring's outer box. Hand-drawn taps are plain shorts in the kit's LVS."""
    o = inner.enlarged(width, width)
    sides = [db.DBox(o.left, o.bottom, o.right, inner.bottom), db.DBox(o.left, inner.top, o.right, o.top),
             db.DBox(o.left, inner.bottom, inner.left, inner.top), db.DBox(inner.right, inner.bottom, o.right, inner.top)]
    ly = top.layout()
    reg = db.Region()
    for s in sides:
        reg.insert(s.to_itype(ly.dbu))
    reg.merge()
    top.shapes(layer(ly, "activ")).insert(reg)
    top.shapes(layer(ly, "m1")).insert(reg)
    implant = reg.sized(int(0.1 / ly.dbu))
    top.shapes(layer(ly, "psd" if kind == "p" else "nsd")).insert(implant)
    if kind == "n":
        top.shapes(layer(ly, "nwell")).insert(reg.sized(int(0.31 / ly.dbu)))
    for s in sides:
        contacts(top, s)
    return o


def write(ly: db.Layout, top: db.Cell, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    top.write(str(path))
    return path
