"""The specification check: every row of spec/relosc.toml (the request's figure beside it), judged
over its population from the committed full reports, with CI's fixed sample re-measured
against them.

`make spec-full` (`--full`) simulates the checker's whole population (spec/relosc.toml's
[checker]: typical, every extreme part trimmed as on a tester in one power-up, the Monte
Carlo parts with their supply steps, the drift points) into docs/reports/spec-full.json,
keyed by the netlist it measured. `make spec` (CI) simulates the sample [checker] names
(relosc.benches.sample: typical, two extreme parts, two Monte Carlo seeds, the jitter short
form) and
- holds each sample figure against the report's figure for the same part, within the
  bench's own agreement (AGREE; jitter: `make jitter` runs the sample's short form too, same
  seeds, periods and deck, and the sample repeats it within SHORT_AGREE): a current report
  the sample does not reproduce fails, naming the part and the figure;
- judges every row on the report's parts of its population and on typical; the jitter row
  at the upper confidence bound of `make jitter`'s report;
- where a report measured another netlist (or is missing), judges on the sample alone and
  lists the rest as "not measured on this design" with the command that re-measures it
  (`make unmet` prints it; it does not fail CI, and no release is cut while it stands).
A row with no measured part is "not measured" and never passes. Writes build/spec_report.json.
"""
import argparse
import json
import math
import sys
import time
from dataclasses import replace

from relosc import confidence, reports, spec
from relosc.benches import common as cm
from relosc.benches import jitter, run, sample, sweep
from relosc.sizing import Design

REPORT = cm.BUILD / "spec_report.json"
NOTES = {"area": "needs the layout (milestone 3); hand estimate in docs/hand-analysis.md"}
# a sample figure against the full report's for the same part: the bench's own agreement
# (the same deck runs in both; what is left is the machine's arithmetic)
AGREE = {"f_untrimmed": ("abs", 0.01), "f_trimmed": ("abs", 0.01), "trim_code": ("abs", 0),
         "duty": ("abs", 0.05), "pulse_width": ("rel", 5e-3), "power": ("rel", 5e-3),
         "startup": ("abs", 0.05), "supply_sens": ("abs", 0.02)}


def plan(d: Design, s: dict | None = None) -> dict:
    """The checker's population from the spec file's [checker] table."""
    ck = (s or spec.load_all())["checker"]
    return {"parts": [cm.Cond(**p, code=d.trim_mid) for p in ck["parts"]],
            "mc": [cm.Cond(mc_seed=k, code=d.trim_mid) for k in ck["mc_seeds"]],
            "drift": [cm.Cond(temp_c=t, code=d.trim_mid) for t in ck["drift_temps_c"]],
            "jitter_seeds": tuple(ck["jitter_seeds"]), "jitter_periods": int(ck["jitter_periods"]),
            "confidence": float(ck["confidence"])}


# ------------------------------------------------------------ make spec-full
def full(d: Design, jobs: int | None = None, s: dict | None = None) -> dict:
    """Simulate the whole checker population; the report's payload (typical figures, every
    part's figures with the periods it needed, the drift points)."""
    pl = plan(d, s)
    t0 = time.time()
    _, old, _ = reports.status("spec-full", run.netlist_sha1(d))
    n_first = sample.recorded_lengths(old)          # start each part where it settled before
    print("typical (short benches):", flush=True)
    typ_raw = run.run_all(d, "short", jobs=jobs)
    sims = ([("steady", c) for c in pl["parts"] + pl["mc"]] + [("supply", c) for c in pl["mc"]]
            + [("fixed", c) for c in pl["drift"]])
    raw = sweep.run_sims(d, sims, "short", jobs, "spec-full ", n_first=n_first)
    parts = {str(c): sweep.part_figures(d, c, raw, ("supply",) if c.mc_seed else ()) for c in pl["parts"] + pl["mc"]}
    drift = {str(c): sweep.part_figures(d, c, raw, (), "fixed") for c in pl["drift"]}
    return {"typical": run.figures(d, typ_raw), "typical_failed": {k: v for k, v in typ_raw.items() if isinstance(v, str)},
            "parts": parts, "drift_points": drift, "wall_s": time.time() - t0}


