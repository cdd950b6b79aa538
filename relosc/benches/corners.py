"""Corners: the kit's MOS, RES and CAP corners crossed with temperature and supply, and a
temperature sweep. `python -m relosc.benches.corners [--temp-only | --full]` writes
build/corners/corners.json and docs/corners.md (docs/corners-full.md with --full).

The sections, temperatures and supplies are the spec file's [corners]; each row's
population is its [row.where] (relosc.spec). `--full` (`make corners-full`) runs the union
of every row's population: 5 MOS x 3 RES x 3 CAP x 3 T x 3 VDD = 405 parts. The default
(`make corners`) reduces it by this argument: the period is C2*VCM/Iref with
Iref = (VDD - VCM)/R, so the passives enter as the product R*C2 (times their temperature
coefficients) and the MOS devices, the supply and the temperature enter only through
small terms (op-amp offset and gain, ramp resistance). The frequency therefore factors as
f = f_RC(res, cap, T) * (1 + delta(mos, T, VDD)), and the cross splits into
  (a) MOS x T x VDD at res_typ/cap_typ (45 parts): delta, supply sensitivity, drift,
      duty, pulse and power over MOS corners;
  (b) RES x CAP x T at mos_tt, 1.2 V (24 more parts): f_RC;
  (c) the spec check's extreme parts ([checker] parts), among them the two stacked
      extremes, simulated and compared with the product of (a) and (b): the check that
      the factorisation holds.
Each part is trimmed as on a tester: measured at the mid code, the code picked, measured
again.
Start-up is read at every part from its mid-code run, which starts with the VDD ramp
(relosc.benches.startup). Every figure is a simulation: the reduced run judges each row
only on the parts it ran.
"""
import argparse
import itertools
import json
import sys
import time

from relosc import reports, spec
from relosc.benches import common as cm
from relosc.benches import sweep
from relosc.benches.run import netlist_sha1   # (this module has a run() of its own)
from relosc.sizing import Design

SPEC = spec.load_all()
TEMPS_C = tuple(SPEC["corners"]["temps_c"])
VDDS_V = tuple(SPEC["corners"]["vdds_v"])
TEMPS_INFO_C = tuple(SPEC["corners"]["temps_info_c"])
MOS = tuple(SPEC["corners"]["mos"])
RES = tuple(SPEC["corners"]["res"])
CAP = tuple(SPEC["corners"]["cap"])
OUT = cm.BUILD / "corners"
DOC = cm.BUILD.parent / "docs" / "corners.md"
CHECKER_PARTS = tuple(cm.Cond(**p) for p in SPEC["checker"]["parts"])
# the stacked extremes: both passives off typical and the supply at an end
EXTREMES = tuple(c for c in CHECKER_PARTS if c.res != "res_typ" and c.cap != "cap_typ" and c.vdd_v != 1.2)


def mos_cross() -> list[cm.Cond]:
    return [cm.Cond(mos=m, temp_c=t, vdd_v=v) for m, t, v in itertools.product(MOS, TEMPS_C, VDDS_V)]


def passive_cross() -> list[cm.Cond]:
    return [cm.Cond(res=r, cap=c, temp_c=t) for r, c, t in itertools.product(RES, CAP, TEMPS_C)]


def full_cross(s: dict = SPEC) -> list[cm.Cond]:
    """The union of every row's population at the sweep's points (in file order)."""
    parts = [cm.Cond(**p) for row in s["rows"].values() for p in spec.population(row, s["corners"])]
    return list(dict.fromkeys(parts))


def temp_sweep() -> list[cm.Cond]:
    return [cm.Cond(temp_c=t) for t in sorted(TEMPS_C + TEMPS_INFO_C)]


def reduced_cross() -> list[cm.Cond]:
    return list(dict.fromkeys(mos_cross() + passive_cross() + list(CHECKER_PARTS) + temp_sweep()))


def run(d: Design, temp_only: bool = False, full: bool = False) -> dict:
    sweep_conds = temp_sweep()
    conds = sweep_conds if temp_only else list(dict.fromkeys((full_cross() + sweep_conds) if full
                                                             else reduced_cross()))
    return sweep.measure_parts(d, conds, "short", trim=not temp_only, label="corners ")


