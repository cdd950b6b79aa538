"""The specification check (`make spec`): every row of spec/relosc.toml beside the brief's
figure, measured on the parts spec/relosc.toml's [checker] names, with margin and
pass/fail per part. Writes build/spec_report.json; `make unmet` (relosc.unmet) then holds
the failing rows against spec/unmet.toml.

What runs is data ([checker] in the spec file): typical (the short benches), the listed
extreme parts (each at the mid code with its start-up from the same power-up transient,
trimmed as on a tester, measured again), drift at typical from its temperatures, the Monte Carlo seeds
(each part with its supply steps), and jitter (`make jitter`'s run if it measured this
netlist, else the short form of the listed seeds and periods). A row is judged on every
measured part that lies in its population ([row.where]); the jitter row at the upper
confidence bound of its estimate; a Monte Carlo yield is given with its interval. A row
with no measured part is "not measured" and never passes.
"""
import argparse
import json
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from relosc import confidence, spec
from relosc.benches import common as cm
from relosc.benches import jitter, run, sweep
from relosc.sizing import Design

REPORT = cm.BUILD / "spec_report.json"
NOTES = {"area": "needs the layout (milestone 3); hand estimate in docs/hand-analysis.md"}


def plan(d: Design, s: dict | None = None) -> dict:
    """The simulations the check runs, from the spec file's [checker] table."""
    ck = (s or spec.load_all())["checker"]
    parts = [cm.Cond(**p, code=d.trim_mid) for p in ck["parts"]]
    return {"parts": parts,
            "mc": [cm.Cond(mc_seed=k, code=d.trim_mid) for k in ck["mc_seeds"]],
            "drift": [cm.Cond(temp_c=t, code=d.trim_mid) for t in ck["drift_temps_c"]],
            "jitter_seeds": tuple(ck["jitter_seeds"]), "jitter_periods": int(ck["jitter_periods"]),
            "confidence": float(ck["confidence"])}


def typical(d: Design) -> dict:
    """Figures of the short benches at typical (reused when `make sim` or the tests measured
    them on this netlist); a failed bench leaves its message under 'failed'."""
    saved = run.load_fresh("nominal", "short")
    if saved is not None:
        print("typical: the short benches measured on this netlist (build/bench/nominal-short.json)")
        raw = saved["raw"]
    else:
        print("typical (short benches):", flush=True)
        raw = run.run_all(d, "short")
        run.save_result("nominal", "short", raw, 0.0)
    fig = run.figures(d, raw)
    bad = [f"{k}: {v}" for k, v in raw.items() if isinstance(v, str)]
    if bad:
        fig["failed"] = "; ".join(bad)
    return fig


def jitter_figures(d: Design, pl: dict, jobs: int | None) -> dict:
    """rms period jitter, its degrees of freedom and its upper bound at pl['confidence']:
    `make jitter`'s run if it measured this netlist, else the short form."""
    path = jitter.OUT / "jitter.json"
    try:
        r = json.loads(path.read_text())
        if r.get("netlist_sha1") != run.netlist_sha1(d):
            r = None
        src = f"make jitter ({path})"
    except (OSError, json.JSONDecodeError):
        r = None
    if r is None:
        print(f"jitter (short form: {len(pl['jitter_seeds'])} seed(s) x {pl['jitter_periods']} periods):", flush=True)
        try:
            # the static checks are tests (tests/test_jitter.py); here the PHI2 term is the .noise
            # rms at X they hold the transient to
            r = jitter.run_all(d, seeds=pl["jitter_seeds"], n_periods=pl["jitter_periods"], breakdown=False,
                               static=False, phi2_in_transient=False, jobs=jobs, alone=QUADRATURE_SOURCES)
        except (cm.MeasureError, RuntimeError) as e:
            return {"jitter_failed": f"FAILED: {e}"}
        src = "short form"
    return jitter_bound(r, pl["confidence"], src)


# the jitter's independent check: the transient's sources, each alone, added in quadrature,
# against the run with all of them. One seed's rms over 16 periods has a relative standard
# error near 18 %: 40 % holds the two estimates apart by 2.2 sigma and still fails a factor of 2.
QUADRATURE_SOURCES = ("opamp", "comparator")
QUADRATURE_TOL = 0.40