# ------------------------------------------------------------ judging
def typical_figures(d: Design, raw: dict) -> dict:
    """The spec figures of typical from its short benches; failed benches under 'failed'."""
    fig = run.figures(d, raw)
    bad = [f"{k}: {v}" for k, v in raw.items() if isinstance(v, str)]
    if bad:
        fig["failed"] = "; ".join(bad)
    return fig


def drift_pct(typ: dict, points: dict) -> dict:
    """Typical's drift figure: the f(T)/f(27 C) - 1 of largest size over the drift points, or
    the failure that kept it from being measured."""
    bad = [g["failed"] for g in points.values() if "failed" in g]
    if bad or "f_out_khz" not in typ:
        return {"drift_failed": bad[0] if bad else "typical not measured"}
    return {"drift": max((100.0 * (g["f_out_khz"] / typ["f_out_khz"] - 1.0) for g in points.values()), key=abs)}


def agreement(sampled: dict, reported: dict) -> list[str]:
    """Why the sample does not reproduce the report: for each sampled part (and typical) and
    each AGREE figure either holds, the report lacking the part or the figure, a failed
    simulation, or a difference past the tolerance."""
    out = []
    for part, g in sampled.items():
        r = reported.get(part)
        if r is None:
            out.append(f"{part}: not in the full report")
            continue
        if "failed" in g:
            out.append(f"{part}: the sample's simulation failed: {g['failed']}")
            continue
        for fig, (kind, tol) in AGREE.items():
            if fig not in g and fig not in r:
                continue
            if fig not in g or fig not in r:
                out.append(f"{part}: {fig} in {'the report' if fig in r else 'the sample'} only")
                continue
            a, b = g[fig], r[fig]
            dev = abs(a - b) if kind == "abs" else abs(a / b - 1.0)
            if not dev <= tol:      # NaN fails
                out.append(f"{part}: {fig} sample {a:.6g}, report {b:.6g} "
                           f"({'' if kind == 'abs' else 'relative '}difference {dev:.3g} > {tol:g})")
    return out


# the jitter's independent check: the full report's breakdown (each source alone) added in
# quadrature against its run with all of them, seed for seed. One seed's rms over 24 periods has
# a relative standard error near 15 %: 40 % holds the two apart by 2.7 sigma and still fails
# a factor of 2.
QUADRATURE_TOL = 0.40
BREAKDOWN_KEYS = ("op-amp PHI1 source only", "op-amp PHI2 source only", "comparator source only")


def quadrature_check(r: dict) -> str | None:
    """Why a jitter run with every source disagrees with its sources alone in quadrature, or
    None (no breakdown in the run: nothing to hold)."""
    runs = r.get("runs", {})
    alone = {k: runs[k]["rms_jitter_ns"] for k in BREAKDOWN_KEYS if k in runs}
    if not alone:
        return None
    rss = math.sqrt(sum(v * v for v in alone.values()))
    first = next(iter(r["rms_jitter_ns_per_seed"].values()))
    if not abs(first / rss - 1.0) <= QUADRATURE_TOL:
        return (f"jitter with every source {first:.3g} ns against its sources alone in quadrature "
                f"{rss:.3g} ns ({', '.join(f'{k} {v:.3g}' for k, v in alone.items())}): more than "
                f"{100 * QUADRATURE_TOL:g} % apart")
    return None


# the sample's comparator static check repeats the report's (same seed, same deck, trrandom):
# both rms figures within 1 % (a factor of 2 or another deck cannot pass)
STATIC_AGREE = 0.01


