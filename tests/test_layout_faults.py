"""Planted layout faults, each made by a layout generator parameter (never a copied GDS),
each caught by its gate; and each gate's just-past-limit case: one DRC violation fails
(and the same shape at the rule's minimum passes), a 1 % W change fails LVS, a missing pin
label fails the pin check."""
import re

import klayout.db as db
import pytest

from relosc.layout import common
from relosc.signoff import flow, pins, rings
from relosc.sizing import Design

OUT = common.BUILD / "faults"


def test_rppd_leg_opened_fails_lvs():
    gds, cdl = flow.build("rref", Design(), OUT, tag="open", open_joint=10)
    r = flow.run_lvs("rref", gds, cdl, "open")
    assert not r["match"], "the opened rppd leg still matches its schematic"


def test_poly_spacing_cut_fails_drc():
    """A GatPoly stub 0.17 um from a gate (Gat.b: 0.18 um): exactly one violation fails the
    gate; at 0.18 um the same stub is clean."""
    gds, _ = flow.build("opamp", Design(), OUT, tag="polycut", poly_gap_um=0.17)
    r = flow.run_drc("opamp", gds, "polycut")
    assert r["counts"] == {"Gat.b": 1}, f"expected one Gat.b violation: {r['counts']}"
    gds, _ = flow.build("opamp", Design(), OUT, tag="polyok", poly_gap_um=0.18)
    assert flow.run_drc("opamp", gds, "polyok")["total"] == 0


def test_guard_ring_deleted_fails_ring_check():
    gds, _ = flow.build("opamp", Design(), OUT, tag="noring", no_ring=True)
    r = rings.check(gds, "opamp")
    assert not r["ok"], r["why"]


def test_layout_short_fails_lvs():
    gds, cdl = flow.build("opamp", Design(), OUT, tag="short", short=True)
    assert not flow.run_lvs("opamp", gds, cdl, "short")["match"]


def test_one_percent_w_change_fails_lvs(tmp_path):
    gds, cdl = flow.build("opamp", Design(), OUT, tag="w1pct")
    text = cdl.read_text()
    m = re.search(r"^(M\S+ .*? w=)([\d.]+)u", text, flags=re.M)
    assert m, "no MOS line in the op-amp CDL"
    wider = text[:m.start(2)] + f"{float(m.group(2)) * 1.01:.4f}" + text[m.end(2):]
    bad = tmp_path / "opamp.cdl"
    bad.write_text(wider)
    assert not flow.run_lvs("opamp", gds, bad, "w1pct")["match"]


def test_missing_pin_label_fails_the_pin_check(tmp_path):
    gds, cdl = flow.build("rref", Design(), OUT, tag="nolabel")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    gone = 0
    for lay in [ly.layer(*common.L[f"{m}_text"]) for m in common.METALS]:
        for s in list(top.shapes(lay).each()):
            if s.is_text() and s.text_string.lower() == "x":
                top.shapes(lay).erase(s)
                gone += 1
    assert gone >= 1
    unlabelled = tmp_path / "rref.gds"
    ly.write(str(unlabelled))
    r = flow.run_lvs("rref", unlabelled, cdl, "nolabel")
    assert not r["ok"] and ("x" in r["pins"]["missing"] or not r["match"])


def test_pin_compare_both_ways():
    assert pins.compare(["a", "b"], ["A", "B"])["ok"]
    assert pins.compare(["a", "b"], ["a"])["missing"] == ["b"]
    assert pins.compare(["a"], ["a", "c"])["extra"] == ["c"]
