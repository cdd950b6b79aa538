"""Planted layout faults, each made by a layout generator parameter (never a copied GDS),
each caught by its gate; and the DRC gate's just-past-limit case: one DRC violation fails
(and the same shape at the rule's minimum passes). The LVS gate's cases at its limits
(sizes, fingers, port order, pins) are in test_lvs_gate.py, the DRC gate's broken runs in
test_drc_gate.py."""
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


def test_pin_compare_both_ways():
    assert pins.compare(["a", "b"], ["A", "B"])["ok"]
    assert pins.compare(["a", "b"], ["a"])["missing"] == ["b"]
    assert pins.compare(["a"], ["a", "c"])["extra"] == ["c"]