def static_report_check(r: dict) -> str | None:
    """Why the jitter report's static checks (each source's transient rms against .noise, the
    method the jitter figure rests on) do not hold, or None: each of jitter.STATIC present,
    its two rms figures finite numbers, their ratio within 1 +- jitter.TOL_STATIC (recomputed:
    the report's own 'ok' is not read)."""
    st = r.get("static")
    if not isinstance(st, dict):
        return "the jitter report holds no static checks"
    for which in jitter.STATIC:
        e = st.get(which)
        if not isinstance(e, dict):
            return f"the jitter report holds no static check of {which}"
        a, b = e.get("v_tran_rms_v"), e.get("v_noise_rms_v")
        if not (_number(a) and _number(b) and b > 0):
            return f"the jitter report's static check of {which}: rms figures {a!r}, {b!r} are not numbers"
        if not abs(a / b - 1.0) <= jitter.TOL_STATIC:
            return (f"the jitter report's static check of {which}: transient {a:.4g} V against .noise "
                    f"{b:.4g} V, ratio {a / b:.3f} outside 1 +- {jitter.TOL_STATIC:g}")
    return None


def static_agreement(short, r: dict) -> str | None:
    """Why the sample's static check (sample.STATIC_WHICH) does not repeat the report's, or
    None: a failed run, another seed or source kind, an rms figure more than STATIC_AGREE off,
    or a ratio outside 1 +- jitter.TOL_STATIC."""
    which = sample.STATIC_WHICH
    if isinstance(short, str) or not isinstance(short, dict):
        return f"jitter static check ({which}): {short}"
    e = (r.get("static") or {}).get(which)
    if not isinstance(e, dict):
        return f"jitter static check ({which}): not in the jitter report"
    if (e.get("seed"), e.get("kind")) != (short["seed"], short["kind"]):
        return (f"jitter static check ({which}): the sample ran seed {short['seed']} {short['kind']}, "
                f"the report seed {e.get('seed')} {e.get('kind')}")
    for k in ("v_noise_rms_v", "v_tran_rms_v"):
        a, b = short[k], e.get(k)
        if not (_number(b) and b > 0 and abs(a / b - 1.0) <= STATIC_AGREE):
            return f"jitter static check ({which}): {k} sample {a:.5g}, report {b!r} (more than {100 * STATIC_AGREE:g} % apart)"
    ratio = short["v_tran_rms_v"] / short["v_noise_rms_v"]
    if not abs(ratio - 1.0) <= jitter.TOL_STATIC:
        return f"jitter static check ({which}): transient/.noise {ratio:.3f} outside 1 +- {jitter.TOL_STATIC:g}"
    return None


def jitter_bound(r: dict, conf: float, src: str, full: bool = False) -> dict:
    """The jitter row's figure: the upper bound of the pooled rms (jitter.bound_ns), and
    beside it the estimate and its degrees of freedom. The full report (full=True) must also
    hold static checks that pass (static_report_check)."""
    bad = quadrature_check(r) or (static_report_check(r) if full else None)
    if bad:
        return {"jitter_failed": f"FAILED: {bad}"}
    bnd = jitter.bound_ns(r, conf)
    n_seeds, dof, hi, est, extra = bnd["seeds"], bnd["dof"], bnd["upper"], bnd["estimate"], r.get("phi2_term_ns")
    return {"jitter": hi, "jitter_estimate": est, "jitter_dof": dof,
            "jitter_source": (f"{src}: {n_seeds} seed(s) x {r['n_periods']} periods, pooled "
                              f"{r['rms_jitter_ns_pooled']:.3g} ns"
                              + (f", rss with the PHI2 term {extra:.3g} ns from .noise" if extra else "")
                              + f"; estimate {est:.3g} ns, upper {100 * conf:g} % bound {hi:.3g} ns")}


# the sample's jitter short form repeats the one `make jitter` stores in its report (same seeds,
# periods and deck; trrandom repeats with its seed): the pooled rms and the PHI2 term within 1 %
SHORT_AGREE = 0.01


