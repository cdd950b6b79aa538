"""The guard-ring check on small generated layouts and on the op-amp: a closed p+ ring
labelled vss, each of its sides (and each tap bar) contacted at the kit's 0.36 um pitch to
near its ends, around every gate, passes; the same ring with one gap, without its label,
without Metal1 on a side, with a device outside it, with one side or the op-amp's tap bar
left uncontacted, with one contact missing or moved just past the pitch, or with a contacted
run stopping just past the end limit fails. An unreadable, missing or empty GDS and a cell
not in the GDS fail the check (ok False), never pass."""
import random
import shutil

import klayout.db as db
import pytest

from relosc.layout import common
from relosc.signoff import flow, rings
from relosc.sizing import Design

INNER = db.DBox(-1.0, -1.0, 4.0, 3.0)       # the test cell's ring window (um)
SIDES = ("bottom", "top", "left", "right")


def _cell(tmp_path, gap=False, label=True, strip_m1=False, outside=False, name="t.gds"):
    ly = common.new_layout()
    top = ly.create_cell("t")
    dev = common.pcell(ly, "nmos", {"w": "2u", "l": "1u", "ng": "1"})
    bb = common.place(top, dev, 30.0 if outside else 0.0, 0.0)
    inner = INNER
    o = common.ring(top, inner)
    if gap:   # cut a 0.3 um slot through the ring's left side on every layer
        cut = db.Region(db.DBox(o.left - 0.5, 1.0, inner.left + 0.01, 1.3).to_itype(ly.dbu))
        for lay_name in ("activ", "psd", "m1", "cont"):
            lay = common.layer(ly, lay_name)
            reg = db.Region(top.shapes(lay)) - cut
            top.shapes(lay).clear()
            top.shapes(lay).insert(reg)
    if strip_m1:
        lay = common.layer(ly, "m1")
        reg = db.Region(top.shapes(lay)) - db.Region(db.DBox(o.left, o.bottom, o.right, inner.bottom).to_itype(ly.dbu))
        top.shapes(lay).clear()
        top.shapes(lay).insert(reg)
    if label:
        common.label(top, "m1", o.left + 0.18, 1.5, "vss")
    assert bb.width() > 0
    path = tmp_path / name
    top.write(str(path))
    return path


def _multi(tmp_path, one_outside: bool):
    """Three nmos in a row inside one ring window; with one_outside the third sits 20 um right
    of the ring instead (the ring, its contacts and label unchanged)."""
    ly = common.new_layout()
    top = ly.create_cell("t")
    dev = common.pcell(ly, "nmos", {"w": "2u", "l": "1u", "ng": "1"})
    boxes = [common.place(top, dev, x, 0.0) for x in (0.0, 3.0)]
    inner = db.DBox(-1.0, -1.0, 6.0 + boxes[0].width() + 1.0, boxes[0].top + 1.0)
    boxes.append(common.place(top, dev, inner.right + 20.0 if one_outside else 6.0, 0.0))
    o = common.ring(top, inner)
    common.label(top, "m1", o.left + 0.18, 1.5, "vss")
    path = tmp_path / f"multi-{'out' if one_outside else 'in'}.gds"
    top.write(str(path))
    return path


def _bands(o: db.DBox, h: db.DBox) -> dict:
    """The four side bands of a ring of outer box o around the window box h (um)."""
    return {"bottom": db.DBox(o.left, o.bottom, o.right, h.bottom), "top": db.DBox(o.left, h.top, o.right, o.top),
            "left": db.DBox(o.left, h.bottom, h.left, h.top), "right": db.DBox(h.right, h.bottom, o.right, h.top)}


def _edit(src, dst, cell, edit):
    """A copy of GDS src with edit(layout, top, cont_shapes) applied to the top cell's contacts."""
    ly = db.Layout()
    ly.read(str(src))
    top = ly.cell(cell)
    edit(ly, top, top.shapes(ly.layer(*common.L["cont"])))
    top.write(str(dst))
    return dst


def _in(shapes, box: db.DBox) -> list:
    """The contact shapes whose centre lies in box (um)."""
    return [s for s in shapes.each() if box.contains(s.dbbox().center())]


