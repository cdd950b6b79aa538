"""Parts under conditions: the figures of one part (a Cond: corner, temperature, supply,
Monte Carlo seed) measured as a tester would, and a parallel runner for many parts.

A part is measured as a tester would, in one power-up (relosc.benches.steady.figures):
at the mid trim code (untrimmed frequency, and start-up from the same transient), then,
in the same transient, at the code a tester picks from that period (trimmed frequency,
duty, pulse, power); supply steps are an extra simulation asked for by name. Every figure
comes from a simulation; a failed one is reported as FAILED with its message and fails
the part's rows.
"""
import hashlib
import json
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import replace
from pathlib import Path

from relosc.benches import common as cm
from relosc.benches import startup, steady, supply
from relosc.sizing import Design

EXTRAS = ("supply",)
KINDS = ("steady", "fixed", "supply")


def _sim(d: Design, kind: str, c: cm.Cond, form: str, n_first=None):
    """One simulation of one part; returns its raw values (a dict) or 'FAILED: ...'.
    steady: the part trimmed as on a tester in one power-up (steady.figures); fixed: the
    part at its own code (c.code) only; supply: the line steps. n_first: where the run
    starts (the periods, or the supply bench's try, this part needed before)."""
    try:
        if kind == "steady":
            return steady.figures(d, c, form, n_first)
        if kind == "fixed":
            win = steady.window(d, c, form, n_first=n_first)
            return {**steady.window_figures(win, c), "startup_periods": steady.startup_periods(win, c),
                    "n_periods": win["n_periods"]}
        if kind == "supply":
            freqs, k = supply.core_freqs_hz(d, c, form, first_try=n_first or 0, with_try=True)
            return {"supply_freqs_hz": freqs, "n_periods": k}
        raise ValueError(f"unknown simulation kind {kind}")
    except (cm.MeasureError, RuntimeError) as e:
        return f"FAILED: {e}"


def _task(args):
    t0 = time.time()
    d, kind, c, form, n_first = args
    return kind, c, _sim(d, kind, c, form, n_first), time.time() - t0


def cost(kind: str, n_first) -> float:
    """Simulated CLK50 periods a simulation is expected to take (the longest start first)."""
    if kind == "steady":
        return float(sum(n_first)) if n_first else float(steady.N_TRY["short"][0] + steady.N_PICK["short"][0])
    if kind == "supply":
        return 12.0 + 6.0 * (n_first or 0)
    return float(n_first or steady.N_TRY["short"][0])


def bench_key(d: Design, form: str) -> str:
    """What a stored result depends on: the netlist, the bench sources and the form."""
    h = hashlib.sha1(cm.netlist_path(d).read_bytes())
    for mod in (cm, steady, startup, supply):
        h.update(Path(mod.__file__).read_bytes())
    return f"{h.hexdigest()}:{form}"


def load_store(store: Path | None, key: str) -> dict:
    """{(kind, cond text): raw} of the successful simulations already in `store` for `key`."""
    if store is None or not store.exists():
        return {}
    done = {}
    for n, line in enumerate(store.read_text().splitlines(), 1):
        try:
            e = json.loads(line)
        except json.JSONDecodeError as err:
            raise ValueError(f"{store}:{n}: not a JSON line ({err}); delete the file to start over") from err
        if e.get("key") == key:
            done[(e["kind"], e["cond"])] = e["raw"]
    return done


def run_sims(d: Design, sims: list[tuple[str, cm.Cond]], form: str = "short", jobs: int | None = None,
             label: str = "", store: Path | None = None, n_first: dict | None = None) -> dict:
    """Run (kind, cond) simulations in parallel, the longest first, with progress lines;
    {(kind, cond): raw}. n_first {(kind, cond): periods or try}: where each starts (what the
    part needed before). With `store` (a JSON-lines file) every successful result is
    appended as it finishes and results already there for the same netlist and benches are
    reused: a long run resumes."""
    jobs = jobs or cm.n_jobs()
    n_first = n_first or {}
    bad = {k for k, _ in sims} - set(KINDS)
    if bad:
        raise ValueError(f"unknown simulation kinds {sorted(bad)} (have {KINDS})")
    cm.netlist_path(d)   # written once, before the workers read it
    key = bench_key(d, form)
    stored = load_store(store, key)
    if store is not None:
        store.parent.mkdir(parents=True, exist_ok=True)
    out, todo = {}, []
    for k, c in dict.fromkeys(sims):
        if (k, str(c)) in stored:
            out[(k, c)] = stored[(k, str(c))]
        else:
            todo.append((k, c))
    if out:
        print(f"  {label}{len(out)} simulations reused from {store}", flush=True)
    todo.sort(key=lambda kc: -cost(kc[0], n_first.get(kc)))
    t_start = time.time()
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        pending = {ex.submit(_task, (d, k, c, form, n_first.get((k, c)))): (k, c) for k, c in todo}
        n_run = 0
        while pending:
            finished, _ = wait(pending, return_when=FIRST_COMPLETED)
            for f in finished:
                pending.pop(f)
                kind, c, raw, dt = f.result()
                if store is not None and isinstance(raw, dict):
                    with store.open("a") as fh:
                        fh.write(json.dumps({"key": key, "kind": kind, "cond": str(c), "raw": raw}) + "\n")
                n_run += 1
                out[(kind, c)] = raw
                state = raw if isinstance(raw, str) else "done"
                print(f"  {label}[{n_run} done, {len(pending)} to go] {kind:8s} {c}  {state} ({dt:.0f} s, "
                      f"{time.time() - t_start:.0f} s elapsed)", flush=True)
    return out


