"""Run the benches (in parallel, one process per simulation) and collect figures.

`python -m relosc.benches.run [--form short|long] [--benches a,b] [--jobs N]` writes
build/bench/nominal-<form>.json (with --benches: nominal-<form>-<a+b>.json): {figure: value}
in the spec table's units, with the raw bench values and the netlist's SHA-1.
"""
import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace

from relosc import analysis as an
from relosc.benches import common as cm
from relosc.benches import settling, steady, supply
from relosc.sizing import Design

DESIGNS = {"nominal": Design()}
OUT = cm.BUILD / "bench"


def _task(name: str, d: Design, form: str) -> tuple[str, object, float]:
    """One simulation and the figures measured on it (steady_code7 feeds six benches: period,
    duty, pulse, power, the PULSE/CLK50 edge check and start-up, from its power-up)."""
    t0 = time.time()
    c = cm.TYP
    try:
        if name.startswith("steady_code"):
            code = int(name[len("steady_code"):])
            ck = replace(c, code=code)
            if code == d.trim_mid:
                # the part trimmed as on a tester in one power-up: the mid window (period,
                # start-up, the PULSE/CLK50 edge check), the code picked, the window there
                f, pw = steady.trimmed(d, ck, form)
                v = {f"period_code{code}": f["period_s"], "period_picked": f["picked_period_s"],
                     "picked_code": f["picked_code"], "duty": f["picked_duty_pct"], "pulse_width": f["picked_pulse_s"],
                     "power": f["picked_power_w"], "startup": f["startup_periods"],
                     "pulse_after_clk50_fall": steady.pulse_after_clk50_fall_s(pw["mid"], ck),
                     "n_periods": f["n_periods"], "steady": f}
            else:      # the long form's other codes, each fixed
                v = {f"period_code{code}": steady.window_figures(steady.window(d, ck, form), ck)["period_s"]}
        elif name.startswith("fixed_code"):
            # the part at one code from power-up, no trim step (a part whose frequency is far off)
            code = int(name[len("fixed_code"):])
            ck = replace(c, code=code)
            win = steady.window(d, ck, form)
            f = steady.window_figures(win, ck)
            v = {f"period_code{code}": f["period_s"], "duty": f["duty_pct"], "pulse_width": f["pulse_s"],
                 "power": f["power_w"], "startup": steady.startup_periods(win, ck)}
        elif name == "period_half_step":
            # the step check: the bench's period again at half its reltol and a 50 ns step cap
            v = {name: steady.period_s(d, c, form, tstep_s=50e-9, options=steady.TIGHT_OPTIONS)}
        elif name.startswith("static_vdd"):      # a static point: the part powered up at that VDD
            v = {name: steady.period_s(d, replace(c, vdd_v=float(name[len("static_vdd"):])), form)}
        elif name == "supply_freqs":
            v = {name: supply.core_freqs_hz(d, c, form)}
        elif name == "t_settle":
            v = {name: settling.t_settle_s(d, c)}
        else:
            raise ValueError(f"unknown bench {name}")
        return name, v, time.time() - t0
    except (cm.MeasureError, RuntimeError) as e:
        return name, f"FAILED: {e}", time.time() - t0


def bench_names(form: str) -> list[str]:
    # short form: the mid code (and the one a tester picks, added by run_all); the trim's
    # ends are measured at the extreme parts (codes 0 and 15) and all 16 codes in the long form
    codes = [7] if form == "short" else list(range(16))
    names = [f"steady_code{k}" for k in codes]
    names += ["supply_freqs", "t_settle", "period_half_step"]
    return names


def run_all(d: Design, form: str, names: list[str] | None = None, jobs: int | None = None) -> dict:
    return run_many({"": (d, names)}, form, jobs)[""]


def run_many(cases: dict, form: str, jobs: int | None = None) -> dict:
    """{key: raw} for cases {key: (design, bench names or None for all)}, all in one pool
    (the mid code's steady bench trims the part as a tester would in the same power-up)."""
    jobs = jobs or cm.n_jobs()
    todo = {k: (d, names or bench_names(form)) for k, (d, names) in cases.items()}
    for d, _ in todo.values():
        cm.netlist_path(d)   # written here, before the workers read it
    res = {k: {} for k in todo}
    times = {k: {} for k in todo}

    def collect(tasks):
        with ProcessPoolExecutor(max_workers=jobs) as ex:
            futs = [(k, ex.submit(_task, n, todo[k][0], form)) for k, n in tasks]
            for i, (k, f) in enumerate(futs, 1):
                n, v, dt = f.result()
                res[k].update(v if isinstance(v, dict) else {n: v})
                times[k][n] = dt
                print(f"  [{i}/{len(tasks)}] {k + ' ' if k else ''}{n:18s} "
                      f"{v if isinstance(v, str) else 'done'} ({dt:.1f} s)", flush=True)

    # the longest benches first, so the pool ends together
    collect(sorted([(k, n) for k, (_, names) in todo.items() for n in names],
                   key=lambda kn: BENCH_ORDER.get(kn[1], 2.5)))
    for k in res:
        res[k]["_sim_time_s"] = times[k]
    return res


# every bench name _task knows
BENCH_NAME = re.compile(r"steady_code\d+|fixed_code\d+|period_half_step|static_vdd[\d.]+|supply_freqs|t_settle")
# bench names by run time, longest first (steady codes: 2.5)
BENCH_ORDER = {"supply_freqs": 1, "period_half_step": 2, "t_settle": 3}