def quadrature_check(r: dict) -> str | None:
    """Why the all-sources jitter disagrees with its sources alone in quadrature, or None."""
    alone = r.get("alone_ns") or {}
    if not alone:
        return None
    rss = math.sqrt(sum(v * v for v in alone.values()))
    first = next(iter(r["rms_jitter_ns_per_seed"].values()))
    if abs(first / rss - 1.0) > QUADRATURE_TOL:
        return (f"jitter with every transient source {first:.3g} ns against its sources alone in quadrature "
                f"{rss:.3g} ns ({', '.join(f'{k} {v:.3g}' for k, v in alone.items())}): more than "
                f"{100 * QUADRATURE_TOL:g} % apart")
    return None


def jitter_bound(r: dict, conf: float, src: str) -> dict:
    """The jitter row's figure: the upper bound of the pooled rms (jitter.bound_ns), and
    beside it the estimate and its degrees of freedom."""
    bad = quadrature_check(r)
    if bad:
        return {"jitter_failed": f"FAILED: {bad}"}
    bnd = jitter.bound_ns(r, conf)
    n_seeds, dof, hi, est, extra = bnd["seeds"], bnd["dof"], bnd["upper"], bnd["estimate"], r.get("phi2_term_ns")
    return {"jitter": hi, "jitter_estimate": est, "jitter_dof": dof,
            "jitter_source": (f"{src}: {n_seeds} seed(s) x {r['n_periods']} periods, pooled "
                              f"{r['rms_jitter_ns_pooled']:.3g} ns"
                              + (f", rss with the PHI2 term {extra:.3g} ns from .noise" if extra else "")
                              + f"; estimate {est:.3g} ns, upper {100 * conf:g} % bound {hi:.3g} ns"
                              + (f"; sources alone in quadrature {math.sqrt(sum(v * v for v in r['alone_ns'].values())):.3g}"
                                 f" ns" if r.get("alone_ns") else ""))}


def measure(d: Design, jobs: int | None = None, s: dict | None = None) -> dict:
    """Every simulation of the check in one pool (the extreme parts, the drift points, the
    Monte Carlo parts with their supply steps, and the codes a tester picks),
    with the jitter run beside it in a process of its own. {'figs': {Cond: figures}, ...}."""
    t0 = time.time()
    pl = plan(d, s)
    typ = typical(d)
    trimmed = pl["parts"] + pl["mc"]
    sims = [("supply", c) for c in pl["mc"]] + [("steady", c) for c in trimmed + pl["drift"]]
    print(f"{len(pl['parts'])} extreme parts, drift, {len(pl['mc'])} Monte Carlo parts and jitter:", flush=True)
    with ThreadPoolExecutor(1) as th:
        jit = th.submit(jitter_figures, d, pl, 1)
        raw = sweep.run_sims(d, sims, "short", jobs, "spec ", then=sweep.then_trim(d, trimmed))
        picks = sweep.pick_codes(d, trimmed, raw)
        typ.update(jit.result())
    figs = {cm.TYP: typ}
    for c in pl["parts"]:
        figs[c] = sweep.part_figures(d, c, raw, picks.get(c), ())
    for c in pl["mc"]:
        figs[c] = sweep.part_figures(d, c, raw, picks.get(c), ("supply",))
    drift = [raw[("steady", c)] for c in pl["drift"]]
    bad = [r for r in drift if isinstance(r, str)]
    if bad:
        typ["drift_failed"] = bad[0]
    elif "f_out_khz" in typ:
        typ["drift"] = max((100.0 * (1.0 / r["period_s"] / 1e3 / typ["f_out_khz"] - 1.0) for r in drift), key=abs)
    sweep.add_corner_drift(figs)
    return {"figs": figs, "confidence": pl["confidence"], "wall_s": time.time() - t0}


def row_parts(rid: str, row: dict, corners: dict, figs: dict) -> list[dict]:
    """The measured parts of a row's population: {part, value, passes, message}."""
    out = []
    for c, g in figs.items():
        if not spec.in_population(row, corners, c):
            continue
        msg = g.get(f"{rid}_failed") or (g.get("failed") if rid not in g else None)
        if rid in g and msg is None and math.isfinite(g[rid]):
            out.append({"part": c.part(), "value": g[rid], "passes": spec.passes(row, g[rid]), "mc": bool(c.mc_seed)})
        elif msg is not None or rid in g:
            out.append({"part": c.part(), "value": None, "passes": False, "mc": bool(c.mc_seed),
                        "message": msg or f"{rid} = {g[rid]}"})
    return out


