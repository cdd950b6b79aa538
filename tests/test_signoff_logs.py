"""`make drc`, `make lvs`, `make ringcheck` and `make pex` write their short log also when
they fail, with the reason, and exit 1: here on an empty op-amp layout (DRC, LVS, ring) and
on an extraction that cannot run (pex). The logs go to a temporary folder, not docs/."""
import re

import pytest

from relosc.benches import post_pex
from relosc.layout import common
from relosc.signoff import flow, pex


@pytest.fixture
def empty_views(monkeypatch, tmp_path):
    """flow.build replaced by one writing an op-amp cell with no shapes (and the real CDL)."""
    real_build = flow.build

    def build(cell, *a, **k):
        gds, cdl = real_build(cell, out=tmp_path)
        ly = common.new_layout()
        top = ly.create_cell(cell)
        return common.write(ly, top, gds), cdl

    monkeypatch.setattr(flow, "build", build)
    monkeypatch.setattr(flow, "LOGS", tmp_path / "logs")
    return tmp_path / "logs"


@pytest.mark.parametrize("step,log,why", [("drc", "opamp-drc.txt", "FAILED RUN: DrcRunError: .*no shapes"),
                                          ("lvs", "opamp-lvs.txt", "LVS opamp: FAIL"),
                                          ("ringcheck", "opamp-ring.txt", "ring check opamp: FAIL")])
def test_a_failing_step_writes_its_log_with_the_reason(empty_views, step, log, why):
    assert flow.main([step, "opamp"]) == 1
    text = (empty_views / log).read_text()
    assert re.search(why, text), text


def test_a_failing_extraction_writes_its_log_with_the_reason(monkeypatch, tmp_path):
    def measure(*a, **k):
        raise pex.PexError("opamp: no .ENDS after .SUBCKT opamp in nokit.spice")

    monkeypatch.setattr(post_pex, "measure", measure)
    monkeypatch.setattr(post_pex, "DOC", tmp_path / "pex.md")
    assert post_pex.main([]) == 1
    assert "FAILED RUN: PexError: opamp: no .ENDS" in (tmp_path / "pex.md").read_text()
