"""Layout of the two-stage op-amp (relosc.blocks.opamp) from the kit's SG13_dev PCells.

Placement plan (bottom to top, x from 0 to the right):
  row A (nmos): input pair min1/min2 as single-finger PCells, common centroid
                D (A B B A)^n D (D: dummy; n = fingers per device / 2, 4 + 4 today), never split
  nmos groups, each starting a row of its own, its devices left to right; a row is filled up to
  ROW_MAX_UM and a device whose fingers do not fit goes on in the next row (more PCells):
                tails:    mt1, mtc1 (PHI1 copy, cascode on ncas), mt2, mts, mtc2 (PHI2 copy, switch,
                          cascode on ncas2)
                sink 1:   ms1, msc1 (PHI1 copy, cascode on ncas), msn
                sink 2:   ms2, mss, msc2 (PHI2 copy, switch, cascode on ncas2): three rows today
  substrate tap bars (join the guard ring's sides): between two nmos rows wherever the rows would
                otherwise stand more than WINDOW_MAX_UM between two ties (LU.b: every N+ Activ within
                20 um of a pSD tie; one such bar today), and between the nmos rows and the n-well
  row P (pmos, one NWell with an n-tap ring): msp, mirror load D A B B A D, mo (then the PHI2 load
                legs mld1f/mld2f and their switches mls1/mls2, when relosc.sizing gives them a width)
  channel:      one Metal3 vertical per net that leaves its row or joins a cap (right of the rows)
  guard ring:   substrate ring (Activ + pSD + Cont + Metal1, vss) around rows and channel
  caps:         cnb2, cnc2, cc, csoft in a column right of the ring, plates brought down to
                Metal4 by via stacks, Metal4 to the channel.
Each row: gate nets on Metal2 tracks below it (poly bar + contacts + Metal1 stub per
device), source/drain nets on Metal2 tracks above it (Metal1 strips extended up).

Every size comes from relosc.sizing.devices(d): the finger count and width of each device, so
its rows, bars and channel follow when the sizes change. Widths split into fingers on the
10 nm grid whose sum is the schematic's w exactly (split_w), drawn as PCells of equal-width
fingers: the kit's LVS combines the parallel pieces (same L, same nets) back into one device
whose gate count is the schematic's ng.
Dummies are in `schematic(d)` too and are compared by LVS: gate and bulk on the rail,
drain = source = a signal net (nmos: `tail`, the pair's common source; pmos: `d1`), so the
kit's LVS deck keeps them (it purges only devices with all terminals on one net).

Helpers that common.py lacks are here: `split_w`, `Unit`, `Dev`, `pack`, `Row`, `_cap`.
All coordinates in um.
"""
import sys
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import klayout.db as db

from relosc import sizing
from relosc.blocks import opamp as opamp_block
from relosc.blocks.cell import Cell
from relosc.blocks.top import cdl_text
from relosc.layout import common as C
from relosc.sizing import Design

CELL = "opamp"
PINS = list(opamp_block.opamp().ports)    # the block's interface, in the order a parent instantiates it
PIN_DIRS = {"inp": "I", "inm": "I", "out": "O", "phi2b": "I", "nbias": "I", "ncas": "I", "nbias2": "I",
            "ncas2": "I", "vdd": "B", "vss": "B"}

UNIT_GAP_UM = 1.0           # Activ to Activ between PCell instances in a row
TRACK_W_UM = 0.30           # Metal2 track width
TRACK_PITCH_UM = 0.70
PAD_UM = 0.30               # Metal1 / Metal2 landing pad of a Via1 / Via2
POLY_BAR_H_UM = 0.44        # gate poly bar below the fingers
CHANNEL_PITCH_UM = 0.80
CH_W_UM = 0.30              # Metal3 channel vertical width
RING_W_UM = 0.36
CAP_GAP_UM = 3.0
ROW_GAP_UM = 1.2            # between two rows (upper track band to lower track band)
ROW_MAX_UM = 48.0           # a group's row is filled up to this width (the pair row, 36 um today, is never split)
WINDOW_MAX_UM = 38.0        # nmos rows between two ties (inner edges) at most this tall: every N+ Activ
                            # within 19 um of the ring or a tap bar (LU.b: 20 um)
