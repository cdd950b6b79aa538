"""The fixed sample CI re-measures, in one process pool: typical (the short benches), the
extreme parts and Monte Carlo seeds that spec/relosc.toml's [checker] names as the sample, the
jitter short form, and the reference decks the bench is held to. The tests and the
specification check share its runs: it is simulated once per netlist and bench sources
(build/sample/sample.json, keyed by them) and read back after.

Each sample part starts at the length the committed full report (`make spec-full`) recorded
for it, so that the same deck runs and the figures can be held to the report's.
"""
import hashlib
import json
from dataclasses import replace
from pathlib import Path

from relosc import reports, spec
from relosc.benches import common as cm
from relosc.benches import jitter, pool, run, settling, startup, steady, supply, sweep
from relosc.sizing import Design

OUT = cm.BUILD / "sample"
# the reference deck of before issue 15, at typical and at the slow, hot, low-supply part
REFERENCE = (cm.TYP, cm.Cond(mos="mos_ss", res="res_wcs", cap="cap_wcs", temp_c=85.0, vdd_v=1.08))
# expected CPU cost of a task, in CLK50 periods of the steady bench (the costliest start first)
COST = {"steady_code7": 10, "supply_freqs": 12, "period_half_step": 8, "t_settle": 1, "reference": 8, "jitter": 30,
        "static": 4}
# the jitter report's comparator static check, repeated (trrandom repeats with its seed, so
# the report's figures must come back); the op-amp's PHI2 one (trnoise) cannot repeat: a test
STATIC_WHICH, STATIC_SEED = "comparator", 1
SOURCES = (cm, steady, startup, supply, settling, run, sweep, jitter, pool)


def plan(d: Design, s: dict | None = None) -> dict:
    """The sample's parts from the spec file's [checker]: {'parts', 'mc', 'jitter_seeds',
    'jitter_periods'}."""
    ck = (s or spec.load_all())["checker"]
    return {"parts": [cm.Cond(**p, code=d.trim_mid) for p in ck["sample_parts"]],
            "mc": [cm.Cond(mc_seed=k, code=d.trim_mid) for k in ck["sample_mc_seeds"]],
            "jitter_seeds": tuple(ck["jitter_seeds"]), "jitter_periods": int(ck["jitter_periods"])}


def recorded_lengths(rep: dict | None) -> dict:
    """{(kind, cond): periods or try} a full report recorded for its parts."""
    out = {}
    for text, g in ((rep or {}).get("parts") or {}).items():
        try:
            c = cm.Cond.parse(text)
        except ValueError:
            continue
        if "n_periods" in g:
            out[("steady", c)] = tuple(g["n_periods"])
        if "n_supply" in g:
            out[("supply", c)] = g["n_supply"]
    return out


def key(d: Design, pl: dict, n_first: dict) -> str:
    """What the sample's results depend on: the netlist, the bench sources, the sample's parts
    and where they start."""
    h = hashlib.sha1()
    h.update(cm.netlist_path(d).read_bytes())
    for mod in SOURCES:
        h.update(Path(mod.__file__).read_bytes())
    h.update(repr(sorted((str(c) for c in pl["parts"] + pl["mc"]))).encode())
    h.update(repr((pl["jitter_seeds"], pl["jitter_periods"], sorted((k, str(c), v) for (k, c), v in n_first.items()))).encode())
    return h.hexdigest()


def _jitter_short(d: Design, seeds: tuple, n_periods: int) -> dict:
    """The jitter short form: the PHI2 term from .noise at X (its static check is a test),
    one transient per seed with the other sources; no breakdown (the full report has it)."""
    return jitter.short_form(d, seeds, n_periods, jobs=1)


def _static(d: Design) -> dict:
    return jitter.static_check(None, d, cm.TYP, seed=STATIC_SEED, which=STATIC_WHICH)


def _reference(d: Design, c: cm.Cond) -> dict:
    return steady.reference_figures(d, c)


