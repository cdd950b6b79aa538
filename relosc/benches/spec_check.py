"""The specification check (`make spec`): every row of spec/relosc.toml beside the brief's
figure, measured at typical, at four extreme parts and over a short fixed-seed Monte
Carlo, with margin and pass/fail. Writes build/spec_report.json; exits 1 on any failure.

Extreme parts: ss/wcs/wcs at 85 C, 1.08 V and ff/bcs/bcs at 0 C, 1.32 V (the passive
row), ss and ff at typical passives at the same T and VDD (the MOS rows). Drift at
typical: f at 0 and 85 C against 27 C. Rows that need layout (area) are shown as not
measured with the reason; they are not counted as passing.
"""
import argparse
import json
import math
import sys
import time

from relosc import spec
from relosc.benches import common as cm
from relosc.benches import corners, mc, run, sweep
from relosc.sizing import Design

MC_RUNS = 5
MC_SEED = 1
NOT_MEASURABLE = {"area": "needs the layout (milestone 3); hand estimate in docs/hand-analysis.md"}
# which extreme parts a row's conditions include
ROW_PARTS = {
    "f_untrimmed": corners.MOS_EXTREMES,
    "f_untrimmed_passive": corners.EXTREMES,
    "supply_sens": corners.MOS_EXTREMES,
    "duty": corners.EXTREMES + corners.MOS_EXTREMES,
    "pulse_width": corners.EXTREMES + corners.MOS_EXTREMES,
    "power": corners.EXTREMES + corners.MOS_EXTREMES,
    "startup": corners.EXTREMES + corners.MOS_EXTREMES,
}
DRIFT_TEMPS_C = (0.0, 85.0)
# a row measured by another row's figure (the passive row: untrimmed frequency at the passive corners)
FIGURE_OF_ROW = {"f_untrimmed_passive": "f_untrimmed"}


def measure(d: Design, mc_runs: int = MC_RUNS) -> dict:
    t0 = time.time()
    saved = run.load_fresh("nominal", "short")
    if saved is not None:
        print("typical: the short benches measured on this netlist (build/bench/nominal-short.json)")
        typ_raw = saved["raw"]
    else:
        print("typical (short benches):", flush=True)
        typ_raw = run.run_all(d, "short")
    typ = run.figures(d, typ_raw)
    print("extreme parts:", flush=True)
    parts = list(corners.EXTREMES + corners.MOS_EXTREMES)
    ext = sweep.measure_parts(d, parts, "short", trim=True, label="corner ")
    extra = sweep.run_sims(d, [("startup", c) for c in parts] + [("supply", c) for c in corners.MOS_EXTREMES]
                           + [("steady", cm.Cond(temp_c=t)) for t in DRIFT_TEMPS_C], "short", label="corner ")
    for (kind, c), r in extra.items():
        if kind != "steady":
            sweep.merge_extra(ext[c], kind, r)
        elif isinstance(r, str):
            ext.setdefault(c, {})["failed"] = r
    drift = [100.0 * (1.0 / extra[("steady", cm.Cond(temp_c=t))]["period_s"] / 1e3 / typ["f_out_khz"] - 1.0)
             for t in DRIFT_TEMPS_C if isinstance(extra[("steady", cm.Cond(temp_c=t))], dict)]
    if len(drift) == len(DRIFT_TEMPS_C):
        typ["drift"] = max(drift, key=abs)
    print(f"Monte Carlo ({mc_runs} parts, seeds {MC_SEED}..):", flush=True)
    mcf = mc.run(d, mc_runs, MC_SEED)
    return {"typical": typ, "typical_raw": typ_raw, "extremes": ext, "mc": mcf, "wall_s": time.time() - t0}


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
    a = ap.parse_args(argv)
    d = Design()
    m = measure(d, a.mc_runs)
    tab = table(m)
    print(text(tab))
    out = cm.BUILD / "spec_report.json"
    parts = {k: {str(c): g for c, g in m[k].items()} for k in ("extremes", "mc")}
    out.write_text(json.dumps({"rows": tab, "typical": m["typical"], **parts, "wall_s": m["wall_s"]},
                              indent=1, default=str))
    n_fail = sum(r["status"] == "FAIL" for r in tab)
    print(f"wrote {out}; {n_fail} row(s) failing; {m['wall_s'] / 60:.1f} min")
    return 1 if n_fail else 0


if __name__ == "__main__":
    sys.exit(main())
