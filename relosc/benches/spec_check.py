"""The specification check (`make spec`): every row of spec/relosc.toml beside the brief's
figure, measured at typical, at the extreme parts the rows' conditions name and over a
short fixed-seed Monte Carlo, with margin and pass/fail. Writes build/spec_report.json;
exits 1 on any failure.

Parts (each measured at the mid code, trimmed as on a tester, measured again):
  - stacked extremes ss/wcs/wcs at 85 C, 1.08 V and ff/bcs/bcs at 0 C, 1.32 V (the passive
    row, start-up), and ss, ff at typical passives at the same T and VDD (the MOS row);
  - the power row's extreme corners at 1.2 V: ss/wcs/wcs at 85 C and ff/bcs/bcs at 0 C;
  - drift: f at 0 and 85 C against 27 C, typical;
  - MC_RUNS Monte Carlo parts (seeds MC_SEED..), each with its supply steps;
  - jitter: the `make jitter` result if it was measured on this netlist, else its short form
    (JITTER_SEEDS x JITTER_PERIODS CLK50 periods with the PHI1 op-amp and comparator sources,
    rss with the PHI2 term from the static check at X; trrandom: repeatable).
Rows that need layout (area) are shown as not measured with the reason; they are not
counted as passing. `--mc-runs` and `--jobs` change the run; nothing else is configurable.
"""
import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from relosc import spec
from relosc.benches import common as cm
from relosc.benches import corners, jitter, mc, run, sweep
from relosc.sizing import Design

MC_RUNS = 3
MC_SEED = 1
JITTER_SEEDS = (1,)
JITTER_PERIODS = 16
NOT_MEASURABLE = {"area": "needs the layout (milestone 3); hand estimate in docs/hand-analysis.md"}
# which extreme parts a row's conditions include
ROW_PARTS = {
    "f_untrimmed": corners.MOS_EXTREMES,
    "f_untrimmed_passive": corners.EXTREMES,
    "duty": corners.EXTREMES + corners.MOS_EXTREMES + corners.POWER_EXTREMES,
    "pulse_width": corners.EXTREMES + corners.MOS_EXTREMES + corners.POWER_EXTREMES,
    "power": corners.POWER_EXTREMES,
    "startup": corners.EXTREMES,
}
PARTS = tuple(dict.fromkeys(corners.EXTREMES + corners.MOS_EXTREMES + corners.POWER_EXTREMES))
DRIFT_TEMPS_C = (0.0, 85.0)
# a row measured by another row's figure (the passive row: untrimmed frequency at the passive corners)
FIGURE_OF_ROW = {"f_untrimmed_passive": "f_untrimmed"}


def typical(d: Design) -> tuple[dict, dict]:
    """Figures and raw values of the short benches at typical (reused when `make sim` or the
    tests measured them on this netlist)."""
    saved = run.load_fresh("nominal", "short")
    if saved is not None:
        print("typical: the short benches measured on this netlist (build/bench/nominal-short.json)")
        return run.figures(d, saved["raw"]), saved["raw"]
    print("typical (short benches):", flush=True)
    raw = run.run_all(d, "short")
    run.save_result("nominal", "short", raw, 0.0)
    return run.figures(d, raw), raw


def jitter_ns(d: Design, jobs: int | None) -> tuple[float | None, str]:
    """rms period jitter: `make jitter`'s figure if measured on this netlist, else a short run."""
    path = jitter.OUT / "jitter.json"
    try:
        saved = json.loads(path.read_text())
        if saved.get("netlist_sha1") == run.netlist_sha1(d):
            return saved["rms_jitter_ns_mean"], f"make jitter ({path})"
    except (OSError, json.JSONDecodeError, KeyError):
        pass
    print(f"jitter (short form: {len(JITTER_SEEDS)} seed(s) x {JITTER_PERIODS} periods):", flush=True)
    try:
        # the static checks are tests (tests/test_jitter.py); here the PHI2 term is the .noise
        # rms at X they hold the transient to
        r = jitter.run_all(d, seeds=JITTER_SEEDS, n_periods=JITTER_PERIODS, breakdown=False, static=False,
                           phi2_in_transient=False, jobs=jobs)
    except (cm.MeasureError, RuntimeError) as e:
        return None, f"FAILED: {e}"
    return r["rms_jitter_ns"], (f"short form: {len(JITTER_SEEDS)} seed(s) x {JITTER_PERIODS} periods with the PHI1 "
                                f"op-amp and comparator sources ({r['rms_jitter_ns_pooled']:.3g} ns), rss with the PHI2 "
                                f"term from the .noise rms at X ({r['phi2_term_ns']:.3g} ns)")


