"""The two-power-up procedure the one-power-up bench replaced (`make two-run`), kept as a
second measurement of the same parts: a power-up at the mid code gives the untrimmed
frequency and the start-up; the code a tester picks follows from that period
(steady.code_from_bounds, the deck's rule in Python); a second power-up at that code gives the
trimmed frequency, duty, pulse and power. The trimmed figures come from a power-up of their
own (the one-power-up bench steps the code inside its first transient); the mid-code ones from
the same kind of window the one-power-up run reads before it picks. tests/test_reports.py
holds the CI sample's one-power-up figures of the same parts to these, within the bench's
agreement.

Writes tests/cases/two_run_figures.json keyed by the netlist it measured (a test reading it
for another netlist fails and names this command); runs in build/sim/ like every bench.
"""
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from relosc import reports
from relosc.benches import common as cm
from relosc.benches import run, sample, steady
from relosc.sizing import Design

OUT = Path(__file__).resolve().parents[2] / "tests" / "cases" / "two_run_figures.json"
COMMAND = "make two-run"


def figures(d: Design, c: cm.Cond, form: str = "short") -> dict:
    """The spec figures of one part by two power-ups (mid code, then the picked code)."""
    mid = replace(c, code=d.trim_mid)
    w1 = steady.window(d, mid, form)
    f1 = steady.window_figures(w1, mid)
    code = steady.code_from_bounds(d, d.f_out_hz * f1["period_s"])
    cp = replace(c, code=code)
    f2 = f1 if code == d.trim_mid else steady.window_figures(steady.window(d, cp, form), cp)
    return {"f_untrimmed": 100.0 * (1.0 / f1["period_s"] / d.f_out_hz - 1.0),
            "startup": steady.startup_periods(w1, mid), "trim_code": code,
            "f_trimmed": 100.0 * (1.0 / f2["period_s"] / d.f_out_hz - 1.0),
            "duty": f2["duty_pct"], "pulse_width": f2["pulse_s"] * 1e6, "power": f2["power_w"] * 1e6}


def parts(s: dict | None = None) -> list[cm.Cond]:
    """Typical and the CI sample's extreme and Monte Carlo parts (sample.plan)."""
    pl = sample.plan(Design(), s)
    return [cm.TYP] + pl["parts"] + pl["mc"]


def _one(c: cm.Cond) -> tuple[str, dict]:
    return str(c), figures(Design(), c)


def main() -> int:
    t0 = time.time()
    d = Design()
    cm.netlist_path(d)
    with ProcessPoolExecutor(max_workers=cm.n_jobs()) as ex:
        got = dict(ex.map(_one, parts()))
    OUT.write_text(json.dumps({
        "about": ("Figures of the two-power-up procedure (mid code, then the picked code from power-up) on "
                  "the CI sample's parts: `make two-run` (relosc.benches.two_run). tests/test_reports.py holds "
                  "the one-power-up bench to them."),
        "command": COMMAND, "commit": reports.commit(), "netlist_sha1": run.netlist_sha1(d),
        "parts": got}, indent=1) + "\n")
    print(f"wrote {OUT} ({len(got)} parts, {time.time() - t0:.0f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
