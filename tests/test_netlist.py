"""Netlists from the generators: CDL form for the kit's LVS, pins, and open nets refused."""
import re

import pytest

from relosc.blocks import top
from relosc.blocks.cell import Cell
from relosc.sizing import devices


@pytest.fixture(scope="module")
def cdl() -> str:
    return top.cdl_text(top.relosc())


def test_cdl_devices_are_m_r_c_with_kit_models(cdl):
    dev = [ln for ln in cdl.splitlines() if ln[:1] in "MRC"]
    assert dev, "no device lines"
    for ln in dev:
        model = ln.split()[[i for i, t in enumerate(ln.split()) if "=" in t][0] - 1]
        assert (ln[0], model) in {("M", "sg13_lv_nmos"), ("M", "sg13_lv_pmos"), ("R", "rppd"),
                                  ("C", "cap_cmim")}, ln
        if ln[0] == "R":
            assert " b=0" in ln
    assert not re.search(r"^x\S+ .* (sg13_lv_nmos|sg13_lv_pmos|rppd|cap_cmim)\b", cdl, re.M)
    assert "'" not in cdl


def test_top_pins_and_pininfo(cdl):
    sub = next(ln for ln in cdl.splitlines() if ln.startswith(".SUBCKT relosc "))
    assert sub.split()[2:] == top.PINS
    info = cdl.splitlines()[cdl.splitlines().index(sub) + 1]
    assert info == "*.PININFO " + " ".join(f"{p}:{top.PIN_DIRS[p]}" for p in top.PINS)


def test_resistor_segments_follow_the_sizing(cdl):
    r = devices()["core"]["r"]
    segs = [ln for ln in cdl.splitlines() if re.match(r"Rr\d+ ", ln)]
    assert len(segs) == r["n"]


def test_open_net_is_refused():
    c = Cell("toy", ["a", "vdd", "vss"])
    c.nmos("m1", {"w": 1e-6, "l": 1e-6}, "a", "floating_gate", "vss")
    assert c.dangling() == ["toy.floating_gate"]
    assert top.relosc().dangling() == []