def summary(d: Design, figs: dict, sp: dict = SPEC) -> dict:
    """Per spec row: min .. max over the measured parts of its population, how many of the
    population's parts were measured, and the verdict on those; and information beyond the
    rows (untrimmed frequency at typical passives, supply sensitivity from the VDD axis of
    each MOS corner and temperature, the most power a part draws)."""
    sweep.add_corner_drift(figs)
    s = {"rows": {}}
    for rid, row in sp["rows"].items():
        inside = [(c, g) for c, g in figs.items() if spec.in_population(row, sp["corners"], c)]
        v = [g[rid] for _, g in inside if rid in g]
        failed = [str(c) for c, g in inside if "failed" in g]
        s["rows"][rid] = {"range": (min(v), max(v)) if v else None, "n": len(v),
                          "n_population": len(spec.population(row, sp["corners"])),
                          "met": bool(v) and not failed and all(spec.passes(row, x) for x in v), "failed": failed}
    mos = [g["f_untrimmed"] for c, g in figs.items()
           if c.res == "res_typ" and c.cap == "cap_typ" and c.temp_c in TEMPS_C and "f_untrimmed" in g]
    s["f_untrimmed_typ_passives"] = (min(mos), max(mos)) if mos else None
    sens = []
    for m in MOS:
        for t in TEMPS_C:
            f = {v: figs.get(cm.Cond(mos=m, temp_c=t, vdd_v=v), {}).get("f_out_khz") for v in VDDS_V}
            if None not in f.values():
                sens.append(100.0 * (f[VDDS_V[-1]] - f[VDDS_V[0]]) / f[1.2] / (VDDS_V[-1] - VDDS_V[0]))
    s["supply_sens_axis"] = (min(sens), max(sens)) if sens else None
    pw = [(g["power"], str(c)) for c, g in figs.items() if "power" in g and c.temp_c in TEMPS_C]
    s["power_max_part"] = max(pw) if pw else None
    s["factorisation_pct"] = factorisation_error_pct(figs)
    return s


def factorisation_error_pct(figs: dict) -> list:
    """Measured extreme part against f_RC(res, cap, T) * (1 + delta(mos, T, VDD))."""
    out = []
    for x in EXTREMES:
        parts = [x, cm.Cond(mos=x.mos, temp_c=x.temp_c, vdd_v=x.vdd_v),
                 cm.Cond(res=x.res, cap=x.cap, temp_c=x.temp_c), cm.Cond(temp_c=x.temp_c)]
        f = [figs.get(p, {}).get("f_out_khz") for p in parts]
        if None not in f:
            out.append((str(x), 100.0 * (f[0] / (f[1] * f[2] / f[3]) - 1.0)))
    return out


def _fmt(v) -> str:
    return "-" if v is None else (f"{v[0]:.3g} .. {v[1]:.3g}" if isinstance(v, tuple) else f"{v:.4g}")


