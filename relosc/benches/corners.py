"""Corners: the kit's MOS, RES and CAP corners crossed with temperature and supply, and a
temperature sweep. `python -m relosc.benches.corners [--temp-only]` writes
build/corners/corners.json and docs/corners.md.

The full cross is 5 MOS x 3 RES x 3 CAP x 3 T x 3 VDD = 405 parts. It is reduced by
this argument: the period is C2*VCM/Iref with Iref = (VDD - VCM)/R, so the passives
enter as the product R*C2 (times their temperature coefficients) and the MOS devices,
the supply and the temperature enter only through small terms (op-amp offset and
gain, ramp resistance). The frequency therefore factors as
f = f_RC(res, cap, T) * (1 + delta(mos, T, VDD)), and the cross splits into
  (a) MOS x T x VDD at res_typ/cap_typ (45 parts): delta, supply sensitivity, drift,
      duty, pulse and power over MOS corners;
  (b) RES x CAP x T at mos_tt, 1.2 V (24 more parts): f_RC;
  (c) the two stacked extremes (ss/wcs/wcs at 85 C, 1.08 V and ff/bcs/bcs at 0 C,
      1.32 V), simulated and compared with the product of (a) and (b): the check
      that the factorisation holds, and the extremes of the passive row.
Each part is trimmed as on a tester: measured at the mid code, the code picked, measured
again. Start-up is simulated at the four extreme parts.
"""
import argparse
import itertools
import json
import sys
import time

from relosc import analysis as an
from relosc.benches import common as cm
from relosc.benches import sweep
from relosc.sizing import Design

TEMPS_C = (0.0, 27.0, 85.0)
VDDS_V = (1.08, 1.2, 1.32)
TEMPS_INFO_C = (-40.0, 125.0)
OUT = cm.BUILD / "corners"
DOC = cm.BUILD.parent / "docs" / "corners.md"
EXTREMES = (cm.Cond(mos="mos_ss", res="res_wcs", cap="cap_wcs", temp_c=85.0, vdd_v=1.08),
            cm.Cond(mos="mos_ff", res="res_bcs", cap="cap_bcs", temp_c=0.0, vdd_v=1.32))
MOS_EXTREMES = (cm.Cond(mos="mos_ss", temp_c=85.0, vdd_v=1.08), cm.Cond(mos="mos_ff", temp_c=0.0, vdd_v=1.32))
# the corners of the power row ("typical and the extreme corners at 1.2 V"): the two stacked
# extremes at 1.2 V, and the part that draws the most: ff (leakage, DIBL of the nmos copies),
# res_bcs (Iref and the bias current up 11 %), 85 C (PTAT bias)
POWER_EXTREMES = (cm.Cond(mos="mos_ss", res="res_wcs", cap="cap_wcs", temp_c=85.0),
                  cm.Cond(mos="mos_ff", res="res_bcs", cap="cap_bcs", temp_c=0.0))
POWER_MAX = cm.Cond(mos="mos_ff", res="res_bcs", cap="cap_bcs", temp_c=85.0)


def mos_cross() -> list[cm.Cond]:
    return [cm.Cond(mos=m, temp_c=t, vdd_v=v) for m, t, v in itertools.product(cm.MOS_CORNERS, TEMPS_C, VDDS_V)]


def passive_cross() -> list[cm.Cond]:
    return [cm.Cond(res=r, cap=c, temp_c=t)
            for r, c, t in itertools.product(cm.RES_CORNERS, cm.CAP_CORNERS, TEMPS_C)]


def temp_sweep() -> list[cm.Cond]:
    return [cm.Cond(temp_c=t) for t in sorted(TEMPS_C + TEMPS_INFO_C)]


def run(d: Design, temp_only: bool = False) -> dict:
    sweep_conds = temp_sweep()
    conds = sweep_conds if temp_only else list(dict.fromkeys(
        mos_cross() + passive_cross() + list(EXTREMES) + list(POWER_EXTREMES) + [POWER_MAX] + sweep_conds))
    figs = sweep.measure_parts(d, conds, "short", trim=not temp_only, label="corners ")
    if not temp_only:
        su = sweep.run_sims(d, [("startup", c) for c in EXTREMES + MOS_EXTREMES], "short", label="start-up ")
        for (kind, c), r in su.items():
            sweep.merge_extra(figs[c], kind, r)
    return figs