def picked_code(d: Design, period_mid_s: float) -> int:
    """Trim code a tester picks from the CLK50 period measured at the mid code."""
    x_rc = d.f_out_hz * period_mid_s  # the part's R*C relative to nominal (> 1: too slow)
    return an.best_trim_code(x_rc, d.trim_step, d.trim_mid)


def figures(d: Design, raw: dict) -> dict:
    """The spec-table figures (and design checks) from the raw bench values."""
    def ok(k):
        return k in raw and not isinstance(raw[k], str)

    fig = {}
    if ok("period_code7"):
        fig["f_untrimmed"] = 100.0 * (1.0 / raw["period_code7"] / d.f_out_hz - 1.0)
        fig["f_out_khz"] = 1e-3 / raw["period_code7"]
    if ok("period_picked"):
        # the tester's procedure, in the same power-up: measure at the mid code, pick, measure again
        fig["trim_code"] = raw["picked_code"]
        fig["f_trimmed"] = 100.0 * (1.0 / raw["period_picked"] / d.f_out_hz - 1.0)
    if all(ok(f"period_code{k}") for k in range(16)):
        # long form: every code; a higher code adds C2, so each step must lengthen the period
        steps = [100.0 * (raw[f"period_code{k + 1}"] / raw[f"period_code{k}"] - 1.0) for k in range(15)]
        fig["trim_step_min_pct"], fig["trim_step_max_pct"] = min(steps), max(steps)
    if ok("duty"):
        fig["duty"] = raw["duty"]
    if ok("pulse_width"):
        fig["pulse_width"] = raw["pulse_width"] * 1e6
    if ok("power"):
        fig["power"] = raw["power"] * 1e6
    if ok("pulse_after_clk50_fall"):
        fig["pulse_after_clk50_fall_us"] = raw["pulse_after_clk50_fall"] * 1e6
    if ok("supply_freqs") and ok("period_code7"):
        # the spec row is a magnitude; the sign is kept beside it
        fig["supply_sens_signed"] = supply.sens_pct_per_v(raw["supply_freqs"], 2.0 / raw["period_code7"])
        fig["supply_sens"] = abs(fig["supply_sens_signed"])
    if ok("startup"):
        fig["startup"] = raw["startup"]
    if ok("t_settle"):
        fig["t_settle_us"] = raw["t_settle"] * 1e6 if math.isfinite(raw["t_settle"]) else float("inf")
    if ok("static_vdd1.08") and ok("static_vdd1.32") and ok("period_code7"):
        # the supply row from static points, the line-step bench's independent twin
        fig["supply_sens_static_signed"] = (100.0 * (raw["static_vdd1.08"] / raw["static_vdd1.32"] - 1.0)
                                            * raw["period_code7"] / raw["static_vdd1.08"] / (supply.V_HI - supply.V_LO))
    if ok("period_half_step") and ok("period_code7"):
        fig["step_check_pct"] = 100.0 * abs(raw["period_half_step"] / raw["period_code7"] - 1.0)
    return fig


def netlist_sha1(d: Design) -> str:
    import hashlib
    return hashlib.sha1(cm.netlist_path(d).read_bytes()).hexdigest()


def save_result(design: str, form: str, raw: dict, wall_s: float, subset: list[str] | None = None) -> dict:
    """build/bench/<design>-<form>[-<subset joined by +>].json with the netlist's hash it was
    measured on."""
    d = DESIGNS[design]
    out = {"design": design, "form": form, "raw": raw, "figures": figures(d, raw), "wall_s": wall_s,
           "netlist_sha1": netlist_sha1(d)}
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{design}-{form}{'-' + '+'.join(subset) if subset else ''}.json"
    path.write_text(json.dumps(out, indent=1, default=float))
    out["path"] = path
    return out


def load_fresh(design: str, form: str) -> dict | None:
    """A saved full result measured on the current netlist with no failed bench, else None."""
    path = OUT / f"{design}-{form}.json"
    try:
        res = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError):
        return None
    if res.get("netlist_sha1") != netlist_sha1(DESIGNS[design]) or \
            any(isinstance(v, str) for v in res.get("raw", {}).values()):
        return None
    return res


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--form", choices=("short", "long"), default="short")
    ap.add_argument("--design", choices=sorted(DESIGNS), default="nominal")
    ap.add_argument("--benches", default=None,
                    help="comma-separated bench names to run (default: the form's benches); also "
                         "fixed_code<k> and static_vdd<v>")
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    d = DESIGNS[a.design]
    names = [n for n in a.benches.split(",") if n] if a.benches else None
    if a.benches is not None and not names:
        ap.error("--benches: no bench named")
    unknown = [n for n in names or [] if not BENCH_NAME.fullmatch(n)]
    if unknown:
        ap.error(f"--benches: unknown bench(es) {', '.join(unknown)}")
    t0 = time.time()
    print(f"benches ({a.form}) on design {a.design}" + (f": {', '.join(names)}" if names else ""))
    raw = run_all(d, a.form, names, jobs=a.jobs)
    out = save_result(a.design, a.form, raw, time.time() - t0, subset=names)
    path = out["path"]
    for k, v in out["figures"].items():
        print(f"  {k:16s} {v:.4g}")
    fails = [k for k, v in raw.items() if isinstance(v, str)]
    print(f"wrote {path} in {out['wall_s']:.0f} s" + (f"; FAILED benches: {fails}" if fails else ""))
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