def measure(d: Design, mc_runs: int = MC_RUNS, jobs: int | None = None) -> dict:
    """Every simulation of the check in one pool (the extreme parts, their start-up, the drift
    points, the Monte Carlo parts with their supply steps, and the codes a tester picks),
    with the jitter run beside it in a process of its own."""
    t0 = time.time()
    typ, typ_raw = typical(d)
    mc_conds = mc.conds(mc_runs, MC_SEED)
    drift_conds = [cm.Cond(temp_c=t) for t in DRIFT_TEMPS_C]
    sims = ([("startup", c) for c in corners.EXTREMES] + [("supply", c) for c in mc_conds]
            + [("steady", c) for c in list(PARTS) + mc_conds + drift_conds])
    print(f"extreme parts, drift, Monte Carlo ({mc_runs} parts, seeds {MC_SEED}..) and jitter:", flush=True)
    with ThreadPoolExecutor(1) as th:
        jit = th.submit(jitter_ns, d, 1)
        raw = sweep.run_sims(d, sims, "short", jobs, "spec ", then=sweep.then_trim(d, list(PARTS) + mc_conds))
        picks = sweep.pick_codes(d, list(PARTS) + mc_conds, raw)
        typ["jitter"], jitter_src = jit.result()
    ext = {c: sweep.part_figures(d, c, raw, picks.get(c), ("startup",) if c in corners.EXTREMES else ())
           for c in PARTS}
    mcf = {c: sweep.part_figures(d, c, raw, picks.get(c), ("supply",)) for c in mc_conds}
    drift = [raw[("steady", c)] for c in drift_conds]
    bad = [r for r in drift if isinstance(r, str)]
    if bad:
        typ["drift_failed"] = bad[0]
    else:
        typ["drift"] = max((100.0 * (1.0 / r["period_s"] / 1e3 / typ["f_out_khz"] - 1.0) for r in drift), key=abs)
    if typ["jitter"] is None:
        typ.pop("jitter")
        typ["jitter_failed"] = jitter_src
    return {"typical": typ, "typical_raw": typ_raw, "extremes": ext, "mc": mcf, "jitter_source": jitter_src,
            "wall_s": time.time() - t0}


def _worst(row: dict, values: list[tuple[str, float]]):
    """(where, value, margin) with the least margin, or None."""
    ok = [(w, v, spec.margin(row, v)) for w, v in values if v is not None and math.isfinite(v)]
    return min(ok, key=lambda x: x[2]) if ok else None


def table(m: dict, rows: dict | None = None) -> list[dict]:
    rows = rows or spec.load()
    out = []
    for rid, row in rows.items():
        key = FIGURE_OF_ROW.get(rid, rid)
        typ = m["typical"].get(key)
        corner_vals = [(str(c), m["extremes"].get(c, {}).get(key)) for c in ROW_PARTS.get(rid, ())]
        mc_vals = [(str(c), g.get(key)) for c, g in m["mc"].items()] if rid in mc.ROWS else []
        wc, wm = _worst(row, corner_vals), _worst(row, mc_vals)
        failed = [str(c) for c, g in list(m["extremes"].items()) + list(m["mc"].items())
                  if "failed" in g and (c in ROW_PARTS.get(rid, ()) or rid in mc.ROWS)]
        failed += [m["typical"][f"{key}_failed"]] if f"{key}_failed" in m["typical"] else []
        measured = [x for x in ([typ] + [v for _, v in corner_vals] + [v for _, v in mc_vals]) if x is not None]
        if rid in NOT_MEASURABLE and not measured:
            status = "not measured"
        else:
            status = "pass" if (typ is not None and not failed and all(spec.passes(row, v) for v in measured)
                                and len(measured) >= 1) else "FAIL"
        worst = min([x for x in (wc, wm) if x] + ([("typical", typ, spec.margin(row, typ))] if typ is not None else []),
                    key=lambda x: x[2], default=None)
        out.append({"id": rid, "name": row["name"], "brief": row["brief"], "limit": spec.limit_text(row).strip(),
                    "typical": typ, "worst_corner": wc, "mc_worst": wm, "margin": worst[2] if worst else None,
                    "status": status, "failed_parts": failed, "note": NOT_MEASURABLE.get(rid, "")})
    return out


def _v(x) -> str:
    if x is None:
        return "-"
    if isinstance(x, (tuple, list)):
        return f"{x[1]:.4g} ({x[0]})"
    return f"{x:.4g}"


def text(tab: list[dict]) -> str:
    lines = []
    for r in tab:
        lines.append(f"{r['name']}  [{r['status']}]")
        lines.append(f"    brief: {r['brief']}   our limit: {r['limit']}")
        lines.append(f"    typical {_v(r['typical'])}   worst corner {_v(r['worst_corner'])}   "
                     f"MC worst {_v(r['mc_worst'])}   margin {_v(r['margin'])}")
        if r["note"]:
            lines.append(f"    {r['note']}")
        if r["failed_parts"]:
            lines.append(f"    failed simulations: {r['failed_parts']}")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mc-runs", type=int, default=MC_RUNS)
    ap.add_argument("--jobs", type=int, default=None, help="parallel simulations (default: number of cores)")
    a = ap.parse_args(argv)
    d = Design()
    m = measure(d, a.mc_runs, a.jobs)
    tab = table(m)
    print(text(tab))
    print(f"jitter from: {m['jitter_source']}")
    out = cm.BUILD / "spec_report.json"
    parts = {k: {str(c): g for c, g in m[k].items()} for k in ("extremes", "mc")}
    out.write_text(json.dumps({"rows": tab, "typical": m["typical"], **parts, "jitter_source": m["jitter_source"],
                               "netlist_sha1": run.netlist_sha1(d), "wall_s": m["wall_s"]}, indent=1, default=str))
    n_fail = sum(r["status"] == "FAIL" for r in tab)
    print(f"wrote {out}; {n_fail} row(s) failing; {m['wall_s'] / 60:.1f} min")
    return 1 if n_fail else 0


if __name__ == "__main__":
    sys.exit(main())