def summary(d: Design, figs: dict) -> dict:
    """Per spec row: the worst value over the parts its conditions name."""
    def vals(conds, key):
        return [figs[c][key] for c in conds if c in figs and key in figs[c]]

    mos = [c for c in figs if c.res == "res_typ" and c.cap == "cap_typ" and c.temp_c in TEMPS_C]
    allc = [c for c in figs if c.temp_c in TEMPS_C]
    s = {}
    fu = vals(mos, "f_untrimmed")
    s["f_untrimmed"] = (min(fu), max(fu)) if fu else None
    fp = vals(allc, "f_untrimmed")
    s["f_untrimmed_passive"] = (min(fp), max(fp)) if fp else None
    # the trimmed row's population: parts whose R*C a code can bring back (spec conditions)
    lo, hi = an.trim_range_rc(d.trim_step, d.trim_mid)
    in_range = [c for c in allc if c.temp_c == 27.0 and c.vdd_v == 1.2 and "f_untrimmed" in figs[c]
                and lo <= 1.0 / (1.0 + figs[c]["f_untrimmed"] / 100.0) <= hi]
    ft = vals(in_range, "f_trimmed")
    s["f_trimmed"] = (min(ft), max(ft)) if ft else None
    s["f_trimmed_parts"] = len(ft)
    for key in ("duty", "pulse_width", "power", "startup"):
        v = vals(allc, key)
        s[key] = (min(v), max(v)) if v else None
    # the power row's conditions: typical and the extreme corners, at 1.2 V
    v = vals([cm.Cond()] + list(POWER_EXTREMES), "power")
    s["power_row"] = (min(v), max(v)) if v else None
    s["power_max_part"] = figs.get(POWER_MAX, {}).get("power")
    # supply sensitivity from the VDD axis of the MOS cross, drift from its T axis
    sens, drift = [], []
    for m in cm.MOS_CORNERS:
        for t in TEMPS_C:
            f = {v: figs.get(cm.Cond(mos=m, temp_c=t, vdd_v=v), {}).get("f_out_khz") for v in VDDS_V}
            if None not in f.values():
                sens.append(100.0 * (f[1.32] - f[1.08]) / f[1.2] / (1.32 - 1.08))
        f = {t: figs.get(cm.Cond(mos=m, temp_c=t), {}).get("f_out_khz") for t in TEMPS_C}
        if None not in f.values():
            drift += [100.0 * (f[t] / f[27.0] - 1.0) for t in TEMPS_C]
    s["supply_sens"] = (min(sens), max(sens)) if sens else None
    s["drift"] = (min(drift), max(drift)) if drift else None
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


def report_md(d: Design, figs: dict, s: dict, wall_s: float) -> str:
    lines = ["# Corners and temperature (generated by `make corners`)", "",
             "Reduced cross (argument in `relosc/benches/corners.py`): MOS x T x VDD at typical",
             "passives, RES x CAP x T at mos_tt 1.2 V, and the two stacked extremes. Each part is",
             "trimmed as on a tester (mid code measured, code picked, measured again).",
             f"{len(figs)} parts, {wall_s / 60:.1f} min on this machine.", "",
             "| row | over | min .. max |", "|---|---|---|",
             f"| f_untrimmed (%) | MOS x 0/27/85 C x 1.08/1.2/1.32 V, typ passives | {_fmt(s['f_untrimmed'])} |",
             f"| f_untrimmed_passive (%) | every part at 0/27/85 C | {_fmt(s['f_untrimmed_passive'])} |",
             f"| f_trimmed (%) | {s['f_trimmed_parts']} parts at 27 C, 1.2 V whose R*C the trim range covers (code picked per part) | {_fmt(s['f_trimmed'])} |",
             f"| drift (%) | f(T)/f(27 C) - 1 at 1.2 V, each MOS corner, fixed code | {_fmt(s['drift'])} |",
             f"| supply_sens (%/V) | each MOS corner and T, from the VDD axis | {_fmt(s['supply_sens'])} |",
             f"| duty (%) | every part | {_fmt(s['duty'])} |",
             f"| pulse_width (us) | every part | {_fmt(s['pulse_width'])} |",
             f"| power (uW) | the row's conditions: typical and the extreme corners at 1.2 V | {_fmt(s['power_row'])} |",
             f"| power (uW) | every part (outside the row's conditions too) | {_fmt(s['power'])} |",
             f"| power (uW) | {POWER_MAX} (information: the most a part draws) | {_fmt(s['power_max_part'])} |",
             f"| startup (periods) | the four extreme parts | {_fmt(s['startup'])} |", "",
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
    lines += ["", "-40 and 125 C are information (outside the spec's 0..85 C).", "",
              "## Every part", "", "| part | f untrimmed (%) | code | f trimmed (%) | duty | pulse (us) | power (uW) |",
              "|---|---|---|---|---|---|---|"]
    for c, g in figs.items():
        if "failed" in g:
            lines.append(f"| {c} | FAILED: {g['failed'][:80]} | | | | | |")
            continue
        trimmed = f"{g['f_trimmed']:+.3f}" if "f_trimmed" in g else "-"
        lines.append(f"| {c} | {g['f_untrimmed']:+.3f} | {g.get('trim_code', '-')} | {trimmed} | "
                     f"{g['duty']:.2f} | {g['pulse_width']:.3f} | {g['power']:.3f} |")
    return "\n".join(lines) + "\n"


def load_parts(path) -> tuple[dict, float]:
    """The parts' figures of a written report (build/corners/*.json) and its wall time."""
    data = json.loads(path.read_text())
    return {cm.Cond.parse(k): g for k, g in data["parts"].items()}, data.get("wall_s", float("nan"))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--temp-only", action="store_true", help="only the temperature sweep")
    ap.add_argument("--report", action="store_true", help="re-render the report from build/corners/corners.json")
    a = ap.parse_args(argv)
    d = Design()
    if a.report:
        figs, wall = load_parts(OUT / "corners.json")
    else:
        t0 = time.time()
        figs = run(d, a.temp_only)
        wall = time.time() - t0
    s = summary(d, figs)
    name = "temp" if a.temp_only else "corners"
    sweep.write_parts_json(OUT / f"{name}.json", figs, summary=s, wall_s=wall)
    md = report_md(d, figs, s, wall)
    (DOC if not a.temp_only else OUT / "temp.md").write_text(md)
    print(md)
    return sweep.exit_code(figs)

if __name__ == "__main__":
    sys.exit(main())