def jitter_agreement(short, r: dict, seeds: tuple, n_periods: int) -> str | None:
    """Why the sample's jitter short form does not repeat the report's (jitter.short_form, run
    by `make jitter` with the [checker]'s seeds and periods), or None: a failed run, none in
    the report, other seeds or another period count, the pooled rms or the PHI2 term more
    than SHORT_AGREE apart. Comparing one short draw with the full estimate is a score
    (jitter.short_form_score, printed in docs/jitter.md), not this gate: a draw of 16 periods
    falls outside its own 95 % interval one time in twenty."""
    if isinstance(short, str) or not isinstance(short, dict):
        return f"jitter short form: {short}"
    e = r.get("short_form")
    if not isinstance(e, dict):
        return "jitter short form: not in the jitter report (run `make jitter`)"
    if (tuple(e.get("seeds") or ()), e.get("n_periods")) != (tuple(seeds), n_periods):
        return (f"jitter short form: the sample ran seeds {list(seeds)} x {n_periods} periods, the report "
                f"seeds {e.get('seeds')} x {e.get('n_periods')}")
    for k in ("rms_jitter_ns_pooled", "phi2_term_ns"):
        a, b = short.get(k), e.get(k)
        if not (_number(a) and _number(b) and b > 0 and abs(a / b - 1.0) <= SHORT_AGREE):
            return (f"jitter short form: {k} sample {a!r}, report {b!r} "
                    f"(more than {100 * SHORT_AGREE:g} % apart)")
    return None


def judge(d: Design, sampled: dict, s: dict | None = None) -> dict:
    """The check's measurement from the sample and the committed reports: {'figs': {Cond:
    figures}, 'planned': the parts to judge, 'confidence', 'disagree': [..], 'unmeasured':
    {'reports': [..], 'pairs': [[row, part], ..]}, 'sources': {report: why}}. With a current
    full report every part of the checker's population is planned (a part or a figure the
    report lacks fails); with a stale or missing one, typical and the sample's parts are, and
    every (row, part) of the rest is 'not measured on this design'."""
    s = s or spec.load_all()
    pl = plan(d, s)
    sha = run.netlist_sha1(d)
    typ = typical_figures(d, sampled["typical"])
    samp = sample.part_figures(d, sampled)
    population = [cm.TYP, *pl["parts"], *pl["mc"]]
    disagree, stale, sources, unmeasured = [], [], {}, set()
    st, rep, why = reports.status("spec-full", sha)
    sources["spec-full"] = why
    if st == "current":
        figs = {cm.Cond.parse(k): g for k, g in rep["parts"].items()}
        disagree += agreement({**{str(c): g for c, g in samp.items()}, "typical": typ},
                              {**rep["parts"], "typical": rep["typical"]})
        typ.update(drift_pct(rep["typical"], rep["drift_points"]))
        planned = population
    else:
        figs = dict(samp)
        stale.append({"report": "spec-full", "command": reports.COMMANDS["spec-full"], "why": why})
        planned = [cm.TYP, *samp]
        # drift needs the rest of the population (typical's drift points, a part's 27 C twin)
        unmeasured |= {("drift", c.part()) for c in planned}
        unmeasured |= {(rid, c.part()) for rid, row in s["rows"].items() for c in population
                       if c not in planned and not row.get("layout") and spec.in_population(row, s["corners"], c)}
    conf = pl["confidence"]
    jst, jrep, jwhy = reports.status("jitter", sha)
    sources["jitter"] = jwhy
    short = sampled["jitter"]
    if jst == "current":
        typ.update(jitter_bound(jrep, conf, f"make jitter ({reports.path('jitter').name})", full=True))
        bad = jitter_agreement(short, jrep, pl["jitter_seeds"], pl["jitter_periods"])
        if bad:
            disagree.append(bad)
        bad = static_agreement(sampled.get("static", "not in the sample"), jrep)
        if bad:
            disagree.append(bad)
    else:
        stale.append({"report": "jitter", "command": reports.COMMANDS["jitter"], "why": jwhy})
        typ.update({"jitter_failed": short} if isinstance(short, str) else jitter_bound(short, conf, "short form"))
    figs[cm.TYP] = typ
    sweep.add_corner_drift({c: g for c, g in figs.items() if c != cm.TYP})
    return {"figs": figs, "planned": planned, "confidence": conf, "disagree": disagree,
            "unmeasured": {"reports": stale, "pairs": sorted([r, p] for r, p in unmeasured)}, "sources": sources}


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def row_parts(rid: str, row: dict, corners: dict, figs: dict, planned: list, skip: set = frozenset()) -> list[dict]:
    """Every planned part of a row's population: {part, value, passes, message}; a part
    without figures, without this row's figure, or with one that is not a finite number,
    fails naming it (the (row, part) pairs in `skip`, not measured on this design, are left
    out)."""
    out = []
    for c in planned:
        if not spec.in_population(row, corners, c) or (rid, c.part()) in skip:
            continue
        g = figs.get(c)
        v = None if g is None else g.get(rid)
        msg = ("no figures for this part" if g is None else
               g.get(f"{rid}_failed") or (g.get("failed") if rid not in g else None))
        if msg is None and _number(v):
            out.append({"part": c.part(), "value": v, "passes": spec.passes(row, v), "mc": bool(c.mc_seed)})
        else:
            out.append({"part": c.part(), "value": None, "passes": False, "mc": bool(c.mc_seed),
                        "message": msg or (f"no {rid} figure" if rid not in g else f"{rid} = {v!r} is not a number")})
    return out


