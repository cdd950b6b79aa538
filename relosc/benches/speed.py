"""Bench speed (`make bench-speed`; a benchmark, not a test: nothing is timed in CI): CPU
seconds of ngspice per simulated CLK50 period of the steady, supply-step and start-up
benches, each beside the reference deck of before issue 15 (Gear, reltol 1e-4, fixed
windows), run side by side in one invocation so that the ratio is measured on the same
machine at the same time. Writes docs/speed.md with each deck's figures.
"""
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from relosc import reports
from relosc.benches import common as cm
from relosc.benches import startup, steady, supply
from relosc.sizing import Design

DOC = Path(__file__).resolve().parents[2] / "docs" / "speed.md"
PARTS = (cm.TYP, cm.Cond(mos="mos_ss", res="res_wcs", cap="cap_wcs", temp_c=85.0, vdd_v=1.08))


def _ref_supply_windows(d: Design) -> list[tuple[float, float, float]]:
    """(start, end, VDD) of the supply-step deck's windows before issue 15: an 80 us skip,
    2 core periods per window, 30 us waits."""
    span = 2.6 * 0.5 / d.f_out_hz
    t1 = steady.REF_SKIP_S + span
    t2 = t1 + 30e-6 + span
    return [(steady.REF_SKIP_S, t1, supply.V_LO), (t1 + 30e-6, t2, supply.V_HI),
            (t2 + 30e-6, t2 + 30e-6 + span, supply.V_LO)]


def reference_supply_deck(d: Design, c: cm.Cond) -> str:
    """The supply-step deck before issue 15 (its windows: _ref_supply_windows)."""
    w = _ref_supply_windows(d)
    t1, t2 = w[0][1], w[1][1]
    pwl = f"pwl(0 0 10u {supply.V_LO} {t1:g} {supply.V_LO} {t1 + 1e-6:g} {supply.V_HI} {t2:g} {supply.V_HI} " \
          f"{t2 + 1e-6:g} {supply.V_LO})"
    return cm.deck(f"relosc supply steps (reference deck), {c}", d, c, pwl, f"tran 50n {w[2][1]:g}",
                   ["v(xdut.phi2)", "v(vdd)"], "supply", options=steady.REF_OPTIONS)


def reference_startup_deck(d: Design, c: cm.Cond) -> str:
    t_stop = startup.T_RAMP_S + 5.5 / d.f_out_hz
    return cm.deck(f"relosc start-up (reference deck), {c}", d, c, f"pwl(0 0 {startup.T_RAMP_S:g} {c.vdd_v})",
                   f"tran 50n {t_stop:g}", ["v(clk50)"], "startup", options=steady.REF_OPTIONS)


def _sim_s(deck_text: str) -> float:
    return float(next(ln for ln in deck_text.splitlines() if ln.startswith("tran ")).split()[2])


def _job(args):
    """One bench on one deck in this worker: (figures, CPU s of ngspice, simulated s)."""
    bench, deck_kind, c = args
    d = Design()
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if bench == "steady" and deck_kind == "reference":
            fig = steady.reference_figures(d, c)
            sim_s = fig.pop("sim_s")
        elif bench == "steady":       # the part at its code (the reference deck has no trim step)
            win = steady.window(d, c)
            fig = steady.window_figures(win, c)
            sim_s = _sim_s(win["deck"])
        elif bench == "supply" and deck_kind == "reference":
            text = reference_supply_deck(d, c)
            wv = cm.run(text, "supply")
            t = wv["time"]
            fig = {"core_freqs_hz": [1.0 / cm.mean_period_s(e[(e >= t0) & (e <= t1)])
                                     for t0, t1, vdd in _ref_supply_windows(d)
                                     for e in [cm.crossings_s(t, wv["v(xdut.phi2)"], vdd / 2, True)]]}
            sim_s = _sim_s(text)
        elif bench == "supply":
            fig = {"core_freqs_hz": supply.core_freqs_hz(d, c)}
            sim_s = sum(_sim_s(supply.supply_deck(d, c, "short", t)) for t in supply.TRIES["short"][:1])
        elif deck_kind == "reference":
            text = reference_startup_deck(d, c)
            w = cm.run(text, "startup")
            e = cm.crossings_s(w["time"], w["v(clk50)"], c.vdd_v / 2, True)
            fig = {"startup_periods": startup.periods_to_settle(e[e > startup.T_RAMP_S], startup.T_RAMP_S)}
            sim_s = _sim_s(text)
        else:   # start-up is read from the steady bench's own power-up run
            win = steady.window(d, c)
            fig = {"startup_periods": steady.startup_periods(win, c)}
            sim_s = _sim_s(win["deck"])
    except (cm.MeasureError, RuntimeError) as e:
        fig, sim_s = {"failed": str(e)[:200]}, float("nan")
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    return bench, deck_kind, str(c), fig, (r1.ru_utime + r1.ru_stime) - (r0.ru_utime + r0.ru_stime), sim_s


