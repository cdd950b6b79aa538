"""`make corners` and `make mc` end by writing their full report, keyed by the netlist
(relosc.reports), and their document: run here on the figures of the committed spec-full
report in place of the simulations (each module's run() replaced), into a temporary tree.
A whole `make corners` (an hour of 4 cores) once ran to its end and then failed there: the
module's own run() had shadowed the run module it took netlist_sha1 from.

Each main runs in a subprocess of its own: the replacements (build and report folders, run())
are module globals, and the CI sample's background thread in this process reads them."""
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SCRIPT = r'''
import json, sys
from pathlib import Path
from relosc import reports
from relosc.benches import common as cm
from relosc.benches import corners, mc
from relosc.benches.run import netlist_sha1
from relosc.sizing import Design

which, tmp = sys.argv[1], Path(sys.argv[2])
sha = netlist_sha1(Design())          # the netlist, written where the project keeps it
parts = json.loads((cm.BUILD.parent / "docs" / "reports" / "spec-full.json").read_text())["parts"]
figs = {cm.Cond.parse(k): g for k, g in parts.items()}
figs = {c: g for c, g in figs.items() if bool(c.mc_seed) == (which == "mc")}
reports.DIR = tmp / "docs" / "reports"
cm.BUILD = tmp / "build"
(tmp / "docs").mkdir(parents=True, exist_ok=True)
if which == "corners":
    corners.run = lambda d, temp_only=False, full=False: figs
    corners.OUT, corners.DOC = tmp / "build" / "corners", tmp / "docs" / "corners.md"
    corners.main([])
    name, doc = "corners", tmp / "docs" / "corners.md"
else:
    mc.run = lambda d, runs, seed=1, jobs=None, store=None: figs
    mc.OUT = tmp / "build" / "mc"
    mc.main(["--runs", "40"])
    name, doc = "mc-40", tmp / "docs" / "mc.md"
rep = reports.load(name)
print(json.dumps({"sha": sha, "report_sha": rep["netlist_sha1"], "command": rep["command"],
                  "parts": sorted(rep["parts"]), "want": sorted(str(c) for c in figs),
                  "status": reports.status(name, sha)[0], "doc": doc.is_file() and doc.read_text()[:1]}))
'''


def _main(which: str, tmp_path) -> dict:
    env = {**os.environ, "PYTHONPATH": str(ROOT)}
    p = subprocess.run([sys.executable, "-c", SCRIPT, which, str(tmp_path)], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 0, f"{which}: main failed:\n{p.stderr[-3000:]}"
    return json.loads(p.stdout.strip().splitlines()[-1])


@pytest.mark.parametrize("which,command", [("corners", "make corners"), ("mc", "make mc")])
def test_the_characterization_main_writes_its_keyed_report(tmp_path, which, command):
    r = _main(which, tmp_path)
    assert r["report_sha"] == r["sha"] and r["command"] == command and r["status"] == "current"
    assert r["parts"] == r["want"] and len(r["want"]) >= 2
    assert r["doc"] == "#"