def _bench(name: str, d: Design) -> dict:
    """One typical bench of run.py: its raw values, or {name: 'FAILED: ...'}."""
    n, v, _ = run._task(name, d, "short")
    return v if isinstance(v, dict) else {n: v}


def tasks(d: Design, pl: dict, n_first: dict) -> dict:
    """{task name: (fn, args, cost)} of the whole sample."""
    t = {}
    for b in run.bench_names("short"):
        t[f"bench nominal {b}"] = (_bench, (b, d), COST.get(b, 5))
    for c in pl["parts"] + pl["mc"]:
        kinds = ("steady", "supply") if c.mc_seed else ("steady",)
        for k in kinds:
            t[f"{k} {c}"] = (sweep._sim, (d, k, c, "short", n_first.get((k, c))), sweep.cost(k, n_first.get((k, c))))
    t["jitter short form"] = (_jitter_short, (d, pl["jitter_seeds"], pl["jitter_periods"]), COST["jitter"])
    t["jitter static check"] = (_static, (d,), COST["static"])
    for c in REFERENCE:
        t[f"reference {c}"] = (_reference, (d, c), COST["reference"])
    return t


def measure(d: Design = Design(), jobs: int | None = None, s: dict | None = None) -> dict:
    """The sample's results, simulated once per key: {'typical': raw,
    'parts': {cond: {kind: raw}}, 'jitter': jitter result, 'static': the comparator's static
    check (or its failure), 'reference': {cond: figures},
    'key', 'n_first'}; read back from build/sample/sample.json when its key is this one."""
    s = s or spec.load_all()
    pl = plan(d, s)
    status, rep, _ = reports.status("spec-full", run.netlist_sha1(d))
    n_first = recorded_lengths(rep)
    want = {k: v for k, v in n_first.items() if k[1] in pl["parts"] + pl["mc"]}
    k = key(d, pl, want)
    path = OUT / "sample.json"
    try:
        saved = json.loads(path.read_text())
        if saved.get("key") == k:
            return _parse(saved)
    except (OSError, json.JSONDecodeError):
        pass
    cm.netlist_path(d)      # written once, before the workers read it
    print(f"the CI sample ({len(pl['parts'])} extreme parts, {len(pl['mc'])} Monte Carlo seeds, typical, "
          f"jitter short form, reference decks):", flush=True)
    secs: dict = {}
    res = pool.run(tasks(d, pl, want), jobs, "sample ", secs)
    out = {"key": k, "n_first": {f"{kk} {c}": v for (kk, c), v in want.items()}, "seconds": secs,
           "typical": _bench_raw(res, "nominal"),
           "parts": {str(c): {kind: res[f"{kind} {c}"] for kind in ("steady", "supply") if f"{kind} {c}" in res}
                     for c in pl["parts"] + pl["mc"]},
           "jitter": res["jitter short form"], "static": res["jitter static check"],
           "reference": {str(c): res[f"reference {c}"] for c in REFERENCE}}
    OUT.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(out, indent=1, default=float))
    return _parse(out)


def _bench_raw(res: dict, name: str) -> dict:
    """The run.py raw dict of one design's benches (a failed bench: its message)."""
    raw = {}
    for k, v in res.items():
        if k.startswith(f"bench {name} "):
            raw.update(v if isinstance(v, dict) else {k[len(f"bench {name} "):]: v})
    return raw


def _parse(saved: dict) -> dict:
    return {**saved, "parts": {cm.Cond.parse(c): v for c, v in saved["parts"].items()},
            "reference": {cm.Cond.parse(c): v for c, v in saved["reference"].items()}}


def part_figures(d: Design, sampled: dict) -> dict:
    """{cond: spec figures} of the sample's extreme and Monte Carlo parts."""
    out = {}
    for c, raws in sampled["parts"].items():
        raw = {(k, c): v for k, v in raws.items()}
        out[c] = sweep.part_figures(d, c, raw, ("supply",) if c.mc_seed else ())
    return out