def _drop(boxes):
    def edit(ly, top, shapes):
        for b in boxes:
            for s in _in(shapes, b):
                shapes.erase(s)
    return edit


def _test_cell_band(side: str) -> db.DBox:
    return _bands(INNER.enlarged(0.36, 0.36), INNER)[side]


# ---------------------------------------------------------------- small generated cells
def test_closed_contacted_labelled_ring_passes(tmp_path):
    r = rings.check(_cell(tmp_path), "t")
    assert r["ok"], r["why"]


@pytest.mark.parametrize("fault,why", [({"gap": True}, "no closed p+ ring"), ({"label": False}, "no vss label"),
                                       ({"strip_m1": True}, "not covered by Metal1"),
                                       ({"outside": True}, "outside its windows")])
def test_a_ring_just_short_of_the_rule_fails(tmp_path, fault, why):
    r = rings.check(_cell(tmp_path, **fault), "t")
    assert not r["ok"] and why in r["why"], r["why"]


@pytest.mark.parametrize("side", SIDES)
def test_one_side_uncontacted_fails_naming_it(tmp_path, side):
    src = _cell(tmp_path)
    dst = _edit(src, tmp_path / f"no-{side}.gds", "t", _drop([_test_cell_band(side)]))
    r = rings.check(dst, "t")
    assert not r["ok"], r["why"]
    assert f"side {side}: no contact" in r["why"], r["why"]
    assert not any(f"side {s}" in r["why"] for s in SIDES if s != side), r["why"]


