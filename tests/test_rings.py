"""The guard-ring check on small generated layouts: a closed, contacted p+ ring labelled vss
around an nmos passes; the same ring with one gap, without its label, without Metal1 on a
side, or with the device outside it fails."""
import klayout.db as db
import pytest

from relosc.layout import common
from relosc.signoff import rings


def _cell(tmp_path, gap=False, label=True, strip_m1=False, outside=False):
    ly = common.new_layout()
    top = ly.create_cell("t")
    dev = common.pcell(ly, "nmos", {"w": "2u", "l": "1u", "ng": "1"})
    bb = common.place(top, dev, 30.0 if outside else 0.0, 0.0)
    inner = db.DBox(-1.0, -1.0, 4.0, 3.0)
    o = common.ring(top, inner)
    if gap:   # cut a 0.3 um slot through the ring's left side on every layer
        cut = db.Region(db.DBox(o.left - 0.5, 1.0, inner.left + 0.01, 1.3).to_itype(ly.dbu))
        for name in ("activ", "psd", "m1", "cont"):
            lay = common.layer(ly, name)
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
    path = tmp_path / "t.gds"
    top.write(str(path))
    return path


def test_closed_contacted_labelled_ring_passes(tmp_path):
    r = rings.check(_cell(tmp_path), "t")
    assert r["ok"], r["why"]


@pytest.mark.parametrize("fault,why", [({"gap": True}, "no closed p+ ring"), ({"label": False}, "no vss label"),
                                       ({"strip_m1": True}, "not covered by Metal1"),
                                       ({"outside": True}, "outside its windows")])
def test_a_ring_just_short_of_the_rule_fails(tmp_path, fault, why):
    r = rings.check(_cell(tmp_path, **fault), "t")
    assert not r["ok"] and why in r["why"], r["why"]
