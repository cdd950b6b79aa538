"""The pin check's compare, both ways. (The layout faults, the rppd leg opened, the poly
spacing cut, the guard ring deleted, o1 shorted to out, are patches on a copy of the tree:
tests/faults/, run by tests/test_faults.py. The LVS gate's cases at its limits are in
test_lvs_gate.py, the DRC gate's broken runs in test_drc_gate.py.)"""
from relosc.signoff import pins


def test_pin_compare_both_ways():
    assert pins.compare(["a", "b"], ["A", "B"])["ok"]
    assert pins.compare(["a", "b"], ["a"])["missing"] == ["b"]
    assert pins.compare(["a"], ["a", "c"])["extra"] == ["c"]