@pytest.mark.parametrize("side", SIDES)
def test_one_contact_missing_from_the_middle_of_a_side_fails(tmp_path, side):
    """One contact out of a side's row leaves a 0.72 um gap: twice the pitch."""
    band = _test_cell_band(side)

    def edit(ly, top, shapes):
        row = sorted(_in(shapes, band), key=lambda s: (s.dbbox().center().x, s.dbbox().center().y))
        shapes.erase(row[len(row) // 2])
    r = rings.check(_edit(_cell(tmp_path), tmp_path / "hole.gds", "t", edit), "t")
    assert not r["ok"] and f"side {side}: contacts 0.720 um apart" in r["why"], r["why"]


@pytest.mark.parametrize("shift_nm,ok", [(1, True), (2, False)])
def test_contact_pitch_limit_with_its_rounding(tmp_path, shift_nm, ok):
    """One contact of the left side moved up: a gap of 0.361 um passes (1 nm of rounding),
    0.362 um fails."""
    band = _test_cell_band("left")

    def edit(ly, top, shapes):
        row = sorted(_in(shapes, band), key=lambda s: s.dbbox().center().y)
        s = row[len(row) // 2]
        shapes.replace(s, s.box.moved(db.Vector(0, shift_nm)))
    r = rings.check(_edit(_cell(tmp_path), tmp_path / f"shift{shift_nm}.gds", "t", edit), "t")
    assert r["ok"] == ok, r["why"]
    if not ok:
        assert "side left: contacts 0.362 um apart" in r["why"], r["why"]


@pytest.mark.parametrize("start_um,ok", [(rings.END_UM, True), (rings.END_UM + 0.001, False)])
def test_contacted_run_end_limit(tmp_path, start_um, ok):
    """The left side's contacts redrawn at the 0.36 um pitch, the run starting start_um above
    the side's bottom end: at END_UM it passes, 1 nm further fails."""
    band = _test_cell_band("left")

    def edit(ly, top, shapes):
        for s in _in(shapes, band):
            shapes.erase(s)
        y = band.bottom + start_um
        while y + common.CONT_UM <= band.top - 0.14:
            x = band.center().x - common.CONT_UM / 2
            shapes.insert(db.DBox(x, y, x + common.CONT_UM, y + common.CONT_UM))
            y += 0.36
    r = rings.check(_edit(_cell(tmp_path), tmp_path / "end.gds", "t", edit), "t")
    assert r["ok"] == ok, r["why"]
    if not ok:
        assert "side left: contacted run stops 1.041" in r["why"], r["why"]


def test_several_gates_all_inside_pass_one_outside_fails(tmp_path):
    r = rings.check(_multi(tmp_path, one_outside=False), "t")
    assert r["ok"], r["why"]
    r = rings.check(_multi(tmp_path, one_outside=True), "t")
    assert not r["ok"] and "1 gate shape(s) outside its windows" in r["why"], r["why"]


# ---------------------------------------------------------------- unreadable inputs
def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(20000))
    r = rings.check(path, "t")
    assert r["ok"] is False and "unreadable GDS" in r["why"], r["why"]
    assert rings.main([str(path), "--cell", "t"]) == 1


@pytest.mark.parametrize("keep", [0.5, 0.98])
def test_truncated_gds_fails(tmp_path, capsys, keep):
    good = _cell(tmp_path)
    data = good.read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[:int(len(data) * keep)])
    r = rings.check(path, "t")
    assert r["ok"] is False and "unreadable GDS" in r["why"], r["why"]
    assert rings.main([str(path)]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_missing_and_empty_gds_fail(tmp_path, capsys):
    r = rings.check(tmp_path / "none.gds", "t")
    assert r["ok"] is False and "no such GDS file" in r["why"], r["why"]
    (tmp_path / "empty.gds").write_bytes(b"")
    r = rings.check(tmp_path / "empty.gds", "t")
    assert r["ok"] is False and "empty file" in r["why"], r["why"]
    assert rings.main([str(tmp_path / "none.gds")]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_cell_not_in_gds_fails(tmp_path):
    r = rings.check(_cell(tmp_path), "nosuchcell")
    assert r["ok"] is False and "no cell nosuchcell" in r["why"], r["why"]


# ---------------------------------------------------------------- the op-amp
@pytest.fixture(scope="module")
def opamp(tmp_path_factory):
    """The op-amp's GDS and its ring's geometry (um): outer box, window box (all its windows)
    and the lowest tap bar's box."""
    out = tmp_path_factory.mktemp("ring-opamp")
    gds, _ = flow.build("opamp", Design(), out, tag="ringtest")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("opamp")
    reg = lambda n: db.Region(top.begin_shapes_rec(ly.layer(*common.L[n]))).merged()  # noqa: E731
    ring = [p for p in (reg("activ") & reg("psd")).each() if p.holes()]
    assert len(ring) == 1, ring
    holes = sorted((db.Polygon(list(ring[0].each_point_hole(h))).bbox() for h in range(ring[0].holes())),
                   key=lambda b: b.bottom)
    assert len(holes) >= 2, holes    # the tap bars split the window (one between nmos rows and n-well)
    o, lo, hi = (b.to_dtype(ly.dbu) for b in (ring[0].bbox(), holes[0], holes[1]))
    window = db.DBox()
    for h in holes:
        window += h.to_dtype(ly.dbu)
    return {"gds": gds, "outer": o, "window": window, "bar": db.DBox(lo.left, lo.top, lo.right, hi.bottom)}


def test_opamp_ring_passes(opamp):
    r = rings.check(opamp["gds"], "opamp")
    assert r["ok"], r["why"]


def test_opamp_tap_bar_uncontacted_fails(opamp, tmp_path):
    src = shutil.copy(opamp["gds"], tmp_path / "src.gds")
    dst = _edit(src, tmp_path / "nobar.gds", "opamp", _drop([opamp["bar"]]))
    r = rings.check(dst, "opamp")
    y = opamp["bar"].center().y
    assert not r["ok"] and f"bar at y={y:.3f} um: no contact" in r["why"], r["why"]
    assert "side" not in r["why"], r["why"]


def test_opamp_contacted_on_its_bottom_side_and_bar_only_fails(opamp, tmp_path):
    """The weakness found: 335 of 764 contacts left (bottom side and tap bar) passed the
    whole-ring count."""
    src = shutil.copy(opamp["gds"], tmp_path / "src.gds")
    b = _bands(opamp["outer"], opamp["window"])
    dst = _edit(src, tmp_path / "bottom-only.gds", "opamp", _drop([b["top"], b["left"], b["right"]]))
    r = rings.check(dst, "opamp")
    assert not r["ok"], r["why"]
    for side in ("top", "left", "right"):
        assert f"side {side}: no contact" in r["why"], r["why"]
    assert "side bottom" not in r["why"] and "bar at" not in r["why"], r["why"]
