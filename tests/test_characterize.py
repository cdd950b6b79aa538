"""`make corners` and `make mc` end by writing their full report, keyed by the netlist
(relosc.reports), and their document: run here on the figures of the committed spec-full
report in place of the simulations (each module's run() replaced), into a temporary tree.
A whole `make corners` (an hour of 4 cores) once ran to its end and then failed there: the
module's own run() had shadowed the run module it took netlist_sha1 from."""
import json
from pathlib import Path

from relosc import reports
from relosc.benches import common as cm
from relosc.benches import corners, mc
from relosc.benches.run import netlist_sha1
from relosc.sizing import Design

SPEC_FULL = Path(__file__).resolve().parents[1] / "docs" / "reports" / "spec-full.json"


def _figs(mc_only: bool = False) -> dict:
    parts = json.loads(SPEC_FULL.read_text())["parts"]
    figs = {cm.Cond.parse(k): g for k, g in parts.items()}
    return {c: g for c, g in figs.items() if bool(c.mc_seed) == mc_only}


def _tmp_tree(tmp_path, monkeypatch) -> Path:
    monkeypatch.setattr(reports, "DIR", tmp_path / "docs" / "reports")
    monkeypatch.setattr(cm, "BUILD", tmp_path / "build")
    return tmp_path


def test_make_corners_writes_its_keyed_report(tmp_path, monkeypatch):
    root = _tmp_tree(tmp_path, monkeypatch)
    figs = _figs()
    monkeypatch.setattr(corners, "run", lambda d, temp_only=False, full=False: figs)
    monkeypatch.setattr(corners, "OUT", root / "build" / "corners")
    monkeypatch.setattr(corners, "DOC", root / "docs" / "corners.md")
    corners.main([])
    rep = reports.load("corners")
    assert rep["netlist_sha1"] == netlist_sha1(Design()) and rep["command"] == "make corners"
    assert set(rep["parts"]) == {str(c) for c in figs}
    assert (root / "docs" / "corners.md").read_text().startswith("#")
    assert reports.status("corners", netlist_sha1(Design()))[0] == "current"


def test_make_mc_writes_its_keyed_report(tmp_path, monkeypatch):
    root = _tmp_tree(tmp_path, monkeypatch)
    figs = _figs(mc_only=True)
    assert len(figs) >= 2
    monkeypatch.setattr(mc, "run", lambda d, runs, seed=1, jobs=None, store=None: figs)
    monkeypatch.setattr(mc, "OUT", root / "build" / "mc")
    (root / "docs").mkdir(parents=True, exist_ok=True)
    mc.main(["--runs", "40"])
    rep = reports.load("mc-40")
    assert rep["netlist_sha1"] == netlist_sha1(Design()) and rep["command"] == "make mc"
    assert set(rep["parts"]) == {str(c) for c in figs}
    assert (root / "docs" / "mc.md").is_file()