def table(m: dict, s: dict | None = None) -> list[dict]:
    s = s or spec.load_all()
    typ = m["figs"].get(cm.TYP, {})
    out = []
    for rid, row in s["rows"].items():
        if row.get("layout"):   # judged on the layout's figure (milestone 3), never on a simulation
            v = m.get("layout", {}).get(rid)
            parts = [] if v is None else [{"part": "layout", "value": v, "passes": spec.passes(row, v), "mc": False}]
        else:
            parts = row_parts(rid, row, s["corners"], m["figs"])
        judged = [p for p in parts if p["value"] is not None]
        mc_parts = [p for p in parts if p["mc"]]
        worst = min(judged, key=lambda p: spec.margin(row, p["value"]), default=None)
        mc_worst = min((p for p in judged if p["mc"]), key=lambda p: spec.margin(row, p["value"]), default=None)
        status = "not measured" if not parts else ("pass" if all(p["passes"] for p in parts) else "FAIL")
        failing = ["not measured"] if not parts else [p["part"] for p in parts if not p["passes"]]
        k = sum(p["passes"] for p in mc_parts)
        mc_yield = ([k, len(mc_parts), *confidence.yield_interval_pct(k, len(mc_parts), m["confidence"])]
                    if mc_parts else None)
        note = NOTES.get(rid, "")
        if rid == "jitter" and "jitter_source" in typ:
            note = typ["jitter_source"]
        out.append({"id": rid, "name": row["name"], "brief": row["brief"], "limit": spec.limit_text(row).strip(),
                    "typical": typ.get(rid), "worst": worst, "mc_worst": mc_worst,
                    "margin": spec.margin(row, worst["value"]) if worst else None, "mc_yield": mc_yield,
                    "status": status, "parts": parts, "failing": failing, "note": note})
    return out


def _v(p) -> str:
    if p is None:
        return "-"
    if isinstance(p, dict):
        return f"{p['value']:.4g} ({p['part']})"
    return f"{p:.4g}"


def text(tab: list[dict]) -> str:
    lines = []
    for r in tab:
        lines.append(f"{r['name']}  [{r['status']}]")
        lines.append(f"    brief: {r['brief']}   our limit: {r['limit']}")
        lines.append(f"    typical {_v(r['typical'])}   worst {_v(r['worst'])}   MC worst {_v(r['mc_worst'])}   "
                     f"margin {_v(r['margin'])}   parts {len(r['parts'])}")
        if r["mc_yield"]:
            k, n, lo, hi = r["mc_yield"]
            lines.append(f"    Monte Carlo yield {k}/{n} (95 % interval {lo:.1f} .. {hi:.1f} %)")
        if r["note"]:
            lines.append(f"    {r['note']}")
        for p in r["parts"]:
            if not p["passes"]:
                lines.append(f"    outside: {p['part']}: {_v(p['value']) if p['value'] is not None else p['message']}")
    return "\n".join(lines)


def extracted(d: Design) -> dict | None:
    """The post-extraction figures of the laid-out cells (`make pex` or the tests), if they
    were measured on this netlist: the extracted column of the report."""
    try:
        m = json.loads((cm.BUILD / "pex" / "post_pex.json").read_text())
    except (OSError, json.JSONDecodeError):
        return None
    return m if m.get("netlist_sha1") == run.netlist_sha1(d) else None


def extracted_text(x: dict | None) -> str:
    if x is None:
        return "extracted cells: not measured on this netlist (run `make pex`)"
    lines = ["extracted cells (op-amp, R; schematic beside each in docs/signoff/pex.md):"]
    lines += [f"    {'pass' if g['pass'] else 'FAIL'}: {g['text']}" for g in x["gates"].values()]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=None, help="parallel simulations (default: number of cores)")
    a = ap.parse_args(argv)
    d = Design()
    m = measure(d, a.jobs)
    tab = table(m)
    x = extracted(d)
    print(text(tab))
    print(extracted_text(x))
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(json.dumps({"rows": tab, "parts": {str(c): g for c, g in m["figs"].items()},
                                  "extracted": None if x is None else {k: x[k] for k in ("raw", "gates", "caps_f")},
                                  "netlist_sha1": run.netlist_sha1(d), "wall_s": m["wall_s"]}, indent=1, default=str))
    n_fail = sum(r["status"] != "pass" for r in tab)
    print(f"wrote {REPORT}; {n_fail} row(s) not met; {m['wall_s'] / 60:.1f} min "
          f"(`make unmet` holds them against spec/unmet.toml)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
