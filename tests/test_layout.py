"""The laid-out cells signed off: drawn from relosc.sizing, DRC 0 on the kit's full deck,
LVS match with the kit's deck and the pin, port-order and finger checks, the op-amp inside its guard ring; the
area of each cell printed (the area row waits for the whole block)."""
import pytest

from relosc import sizing
from relosc.layout import common
from relosc.signoff import drc, flow, rings
from relosc.sizing import Design

OUT = common.BUILD / "test"


def _signoff(cell: str) -> dict:
    gds, cdl = flow.build(cell, Design(), OUT)
    return {"gds": gds, "drc": flow.run_drc(cell, gds, "test"), "lvs": flow.run_lvs(cell, gds, cdl, "test"),
            "area_um2": flow.area_um2(gds)}


@pytest.fixture(scope="module")
def opamp():
    return _signoff("opamp")


@pytest.fixture(scope="module")
def rref():
    return _signoff("rref")


def _check(cell: str, r: dict) -> None:
    print(f"\n{cell}: area {r['area_um2']:.0f} um2")
    assert r["drc"]["total"] == 0, drc.log_text(cell, r["drc"])
    assert r["lvs"]["ok"], flow.lvs_log_text(cell, r["lvs"])


def test_opamp_signs_off(opamp):
    _check("opamp", opamp)
    ring = rings.check(opamp["gds"], "opamp")
    assert ring["ok"], ring["why"]


def test_rref_signs_off(rref):
    _check("rref", rref)


def test_layout_follows_the_sizing():
    """A size change in relosc.sizing moves the layout: a longer R draws a taller cell."""
    base = flow.build("rref", Design(), OUT, tag="base")[0]
    d = Design(r_ohm=1.2 * Design().r_ohm)
    assert sizing.devices(d)["core"]["r"]["n"] * sizing.devices(d)["core"]["r"]["l"] > \
        1.1 * sizing.devices(Design())["core"]["r"]["n"] * sizing.devices(Design())["core"]["r"]["l"]
    bigger = flow.build("rref", d, OUT, tag="longer")[0]
    assert flow.area_um2(bigger) > 1.1 * flow.area_um2(base)