# channel order, left to right: these first, these last (o1 and out side by side at the right),
# any other net that leaves its row between them in the order the rows meet it
CH_FIRST = ("vss", "nbias", "ncas", "nbias2", "ncas2", "phi2b", "phi2l", "tail")
CH_LAST = ("d1", "o1", "out")


def _um(x_m: float) -> float:
    return round(x_m * 1e6, 4)


def split_w(w_um: float, n: int) -> list[float]:
    """n finger widths on the 10 nm grid summing exactly to w_um (the wider ones last)."""
    cents = round(w_um * 100)
    base, r = divmod(cents, n)
    return [base / 100] * (n - r) + [(base + 1) / 100] * r


@dataclass
class Unit:
    """One PCell instance: ng fingers of width wf (um), strips' nets left to right, gate net."""
    name: str
    kind: str          # nmos / pmos
    wf: float
    l: float
    ng: int
    strips: list
    gate: str


@dataclass
class Dev:
    """A device of the schematic to draw: its finger widths (um, split_w of its w and ng), L,
    source and drain nets (strips s d s d ... in each PCell), gate net. `pack` cuts it into
    PCells of equal-width fingers."""
    name: str
    kind: str
    widths: list
    l: float
    s: str
    d: str
    gate: str


def _dev(name: str, kind: str, dev: dict, s: str, dn: str, g: str) -> Dev:
    return Dev(name, kind, split_w(_um(dev["w"]), dev["ng"]), _um(dev["l"]), s, dn, g)


def _even(ng: int) -> int:
    """Fingers per device of a matched pair, as sizing gives them (sizing._fingers_matched):
    the A B B A pattern needs an even count, and the layout draws the netlist's fingers."""
    if ng % 2:
        raise ValueError(f"a common-centroid pair needs an even finger count from relosc.sizing, got {ng}")
    return ng