def report_md(d: Design, figs: dict, s: dict, wall_s: float, full: bool = False, made: str = "") -> str:
    how = ("the whole population of every row (`make corners-full`)" if full else
           "the reduced cross (argument in `relosc/benches/corners.py`): MOS x T x VDD at typical "
           "passives, RES x CAP x T at mos_tt 1.2 V, and the spec check's extreme parts")
    lines = [f"# Corners and temperature (generated by `make corners{'-full' if full else ''}`)", "",
             made or reports.made_by(f"make corners{'-full' if full else ''}"), "",
             f"Parts: {how}. Each part is trimmed as on a tester (mid code measured, code picked,",
             "measured again). A row is judged on the measured parts of its population (spec/relosc.toml",
             f"[row.where]). {len(figs)} parts, {wall_s / 60:.1f} min on this machine.", "",
             "| row | limit | parts measured / population | min .. max | on these parts |", "|---|---|---|---|---|"]
    for rid, r in s["rows"].items():
        row = SPEC["rows"][rid]
        verdict = "not measured" if not r["n"] else ("met" if r["met"] else "NOT MET")
        lines.append(f"| {rid} | {spec.limit_text(row)} | {r['n']} / {r['n_population']} | {_fmt(r['range'])} | {verdict} |")
    pm = s["power_max_part"]
    lines += ["", "Information beyond the rows:", "",
              f"- f untrimmed at typical passives (MOS x 0/27/85 C x 1.08/1.2/1.32 V): {_fmt(s['f_untrimmed_typ_passives'])} %",
              f"- supply sensitivity from the VDD axis of each MOS corner and temperature: {_fmt(s['supply_sens_axis'])} %/V",
              f"- the most power a part draws: {'-' if pm is None else f'{pm[0]:.4g} uW at {pm[1]}'}", "",
              "Factorisation check (extreme part measured against f_RC * (1 + delta)):", ""]
    lines += [f"- {name}: {err:+.3f} %" for name, err in s["factorisation_pct"]]
    lines += ["", "## Temperature sweep (mos_tt, typ passives, 1.2 V, code 7)", "",
              "| T (C) | f (kHz) | f/f(27 C) - 1 (%) | duty (%) | pulse (us) | power (uW) |", "|---|---|---|---|---|---|"]
    f27 = figs.get(cm.Cond(), {}).get("f_out_khz")
    for c in temp_sweep():
        g = figs.get(c, {})
        if "f_out_khz" in g and f27:
            lines.append(f"| {c.temp_c:g} | {g['f_out_khz']:.4f} | {100 * (g['f_out_khz'] / f27 - 1):+.3f} | "
                         f"{g['duty']:.2f} | {g['pulse_width']:.3f} | {g['power']:.3f} |")
    lines += ["", f"{' and '.join(f'{t:g}' for t in TEMPS_INFO_C)} C are information (outside the spec's 0..85 C).", "",
              "## Every part", "",
              "| part | f untrimmed (%) | code | f trimmed (%) | duty | pulse (us) | power (uW) | start-up (periods) |",
              "|---|---|---|---|---|---|---|---|"]
    for c, g in figs.items():
        if "failed" in g:
            lines.append(f"| {c} | FAILED: {g['failed'][:80]} | | | | | | |")
            continue
        trimmed = f"{g['f_trimmed']:+.3f}" if "f_trimmed" in g else "-"
        lines.append(f"| {c} | {g['f_untrimmed']:+.3f} | {g.get('trim_code', '-')} | {trimmed} | "
                     f"{g['duty']:.2f} | {g['pulse_width']:.3f} | {g['power']:.3f} | {g['startup']:.2f} |")
    return "\n".join(lines) + "\n"


def load_parts(path) -> tuple[dict, float]:
    """The parts' figures of a written report (build/corners/*.json) and its wall time."""
    data = json.loads(path.read_text())
    return {cm.Cond.parse(k): g for k, g in data["parts"].items()}, data.get("wall_s", float("nan"))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--temp-only", action="store_true", help="only the temperature sweep")
    ap.add_argument("--full", action="store_true", help="every row's whole population (405 parts, hours)")
    ap.add_argument("--report", action="store_true", help="re-render the report from build/corners/corners.json")
    a = ap.parse_args(argv)
    d = Design()
    name = "temp" if a.temp_only else ("corners-full" if a.full else "corners")
    made = ""
    if a.report:
        figs, wall = load_parts(OUT / f"{name}.json")
        made = json.loads((OUT / f"{name}.json").read_text()).get("made", "run not recorded")
    else:
        t0 = time.time()
        figs = run(d, a.temp_only, a.full)
        wall = time.time() - t0
    s = summary(d, figs)
    if name == "corners" and not a.report:       # the committed full report (docs/reports/corners.json)
        reports.write("corners", {"parts": {str(c): g for c, g in figs.items()}, "summary": s, "wall_s": wall},
                      netlist_sha1(d))
        made = reports.made_by("make corners", reports.load("corners"))
    made = made or reports.made_by(f"make {'temp' if a.temp_only else name}")
    sweep.write_parts_json(OUT / f"{name}.json", figs, summary=s, wall_s=wall, made=made)
    md = report_md(d, figs, s, wall, a.full, made)
    (OUT / "temp.md" if a.temp_only else DOC.with_name(f"{name}.md")).write_text(md)
    print(md)
    return sweep.exit_code(figs)


if __name__ == "__main__":
    sys.exit(main())