def run(jobs: int | None = None) -> list:
    # a worker per simulation (maxtasksperchild-like: each job's CPU is its own ngspice's)
    cases = [(b, k, c) for c in PARTS for b in ("steady", "supply", "startup") for k in ("reference", "bench")]
    out = []
    with ProcessPoolExecutor(max_workers=jobs or cm.n_jobs(), max_tasks_per_child=1) as ex:
        for r in ex.map(_job, cases):
            print(f"  {r[0]:8s} {r[1]:9s} {r[2]}: {r[4]:.1f} CPU s", flush=True)
            out.append(r)
    return out


FINDINGS = """
## What was tried (issue 15; measured on the steady deck, 8-9 CLK50 periods, three parts)

- Where the cost is: device evaluation is 87 % of the run, about 4 Newton iterations per step
  and 14,000 per CLK50 period; 2,250 of the 3,600 steps per period are sub-ns steps in clusters
  around the PHI2 events (the comparator's trip with the latch setting and PHI1 falling, the
  PHI2 kick, `done` and the latch reset at the PHI2 fall, the discharges and the master at
  PHI1's rise); the ramps take about 900 steps at the 50 ns cap.
- Step cap alone (tran 1u instead of 50n): 1.08-1.13x fewer iterations. maxord=3: no change.
- reltol 2e-4 with tran 1u (kept): 1.32-1.38x fewer iterations at tt, ss/wcs/wcs 85C 1.08V and
  ff/bcs/bcs 0C 1.32V; figures within f 0.001 %, duty 0.002 %-points, pulse 0.012 %,
  power 0.006 % of the reference options.
- Adding trtol=10: 1.49-1.52x, but the ff pulse width moves 0.86 % (limit 0.5 %); trtol=20:
  pulse -1.76 %, power -0.63 %, and an abort at ff.
- reltol 1e-3 (2x fewer steps): a missed CLK50 edge at tt (periods 49.78, 49.82, 49.79,
  24.89 us) and three at ss/wcs/wcs 85C. Why: ngspice accepts a step by a truncation-error
  tolerance that grows with the step and the two before it; one 4.2 ns step flipped the SR
  latch and the toggle's slave with `cmp` and `done` both at 0 V. In the circuit the phases
  stay 20.9 ns apart at the flip-flop, its slave and master nodes move by at most 0.08 and
  0.12 V at the phase edges, and no keeper overpowers a driver: a solver artefact, not a
  race silicon could show. 100 fF of storage on the toggle's nodes behind starved keepers
  kept every edge at reltol 1e-3 at ss, at +0.5..0.9 % power and about 200 um2 (the area row
  has 0.3 % of margin): not taken. reltol 1e-3 also aborts ("timestep too small" at nbias)
  at the ramp comparator's trip, on both circuits: its output stage, not yet changed.
- ngspice 45's `meas ... AVG` over a window cut at mid-ramp read the supply current 0.48 %
  high with microsecond steps; `INTEG` divided by the window agrees with the numpy trapezoid
  to 4 ppm and is what the deck uses.
- 5x per CLK50 period needs fewer events or cheaper device evaluation per step; options alone
  do not reach it on this circuit (the target stays on spec/unmet.toml with the best ratio).
"""


def report_md(rows: list, f_out_hz: float, wall_s: float) -> str:
    lines = ["# Bench speed (generated by `make bench-speed`; a benchmark, not a test)", "",
             reports.made_by("make bench-speed"), "",
             f"CPU seconds of ngspice per simulated CLK50 period; reference = the decks before issue 15",
             f"(`{steady.REF_OPTIONS}`, tran 50n, fixed windows); bench = today's benches",
             f"(`{cm.OPTIONS}`, settled windows). Run side by side, {wall_s / 60:.1f} min wall.", "",
             "| bench | part | deck | simulated (CLK50 periods) | CPU (s) | CPU s per period | ratio | figures |",
             "|---|---|---|---|---|---|---|---|"]
    by = {(b, k, c): (fig, cpu, sim) for b, k, c, fig, cpu, sim in rows}
    for b, k, c, fig, cpu, sim in rows:
        n = sim * f_out_hz
        ref = by.get((b, "reference", c))
        ratio = ""
        if k == "bench" and ref and "failed" not in fig:
            ratio = f"{(ref[1] / (ref[2] * f_out_hz)) / (cpu / n):.2f}x"
        figs = fig.get("failed") or ", ".join(f"{x}: {_fmt(v)}" for x, v in fig.items())
        lines.append(f"| {b} | {c} | {k} | {n:.2f} | {cpu:.1f} | {cpu / n:.2f} | {ratio} | {figs} |")
    return "\n".join(lines) + "\n" + FINDINGS


def _fmt(v) -> str:
    return "[" + ", ".join(f"{x:.6g}" for x in v) + "]" if isinstance(v, list) else f"{v:.6g}"


def main(argv=None) -> int:
    t0 = time.time()
    rows = run()
    DOC.write_text(report_md(rows, Design().f_out_hz, time.time() - t0))
    print(DOC.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