def _cc_row(kind: str, w_a: list, w_b: list, l: float, side_a: tuple, side_b: tuple, dummy: tuple,
            dummies: list) -> list[Unit]:
    """A row D (A B B A)^n D of a matched pair's fingers, n = len(w_b) / 2: side_x = (name,
    strips, gate) with finger widths w_x; the dummies (dummy = (name prefix, strips, gate), as
    wide as side B's first finger) are also appended to `dummies`."""
    row, ai, bi = [], 0, 0
    for k, c in enumerate("D" + "ABBA" * (len(w_b) // 2) + "D"):
        if c == "D":
            u = Unit(f"{dummy[0]}{k}", kind, w_b[0], l, 1, dummy[1], dummy[2])
            dummies.append(u)
        elif c == "A":
            u = Unit(f"{side_a[0]}_{ai}", kind, w_a[ai], l, 1, side_a[1], side_a[2])
            ai += 1
        else:
            u = Unit(f"{side_b[0]}_{bi}", kind, w_b[bi], l, 1, side_b[1], side_b[2])
            bi += 1
        row.append(u)
    return row


def plan(d: Design) -> dict:
    """The groups of devices (bottom to top; each group a list of items, an item a Dev or a
    block of Units kept in one row) from the sizing table; dummies listed separately."""
    o = sizing.devices(d)["opamp"]
    pair_w = split_w(_um(o["min"]["w"]), _even(o["min"]["ng"]))
    a_w = [pair_w[0], pair_w[-1]] + pair_w[1:-1] if len(pair_w) > 2 else list(pair_w)
    dummies: list[Unit] = []
    pair = _cc_row("nmos", a_w, list(pair_w), _um(o["min"]["l"]), ("min1", ["tail", "d1"], "inm"),
                   ("min2", ["tail", "o1"], "inp"), ("mdn", ["tail", "tail"], "vss"), dummies)
    n = "nmos"
    tails = [_dev("mt1", n, o["mt1"], "vss", "tc1", "nbias"), _dev("mtc1", n, o["mtc1"], "tc1", "tail", "ncas"),
             _dev("mt2", n, o["mt2"], "vss", "t2", "nbias2"), _dev("mts", n, o["mts"], "t2", "tc2", "phi2l"),
             _dev("mtc2", n, o["mtc2"], "tc2", "tail", "ncas2")]
    sink1 = [_dev("ms1", n, o["ms1"], "vss", "sc1", "nbias"), _dev("msc1", n, o["msc1"], "sc1", "out", "ncas"),
             _dev("msn", n, o["soft_n"], "phi2l", "vss", "phi2b")]
    sink2 = [_dev("ms2", n, o["ms2"], "vss", "s2", "nbias2"), _dev("mss", n, o["mss"], "s2", "sc2", "phi2l"),
             _dev("msc2", n, o["msc2"], "sc2", "out", "ncas2")]
    load_w = split_w(_um(o["mld"]["w"]), _even(o["mld"]["ng"]))
    load = _cc_row("pmos", load_w, load_w, _um(o["mld"]["l"]), ("mld1", ["vdd", "d1"], "d1"),
                   ("mld2", ["vdd", "o1"], "d1"), ("mdp", ["d1", "d1"], "vdd"), dummies)
    p = "pmos"
    prow = [_dev("msp", p, o["soft_p"], "vdd", "phi2l", "phi2b"), load, _dev("mo", p, o["mo"], "vdd", "out", "o1")]
    if o["mld2"]["w"] > 0:   # the block's PHI2 load legs, drawn when sizing gives them a width
        prow += [_dev("mld1f", p, o["mld2"], "sl1", "d1", "d1"), _dev("mls1", p, o["mlds"], "vdd", "sl1", "phi2b"),
                 _dev("mld2f", p, o["mld2"], "sl2", "o1", "d1"), _dev("mls2", p, o["mlds"], "vdd", "sl2", "phi2b")]
    caps = [("cnb2", o["c_nbias2"], "nbias2", "vss"), ("cnc2", o["c_ncas2"], "ncas2", "vss"),
            ("cc", o["cc"], "o1", "out"), ("csoft", o["c_soft"], "phi2l", "vss")]
    return {"nmos": [[pair], tails, sink1, sink2], "pmos": [prow], "dummies": dummies, "caps": caps}


@lru_cache(maxsize=None)
def _activ(kind: str, wf: float, l: float, ng: int) -> tuple[float, float]:
    """(width, height) of the Activ of a PCell of ng fingers of width wf (um), measured on a
    scratch layout."""
    ly = _scratch()
    c = C.pcell(ly, kind, {"w": C.um(wf * ng * 1e-6), "l": C.um(l * 1e-6), "ng": str(ng)})
    a = db.DBox()
    for b in _shapes(c, "activ"):
        a += b
    return round(a.width(), 4), round(a.height(), 4)


@lru_cache(maxsize=1)
def _scratch() -> db.Layout:
    return C.new_layout()


def _units_w(units: list) -> float:
    return sum(_activ(u.kind, u.wf, u.l, u.ng)[0] for u in units) + UNIT_GAP_UM * (len(units) - 1)


def _piece(dev: Dev, k: int, wf: float, ng: int) -> Unit:
    """PCell k of a Dev: ng fingers of width wf, strips s d s d ... from the left."""
    return Unit(f"{dev.name}_{k}", dev.kind, wf, dev.l, ng, [dev.s if j % 2 == 0 else dev.d for j in range(ng + 1)],
                dev.gate)


def pack(groups: list) -> list[list[Unit]]:
    """Rows of PCell units from groups of items (see plan): every group starts a row; a block
    goes whole into the current row, or into the next one if it does not fit; a Dev's fingers
    fill the row up to ROW_MAX_UM (runs of equal width, one PCell each) and go on in the next
    row (an empty row takes at least one finger)."""
    rows: list[list[Unit]] = []
    for group in groups:
        row: list[Unit] = []
        for item in group:
            if isinstance(item, list):
                if row and _units_w(row + item) > ROW_MAX_UM:
                    rows.append(row)
                    row = []
                row += item
                continue
            left, k = list(item.widths), 0
            while left:
                wf = left[0]
                ng = next((i for i, w in enumerate(left) if w != wf), len(left))   # the run of width wf
                while ng > 1 and _units_w(row + [_piece(item, k, wf, ng)]) > ROW_MAX_UM:
                    ng -= 1
                if row and _units_w(row + [_piece(item, k, wf, ng)]) > ROW_MAX_UM:
                    rows.append(row)        # not one finger more fits: the next row
                    row = []
                    continue
                row.append(_piece(item, k, wf, ng))
                left, k = left[ng:], k + 1
        rows.append(row)
    return rows


# ---------------------------------------------------------------- schematic
# The dummies are drawn with gate and bulk on their rail and drain = source = a signal
# net (nmos `tail`, pmos `d1`). The kit's LVS deck drops from the *layout* netlist every
# device whose terminals are all on one net (rule_decks/rfmos_model_mapping.lvs,
# `target_netlist.purge_devices`), but not from the schematic: rail-tied dummies (all four
# terminals on the rail) could never be compared. Tied like this they stay in both
# netlists and are compared like any other device.
def schematic(d: Design = Design()) -> Cell:
    """The op-amp's Cell from the block generator (a fresh copy, the cached one is not
    touched) with the dummies as drawn."""
    c = opamp_block.opamp.__wrapped__(d)
    for u in plan(d)["dummies"]:
        dev = {"w": u.wf * u.ng * 1e-6, "l": u.l * 1e-6, "ng": u.ng}
        sd = u.strips[0]
        if u.kind == "nmos":
            c.nmos(u.name, dev, sd, u.gate, sd, "vss")
        else:
            c.pmos(u.name, dev, sd, u.gate, sd, "vdd")
    return c


def cdl(d: Design = Design()) -> str:
    return cdl_text(schematic(d), dirs=PIN_DIRS)


# ---------------------------------------------------------------- geometry helpers
def _shapes(cell: db.Cell, lay: str) -> list[db.DBox]:
    ly = cell.layout()
    out = []
    for s in cell.shapes(C.layer(ly, lay)).each():
        b = s.dbbox()
        if b not in out:
            out.append(b)
    return out


def _fit(w: float, r_want: float = 0.30) -> float:
    """w grown so that common.contacts() leaves >= 0.14 um of the box around its contact
    row: (w - 0.14) mod 0.36 = r_want (a bare fit can put a contact 0.01 outside)."""
    r = (w - 0.14) % 0.36
    return round(w + (r_want - r) % 0.36, 3)


def _fit_box(b: db.DBox) -> db.DBox:
    """b grown to the right and up so that both its sides suit common.contacts()."""
    return db.DBox(b.left, b.bottom, b.left + _fit(b.width()), b.bottom + _fit(b.height()))


def _via1(top: db.Cell, x: float, y: float) -> None:
    h = PAD_UM / 2
    C.via_array(top, "m1", "m2", db.DBox(x - h, y - h, x + h, y + h))


def _via2(top: db.Cell, x: float, y: float) -> None:
    h = PAD_UM / 2
    C.via_array(top, "m2", "m3", db.DBox(x - h, y - h, x + h, y + h))


@dataclass
class Row:
    """A placed row: tracks {net: (y, [xmin, xmax])} above (s/d) and below (gates)."""
    units: list
    y0: float                                   # bottom of the row's lower track band
    kind: str
    tracks: dict = field(default_factory=dict)  # (band, net) -> [y, xmin, xmax]
    dev_box: db.DBox = None                     # union of the PCells' boxes
    psd_box: db.DBox = None
    top_y: float = 0.0                          # top of the upper track band
    poly: list = field(default_factory=list)    # gate poly bars


def _row_nets(units: list) -> tuple[list, list]:
    """(gate nets, source/drain nets) of a row, each in the order the row meets them."""
    return (list(dict.fromkeys(u.gate for u in units)), list(dict.fromkeys(n for u in units for n in u.strips)))


def _dev_offset(n_gates: int) -> float:
    """From a row's bottom to its devices' Activ: gate tracks, then the poly bar zone."""
    return (n_gates - 1) * TRACK_PITCH_UM + PAD_UM + 0.45 + POLY_BAR_H_UM + 0.18 + 0.2


def row_height(units: list) -> float:
    """Height of a row as draw_row draws it (lower track band to the top of the upper one)."""
    gates, sds = _row_nets(units)
    act_h = max(_activ(u.kind, u.wf, u.l, u.ng)[1] for u in units)
    return _dev_offset(len(gates)) + act_h + 0.6 + PAD_UM + (len(sds) - 1) * TRACK_PITCH_UM


def draw_row(top: db.Cell, units: list, x0: float, y0: float) -> Row:
    ly = top.layout()
    cells = [C.pcell(ly, u.kind, {"w": C.um(u.wf * u.ng * 1e-6), "l": C.um(u.l * 1e-6), "ng": str(u.ng)})
             for u in units]
    gates, sds = _row_nets(units)
    row = Row(units, y0, units[0].kind)
    # lower band: gate tracks, then the poly bar zone, then the devices
    y_track_lo = {n: y0 + PAD_UM / 2 + (len(gates) - 1 - k) * TRACK_PITCH_UM for k, n in enumerate(gates)}
    y_dev = y0 + _dev_offset(len(gates))
    x = x0
    lo_x: dict = {n: [] for n in gates}
    hi_x: dict = {n: [] for n in sds}
    boxes = db.DBox()
    pads_hi = []      # (x, net)
    act_top = y_dev
    for u, c in zip(units, cells):
        act = db.DBox()
        for b in _shapes(c, "activ"):
            act += b
        t = db.DTrans(db.DVector(x - act.left, y_dev - act.bottom))
        top.insert(db.DCellInstArray(c.cell_index(), t))
        boxes += c.dbbox().transformed(t)
        act_top = max(act_top, act.transformed(t).top)
        # gate poly bar with contacts and a Metal1 stub down to the gate track
        polys = [b.transformed(t) for b in _shapes(c, "gatpoly")]
        pl, pr = min(p.left for p in polys), max(p.right for p in polys)
        pb = min(p.bottom for p in polys)
        cx = (pl + pr) / 2
        half = max((pr - pl) / 2, 0.25)
        bar = C.box(top, "gatpoly", cx - half, pb - POLY_BAR_H_UM, cx + half, pb)
        row.poly.append(bar)
        cont_row = db.DBox(bar.left + 0.09, bar.bottom + 0.07, bar.right - 0.09, bar.top - 0.07)
        C.contacts(top, cont_row)
        C.box(top, "m1", bar.left + 0.02, bar.bottom + 0.06, bar.right - 0.02, bar.top - 0.08)
        yg = y_track_lo[u.gate]
        C.box(top, "m1", cx - PAD_UM / 2, yg - PAD_UM / 2, cx + PAD_UM / 2, bar.bottom + 0.1)
        _via1(top, cx, yg)
        lo_x[u.gate].append(cx)
        # source/drain strips (Metal1 of the PCell), left to right
        strips = sorted((b.transformed(t) for b in _shapes(c, "m1")), key=lambda b: b.left)
        if len(strips) != len(u.strips):
            raise RuntimeError(f"{u.name}: {len(strips)} Metal1 strips in the PCell, {len(u.strips)} nets planned")
        for b, n in zip(strips, u.strips):
            pads_hi.append((b, n))
        x = act.transformed(t).right + UNIT_GAP_UM
    y_track_hi = {n: act_top + 0.6 + PAD_UM / 2 + k * TRACK_PITCH_UM for k, n in enumerate(sds)}
    for b, n in pads_hi:
        xc = b.center().x
        yt = y_track_hi[n]
        C.box(top, "m1", b.left, b.bottom, b.right, yt)
        _via1(top, xc, yt)
        hi_x[n].append(xc)
    for n in gates:
        row.tracks[("lo", n)] = [y_track_lo[n], min(lo_x[n]) - PAD_UM / 2, max(lo_x[n]) + PAD_UM / 2]
    for n in sds:
        row.tracks[("hi", n)] = [y_track_hi[n], min(hi_x[n]) - PAD_UM / 2, max(hi_x[n]) + PAD_UM / 2]
    row.dev_box = boxes
    row.top_y = max(y_track_hi.values()) + PAD_UM / 2
    if row.kind == "pmos":
        bars_bottom = min(p.bottom for p in row.poly)
        row.psd_box = db.DBox(boxes.left + 0.13, bars_bottom - 0.1, boxes.right - 0.13, act_top + 0.3)
        C.box(top, "psd", row.psd_box.left, row.psd_box.bottom, row.psd_box.right, row.psd_box.top)
    return row


def draw_tracks(top: db.Cell, row: Row) -> None:
    for (band, n), (y, x1, x2) in row.tracks.items():
        C.box(top, "m2", x1, y - TRACK_W_UM / 2, x2, y + TRACK_W_UM / 2)


def _cap(top: db.Cell, dev: dict, x: float, y: float) -> dict:
    """A cmim with its MIM's lower-left at (x, y); the bottom plate (Metal5) and the top
    plate (TopMetal1) brought to Metal4 pads left of the unit. Returns the pad centres."""
    ly = top.layout()
    w, l = _um(dev["w"]), _um(dev["l"])
    c = C.pcell(ly, "cmim", {"w": C.um(w * 1e-6), "l": C.um(l * 1e-6)})
    top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DVector(x, y))))
    # bottom plate tab (Metal5) at the lower left
    yb = y + 1.0
    C.box(top, "m5", x - 2.6, yb - 0.5, x - 0.5, yb + 0.5)
    vs = C.pcell(ly, "via_stack", {"b_layer": "Metal4", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2})
    xb = x - 1.9
    top.insert(db.DCellInstArray(vs.cell_index(), db.DTrans(db.DVector(xb, yb))))
    # top plate tab (TopMetal1) at the upper left, over a separate Metal5 island
    yt = y + l - 1.3
    C.box(top, "tm1", x - 4.0, yt - 1.0, x + 1.5, yt + 1.0)
    vt = C.pcell(ly, "via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                                   "vt1_columns": 1, "vt1_rows": 1})
    xt = x - 3.0
    top.insert(db.DCellInstArray(vt.cell_index(), db.DTrans(db.DVector(xt, yt))))
    return {"bot": (xb, yb), "top": (xt, yt), "box": db.DBox(x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)}


# ---------------------------------------------------------------- the op-amp
def draw(d: Design = Design()) -> db.Layout:
    ly = C.new_layout()
    top = ly.create_cell(CELL)
    p = plan(d)
    # nmos rows, bottom to top; a tap bar wherever the next row would make its window too tall
    rows: list[Row] = []
    bars: list[float] = []                             # bottom y of each tap bar
    y, win_bottom = 0.0, -1.0                          # win_bottom: inner edge of the tie below
    for units in pack(p["nmos"]):
        if rows and y + row_height(units) + 1.0 - win_bottom > WINDOW_MAX_UM:
            bars.append(rows[-1].top_y + 1.0)
            win_bottom = bars[-1] + RING_W_UM
            y = win_bottom + 1.0
        rows.append(draw_row(top, units, 0.0, y))
        y = rows[-1].top_y + ROW_GAP_UM
    row_a = rows[0]                                    # the input pair's row
    bar_y = rows[-1].top_y + 1.0                       # substrate tap bar between nmos and pmos
    bars.append(bar_y)
    nring_in_bottom = bar_y + RING_W_UM + 1.0 + 0.31 + RING_W_UM   # inside the n-tap ring
    prows: list[Row] = []
    y = nring_in_bottom + 0.5
    for units in pack(p["pmos"]):
        prows.append(draw_row(top, units, 0.0, y))
        y = prows[-1].top_y + ROW_GAP_UM
    rows += prows
    # n-well: an n-tap ring (vdd) around the pmos rows, one NWell box over ring and rows
    p_tracks = [t for r in prows for t in r.tracks.values()]
    p_in = _fit_box(db.DBox(min(min(r.dev_box.left for r in prows), min(t[1] for t in p_tracks)) - 0.7,
                            nring_in_bottom,
                            max(max(r.dev_box.right for r in prows), max(t[2] for t in p_tracks)) + 0.7,
                            prows[-1].top_y + 0.5))
    n_out = C.ring(top, p_in, RING_W_UM, "n")
    nwell = n_out.enlarged(0.31, 0.31)
    C.box(top, "nwell", nwell.left, nwell.bottom, nwell.right, nwell.top)
    # channel of Metal3 verticals, right of everything drawn so far: every net on tracks of
    # more than one row or band (but the rails, tied by their rings), and every cap's net
    right = max(max(r.dev_box.right for r in rows), nwell.right,
                max(t[2] for r in rows for t in r.tracks.values()))
    where: dict = {}
    for k, r in enumerate(rows):
        for band, n in r.tracks:
            where.setdefault(n, set()).add((k, band))
    cap_nets = [n for cap in p["caps"] for n in cap[2:]]
    met = list(dict.fromkeys(list(where) + cap_nets))
    ch_set = {n for n, s in where.items() if len(s) > 1 and n not in ("vdd", "vss")} | set(cap_nets)
    ch_nets = sorted(ch_set, key=lambda n: (0, CH_FIRST.index(n)) if n in CH_FIRST else
                     (2, CH_LAST.index(n)) if n in CH_LAST else (1, met.index(n)))
    ch_x = {n: right + 1.2 + CH_W_UM / 2 + k * CHANNEL_PITCH_UM for k, n in enumerate(ch_nets)}
    ch_right = max(ch_x.values()) + CH_W_UM / 2
    # substrate guard ring around rows, n-well and channel
    s_in = _fit_box(db.DBox(min(-1.0, nwell.left - 1.0), -1.0, ch_right + 1.0, nwell.top + 1.0))
    s_out = s_in.enlarged(RING_W_UM, RING_W_UM)
    # tracks: extend to their net's channel vertical / to the ring that ties them
    for r in rows:
        for (band, n), t in r.tracks.items():
            if n == "vss":
                t[2] = s_in.right + RING_W_UM / 2 + PAD_UM / 2
                _via1(top, s_in.right + RING_W_UM / 2, t[0])
            elif n == "vdd":
                t[2] = p_in.right + RING_W_UM / 2 + PAD_UM / 2
                _via1(top, p_in.right + RING_W_UM / 2, t[0])
            if n in ch_x:
                t[2] = max(t[2], ch_x[n] + PAD_UM / 2)
                _via2(top, ch_x[n], t[0])
        draw_tracks(top, r)
    # caps in a column right of the ring
    cap_x = s_out.right + 5.0
    y = s_out.bottom + 0.6
    ch_span = {n: [] for n in ch_nets}
    for r in rows:
        for (band, n), t in r.tracks.items():
            if n in ch_span:
                ch_span[n].append(t[0])
    cap_boxes = []
    for name, dev, n_top, n_bot in p["caps"]:
        cp = _cap(top, dev, cap_x, y)
        cap_boxes.append(cp["box"])
        for (xp, yp), n in ((cp["bot"], n_bot), (cp["top"], n_top)):
            C.box(top, "m4", ch_x[n] - PAD_UM / 2, yp - 0.25, xp, yp + 0.25)
            C.via_array(top, "m3", "m4", db.DBox(ch_x[n] - PAD_UM / 2, yp - PAD_UM / 2,
                                                   ch_x[n] + PAD_UM / 2, yp + PAD_UM / 2))
            ch_span[n].append(yp)
        y = cp["box"].top + CAP_GAP_UM + 0.6
    for n, ys in ch_span.items():
        if len(ys) > 1:
            C.box(top, "m3", ch_x[n] - CH_W_UM / 2, min(ys) - PAD_UM / 2, ch_x[n] + CH_W_UM / 2, max(ys) + PAD_UM / 2)
    # tap bars across the ring: between nmos windows, and between the nmos rows and the n-well
    for by in bars:
        bar = C.box(top, "activ", s_in.left, by, s_in.right, by + RING_W_UM)
        C.box(top, "m1", bar.left, bar.bottom, bar.right, bar.top)
        C.box(top, "psd", bar.left - 0.1, bar.bottom - 0.1, bar.right + 0.1, bar.top + 0.1)
        C.contacts(top, db.DBox(bar.left + 0.5, bar.bottom, bar.left + 0.5 + _fit(bar.width() - 1.4), bar.top))
    C.ring(top, s_in, RING_W_UM, "p")
    C.label(top, "m1", s_out.left + RING_W_UM / 2, s_out.bottom + RING_W_UM / 2, "vss")
    # pin labels on the Metal2 tracks (vss: on the ring's Metal1, above)
    done = set()
    for r in rows:
        for (band, n), (yt, x1, x2) in r.tracks.items():
            if n in PINS and n not in done and n != "vss":
                C.label(top, "m2", x1 + 0.15, yt, n)
                done.add(n)
    return ly


def write_gds(d: Design = Design(), path: Path | None = None) -> Path:
    ly = draw(d)
    path = Path(path) if path else C.BUILD / "opamp.gds"
    return C.write(ly, ly.cell(CELL), path)


def main() -> int:
    gds = write_gds()
    cdl_path = C.BUILD / "opamp.cdl"
    cdl_path.write_text(cdl())
    ly = db.Layout()
    ly.read(str(gds))
    print(gds, cdl_path, "bbox um:", ly.top_cell().dbbox())
    return 0


if __name__ == "__main__":
    sys.exit(main())
