"""Parts under conditions: the figures of one part (a Cond: corner, temperature, supply,
Monte Carlo seed) measured as a tester would, and a parallel runner for many parts.

A part is measured at the mid trim code (untrimmed frequency, duty, pulse, power, and
start-up from the same power-up transient), then at the code a tester picks from that
period (trimmed frequency); supply steps are an extra simulation asked for by name. Every
figure comes from a simulation; a failed one is reported as FAILED with its message and
fails the part's rows.
"""
import hashlib
import json
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import replace
from pathlib import Path

from relosc.benches import common as cm
from relosc.benches import run, startup, steady, supply
from relosc.sizing import Design

EXTRAS = ("supply",)


def _sim(d: Design, kind: str, c: cm.Cond, form: str, n_first: int | None = None):
    """One simulation of one part; returns its raw values (a dict) or 'FAILED: ...'.
    n_first: the CLK50 periods a steady run starts from (what the part's mid-code run needed)."""
    try:
        if kind == "steady":
            return steady.figures(d, c, form, n_first)
        if kind == "supply":
            return {"supply_freqs_hz": supply.core_freqs_hz(d, c, form)}
        raise ValueError(f"unknown simulation kind {kind}")
    except (cm.MeasureError, RuntimeError) as e:
        return f"FAILED: {e}"


def _task(args):
    t0 = time.time()
    d, kind, c, form, n_first = args
    return kind, c, _sim(d, kind, c, form, n_first), time.time() - t0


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
             label: str = "", store: Path | None = None, then=None) -> dict:
    """Run (kind, cond) simulations in parallel with progress lines; {(kind, cond): raw}.
    `then(kind, cond, raw)` names further simulations a result asks for (the code a tester
    picks), as (kind, cond, n_first); they join the same pool at once, so it never waits
    for a batch to end.
    With `store` (a JSON-lines file) every successful result is appended as it finishes and
    results already there for the same netlist and benches are reused: a long run resumes."""
    jobs = jobs or cm.n_jobs()
    cm.netlist_path(d)   # written once, before the workers read it
    key = bench_key(d, form)
    stored = load_store(store, key)
    if store is not None:
        store.parent.mkdir(parents=True, exist_ok=True)
    out, pending, n_reused, t_start = {}, {}, 0, time.time()
    with ProcessPoolExecutor(max_workers=jobs) as ex:

        def ask(k: str, c: cm.Cond, n_first: int | None = None) -> None:
            nonlocal n_reused
            if (k, c) in out or (k, c) in pending.values():
                return
            if (k, str(c)) in stored:
                n_reused += 1
                done(k, c, stored[(k, str(c))])
            else:
                pending[ex.submit(_task, (d, k, c, form, n_first))] = (k, c)

        def done(k: str, c: cm.Cond, raw) -> None:
            out[(k, c)] = raw
            for k2, c2, n2 in (then(k, c, raw) if then else ()):
                ask(k2, c2, n2)

        for k, c in sims:
            ask(k, c)
        if n_reused:
            print(f"  {label}{n_reused} simulations reused from {store}", flush=True)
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
                state = raw if isinstance(raw, str) else "done"
                print(f"  {label}[{n_run} done, {len(pending)} to go] {kind:8s} {c}  {state} ({dt:.0f} s, "
                      f"{time.time() - t_start:.0f} s elapsed)", flush=True)
                done(kind, c, raw)
    return out


def then_trim(d: Design, conds) -> callable:
    """A `then` for run_sims: each part's mid-code steady result asks for the code a tester
    picks, simulated from the length the mid-code run needed to settle (the same part settles
    alike at a neighbouring code; the window is still checked)."""
    conds = set(conds)

    def follow(kind: str, c: cm.Cond, raw):
        if kind == "steady" and c in conds and isinstance(raw, dict):
            return [("steady", replace(c, code=run.picked_code(d, raw["period_s"])), raw.get("n_periods"))]
        return []
    return follow


def measure_parts(d: Design, conds: list[cm.Cond], form: str = "short", trim: bool = True,
                  extras: tuple = (), jobs: int | None = None, label: str = "",
                  store: Path | None = None) -> dict:
    """{cond: figures} for parts at the mid code (cond.code must be d.trim_mid)."""
    for c in conds:
        if c.code != d.trim_mid:
            raise ValueError(f"{c}: parts are measured from the mid code {d.trim_mid}")
    bad = set(extras) - set(EXTRAS)
    if bad:
        raise ValueError(f"unknown extra simulations {sorted(bad)} (have {EXTRAS})")
    sims = [("steady", c) for c in conds] + [(k, c) for c in conds for k in extras]
    raw = run_sims(d, sims, form, jobs, label, store, then_trim(d, conds) if trim else None)
    picks = pick_codes(d, conds, raw) if trim else {}
    return {c: part_figures(d, c, raw, picks.get(c), extras) for c in conds}


def pick_codes(d: Design, conds: list[cm.Cond], raw: dict) -> dict:
    """{cond: the cond at the code a tester picks from its mid-code period} (measured parts)."""
    out = {}
    for c in conds:
        r = raw[("steady", c)]
        if isinstance(r, dict):
            out[c] = replace(c, code=run.picked_code(d, r["period_s"]))
    return out


def part_figures(d: Design, c: cm.Cond, raw: dict, pick: cm.Cond | None, extras: tuple) -> dict:
    """Spec-table figures of one part; a failed simulation leaves its message instead."""
    fig: dict = {}
    r = raw[("steady", c)]
    if isinstance(r, str):
        return {"failed": r}
    fig["f_untrimmed"] = 100.0 * (1.0 / r["period_s"] / d.f_out_hz - 1.0)
    fig["f_out_khz"] = 1e-3 / r["period_s"]
    fig["startup"] = r["startup_periods"]          # the mid-code run's own power-up
    # duty, pulse and power of the part as used: trimmed (the one-shot current moves with the code)
    used = r
    if pick is not None:
        rp = raw[("steady", pick)]
        fig["trim_code"] = pick.code
        if isinstance(rp, str):
            fig["failed"] = rp
        else:
            fig["f_trimmed"] = 100.0 * (1.0 / rp["period_s"] / d.f_out_hz - 1.0)
            used = rp
    fig["duty"] = used["duty_pct"]
    fig["pulse_width"] = used["pulse_s"] * 1e6
    fig["power"] = used["power_w"] * 1e6
    for kind in extras:
        merge_extra(fig, kind, raw[(kind, c)])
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
    measured: f(T)/f(27 C) - 1 in %, as the part's 'drift' figure."""
    for c, g in figs.items():
        ref = figs.get(replace(c, temp_c=27.0))
        if c.temp_c != 27.0 and c.vdd_v == 1.2 and not c.mc_seed and ref and "f_out_khz" in g and "f_out_khz" in ref:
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