def measure_parts(d: Design, conds: list[cm.Cond], form: str = "short", trim: bool = True,
                  extras: tuple = (), jobs: int | None = None, label: str = "",
                  store: Path | None = None, n_first: dict | None = None) -> dict:
    """{cond: figures} for parts at the mid code (cond.code must be d.trim_mid); trim=False:
    at the mid code only (fixed), no code picked."""
    for c in conds:
        if c.code != d.trim_mid:
            raise ValueError(f"{c}: parts are measured from the mid code {d.trim_mid}")
    bad = set(extras) - set(EXTRAS)
    if bad:
        raise ValueError(f"unknown extra simulations {sorted(bad)} (have {EXTRAS})")
    main = "steady" if trim else "fixed"
    sims = [(main, c) for c in conds] + [(k, c) for c in conds for k in extras]
    raw = run_sims(d, sims, form, jobs, label, store, n_first)
    return {c: part_figures(d, c, raw, extras, main) for c in conds}


def part_figures(d: Design, c: cm.Cond, raw: dict, extras: tuple = (), main: str = "steady") -> dict:
    """Spec-table figures of one part from its simulations; a failed one leaves its message.
    From a steady run (trimmed in one power-up): untrimmed frequency and start-up at the mid
    code, the picked code, and the trimmed frequency, duty, pulse and power there (the
    one-shot's current moves with the code); from a fixed run: all at the part's code."""
    r = raw[(main, c)]
    if isinstance(r, str):
        return {"failed": r}
    fig: dict = {"f_untrimmed": 100.0 * (1.0 / r["period_s"] / d.f_out_hz - 1.0), "f_out_khz": 1e-3 / r["period_s"],
                 "startup": r["startup_periods"], "n_periods": r["n_periods"]}
    used = ""
    if main == "steady":
        fig["trim_code"] = r["picked_code"]
        fig["f_trimmed"] = 100.0 * (1.0 / r["picked_period_s"] / d.f_out_hz - 1.0)
        used = "picked_"
    fig["duty"] = r[f"{used}duty_pct"]
    fig["pulse_width"] = r[f"{used}pulse_s"] * 1e6
    fig["power"] = r[f"{used}power_w"] * 1e6
    for kind in extras:
        merge_extra(fig, kind, raw[(kind, c)])
        if isinstance(raw[(kind, c)], dict):
            fig[f"n_{kind}"] = raw[(kind, c)]["n_periods"]
    return fig


def merge_extra(fig: dict, kind: str, raw) -> None:
    """Add one extra simulation's figure (supply steps) to a part's figures, which must
    already hold its f_out_khz; a failed simulation leaves its message."""
    if isinstance(raw, str):
        fig["failed"] = raw
    elif kind == "supply":
        fig["supply_sens"] = abs(supply.sens_pct_per_v(raw["supply_freqs_hz"], 2e3 * fig["f_out_khz"]))
    else:
        raise ValueError(f"unknown extra simulation {kind}")


def add_corner_drift(figs: dict) -> None:
    """Drift of a part at 1.2 V against the same part at 27 C (same code), where both were
    measured: f(T)/f(27 C) - 1 in %, as the part's 'drift' figure; a measured part at 27 C
    and 1.2 V has drift 0 by definition (unless it carries one already)."""
    for c, g in figs.items():
        if c.vdd_v != 1.2 or c.mc_seed or "f_out_khz" not in g:
            continue
        ref = figs.get(replace(c, temp_c=27.0))
        if c.temp_c == 27.0:
            g.setdefault("drift", 0.0)
        elif ref and "f_out_khz" in ref:
            g["drift"] = 100.0 * (g["f_out_khz"] / ref["f_out_khz"] - 1.0)


def write_parts_json(path, figs: dict, **extra) -> None:
    """The parts' figures (keyed by their condition text) and extra fields, as JSON."""
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"parts": {str(c): g for c, g in figs.items()}, **extra}, indent=1))


def exit_code(figs: dict) -> int:
    """1 (and the list on stderr) if any part's simulation failed."""
    failed = [str(c) for c, g in figs.items() if "failed" in g]
    if failed:
        print(f"{len(failed)} parts failed: {failed}", file=sys.stderr)
    return 1 if failed else 0