def table(m: dict, s: dict | None = None) -> list[dict]:
    """One entry per row of the spec: its planned parts judged, worst part, Monte Carlo yield."""
    s = s or spec.load_all()
    typ = m["figs"].get(cm.TYP, {})
    skip = {tuple(p) for p in m.get("unmeasured", {}).get("pairs", [])}
    out = []
    for rid, row in s["rows"].items():
        if row.get("layout"):   # judged on the layout's figure (milestone 3), never on a simulation
            v = m.get("layout", {}).get(rid)
            parts = [] if v is None else [{"part": "layout", "value": v, "passes": spec.passes(row, v), "mc": False}]
        else:
            parts = row_parts(rid, row, s["corners"], m["figs"], m["planned"], skip)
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
        out.append({"id": rid, "name": row["name"], "request": row["brief"], "limit": spec.limit_text(row).strip(),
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
        lines.append(f"    limit (spec/relosc.toml): {r['limit']}   the request's figure: {r['request']}")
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
    ap.add_argument("--jobs", type=int, default=None, help="parallel simulations (default: the cores allowed)")
    ap.add_argument("--full", action="store_true", help="simulate the whole population into docs/reports/spec-full.json")
    a = ap.parse_args(argv)
    d = Design()
    if a.full:
        payload = full(d, a.jobs)
        path = reports.write("spec-full", payload, run.netlist_sha1(d))
        failed = [k for k, g in payload["parts"].items() if "failed" in g] + list(payload["typical_failed"])
        print(f"wrote {path} ({payload['wall_s'] / 60:.1f} min){'; FAILED: ' + ', '.join(failed) if failed else ''}")
        return 1 if failed else 0
    t0 = time.time()
    m = judge(d, sample.measure(d, a.jobs))
    tab = table(m)
    x = extracted(d)
    print(text(tab))
    print(extracted_text(x))
    for r in m["unmeasured"]["reports"]:
        print(f"not measured on this design: {r['why']}")
    for p in m["disagree"]:
        print(f"SAMPLE DOES NOT REPRODUCE THE REPORT: {p}")
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(json.dumps({"rows": tab, "parts": {str(c): g for c, g in m["figs"].items()},
                                  "extracted": None if x is None else {k: x[k] for k in ("raw", "gates", "caps_f")},
                                  "netlist_sha1": run.netlist_sha1(d), "disagree": m["disagree"],
                                  "unmeasured": m["unmeasured"], "sources": m["sources"],
                                  "wall_s": time.time() - t0}, indent=1, default=str))
    n_fail = sum(r["status"] != "pass" for r in tab)
    print(f"wrote {REPORT}; {n_fail} row(s) not met; {(time.time() - t0) / 60:.1f} min "
          f"(`make unmet` holds them against spec/unmet.toml)")
    return 1 if m["disagree"] else 0


if __name__ == "__main__":
    sys.exit(main())
