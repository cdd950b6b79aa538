"""Bench figures against the spec table and against hand analysis.

`python -m relosc.benches.report [--form short|long]` reads build/bench/<design>-<form>.json
(written by relosc.benches.run), prints the spec check of the nominal design and writes
docs/hand-vs-measured.md.
"""
import argparse
import json
import math
import sys
from pathlib import Path

from relosc import analysis as an
from relosc import gmid, hand, reports, sizing, spec
from relosc.benches import common as cm
from relosc.benches.settling import EPS_BENCH
from relosc.benches.steady import PULSE_LAG_MAX_S
from relosc.sizing import Design

DOC = Path(__file__).resolve().parents[2] / "docs" / "hand-vs-measured.md"
# spec rows a typical-corner bench measures (the others need corners, noise or layout)
TYP_ROWS = ("f_trimmed", "supply_sens", "duty", "pulse_width", "power", "startup")
# design checks that are not spec rows: limit in the figure's unit, and why
DESIGN_CHECKS = {
    "t_settle_us": (None, 0.8, "PHI2 settling to eps = 1e-3 must end within the shortest pulse (0.8 us)"),
    "step_check_pct": (None, 0.1, "halving reltol (and a 50 ns step cap) moves the period by < 0.1 %"),
    # PULSE rises with CLK50's fall (both from one PHI2 edge); the other edge is 25 us away
    "pulse_after_clk50_fall_us": (-PULSE_LAG_MAX_S * 1e6, PULSE_LAG_MAX_S * 1e6,
                                  "PULSE rises with CLK50's falling edge, not its rising one"),
}
# long form only (all 16 codes): the trim is monotonic and its steps let the picked code
# land within +-1 % (the residual is at most half a step)
LONG_CHECKS = {
    "trim_step_min_pct": (0.8, None, "every code lengthens the period by at least half an LSB (1.6 %)"),
    "trim_step_max_pct": (None, 2.0, "no step above 2 %: half a step stays within the +-1 % trimmed row"),
}
TOL_PCT = 10.0
# what the comparison found and how the design or the hand model was mended
MENDED = [
    "**power** (was +14 %): nmos copies were drawn in wider fingers than their 4 um diodes; "
    "in weak inversion an sg13_lv_nmos finger of 10 um carries 1.7x the current per um of a "
    "4 um one, so the PHI2 sinks ran at 1.45x and the PHI1 sink at 1.37x. Copies are now drawn "
    "in fingers of their diode's width (`sizing.mirror`); the PHI1 sink is sized at the bottom "
    "of the ramp, and the budget counts the pulse comparator as n_pc units of the pbc leg",
    "**t_settle_us**: the old model (gm1 from the settling budget, tail from a separate slew "
    "budget) matched only because the op-amp ran at 1.45x current. With the currents as drawn "
    "it rang (0.88 us): the offset-sized pair in weak inversion gave 3x the intended gm1, p2 sat "
    "below the loop bandwidth and the 4 um load put its mirror pole near it. The tail and the "
    "bandwidth are now solved together from the pair's gm/ID (`sizing.opamp_phi2_bandwidth`), "
    "OUT's slew starts near ground (it follows X down when C2 joins), the load is 2 um long, "
    "and the hand figure uses the tail current as built",
    "**startup** (milestone 2, +31 % after VCM got its capacitive divider): the model waited for "
    "VCM's RC and then ramped OUT from VCM; VCM now follows VDD at once, and OUT starts near the top "
    "of its ramp range (the stage-2 pmos conducts before its sink at power-up), so the model ramps "
    "one full range",
    "**t_settle_us** (issue 14): drawing the input pair in 4 fingers (common-centroid, as laid out; "
    "3 before) moved the measured settling from 0.462 to 0.456 us and the piecewise model (a full slew, "
    "then linear settling from the whole initial error) fell 10.0 % off. It counts the error twice "
    "where slewing and linear settling meet; the weak-inversion pair's tanh gives the exact time "
    "tau*ln(sinh(v0/v_lin)/sinh(v_end/v_lin)) (`analysis.t_settle_tanh_s`), which the hand figure now uses",
    "**t_settle_us** (milestone 2): with the PHI2 reference leg halved (a 2 um diode at the same "
    "density, or the 4 um one at half) the PHI2 copies ran 10-20 % above their sizing and the model "
    "fell 14-25 % off; the leg stays at 2 I_b",
    "**power** and **t_settle_us** (issue 27): with every nmos copy cascoded the copies carry their "
    "sizing (before, the uncascoded beta multiplier ran 1.28x its design current and the copies "
    "added their drain-voltage gain, which is why the PHI2 reference leg could not be halved); the "
    "budget's PHI2 copies are drawn for their current over the 1.3x lift of nbias2 when PHI2 switches "
    "them in (`sizing.PHI2_KICK`), and the pulse comparator is counted while PHI1 is low (1.6 us per "
    "core period) at 1.3x its sizing, as measured",
]


class ReportError(RuntimeError):
    """A bench result file is missing or unreadable."""


def load_result(design: str, form: str) -> dict:
    path = cm.BUILD / "bench" / f"{design}-{form}.json"
    if not path.is_file():
        raise ReportError(f"{path}: no bench result (run python -m relosc.benches.run --design {design} "
                          f"--form {form})")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise ReportError(f"{path}: not valid JSON ({e})") from None


def check(figures: dict, form: str = "short", rows: dict | None = None) -> dict:
    """{row or check id: (value or None, passes, margin, limit text)} for the typical rows
    and the design checks; a figure the benches did not produce fails."""
    rows = rows or spec.load()
    out = {}
    for rid in TYP_ROWS:
        v = figures.get(rid)
        ok = v is not None and spec.passes(rows[rid], v)
        out[rid] = (v, ok, None if v is None else spec.margin(rows[rid], v), spec.limit_text(rows[rid]))
    for cid, (lo, hi, _why) in {**DESIGN_CHECKS, **(LONG_CHECKS if form == "long" else {})}.items():
        v = figures.get(cid)
        row = {"unit": "", **({"min": lo} if lo is not None else {}), **({"max": hi} if hi is not None else {})}
        ok = v is not None and spec.passes(row, v)
        out[cid] = (v, ok, None if v is None else spec.margin(row, v), spec.limit_text(row).strip())
    return out


def hand_figures(d: Design = Design()) -> dict:
    """Hand prediction of each bench figure at typical (same units as the bench figures)."""
    x = sizing.derive(d)
    f_core = an.f_core_model_hz(d.vdd_v, d.r_ohm, x.c2_f, d.k_cm, 0.0, r_ramp_ohm=sizing.r_ramp_ohm(d))
    # PHI2 settling with the tail current as built (the beta multiplier's real current)
    i_tail_a = x.i_tail_phi2_a * sizing.i_bias_real_a(d) / d.i_bias_a
    w_in = x.sizes["in"]["w_m"]
    gm_id_in = gmid.gm_id_at_density("nmos", d.l_in_m, i_tail_a / 2 / w_in)
    t_settle = sizing.t_settle_phi2_s(d, x.beta, x.dv_out_v, sizing.dx0_phi2(x.c1_f, x.c2_f, d),
                                      i_tail_a, gm_id_in, EPS_BENCH)
    pred = hand.predict(d)
    return {
        "f_out_khz": f_core / d.divide / 1e3,
        "duty": 50.0,
        "pulse_width": 1e6 * (x.c_pulse_f * x.r_bias_ohm * d.ch_units_per_ib / (d.ch_units_max - d.trim_mid)
                              + d.t_comp_pulse_s),
        "power": pred["power"].lo,
        "startup": pred["startup"].hi,
        "t_settle_us": 1e6 * t_settle,
    }


def hand_vs_measured_md(meas: dict, d: Design = Design(), form: str = "short") -> str:
    hf = hand_figures(d)
    lines = ["# Hand analysis versus measurement (typical: tt, 27 C, 1.2 V, code 7)", "",
             reports.made_by("make sim"), "",
             f"Generated by `make hvm` from `build/bench/nominal-{form}.json` ({form} benches) and",
             "`relosc.benches.report.hand_figures` (the hand model of `relosc/analysis.py` and",
             f"`relosc/sizing.py`). A figure must agree within {TOL_PCT:g} %.", "",
             "| figure | hand | measured | deviation | within 10 % |", "|---|---|---|---|---|"]
    for k, h in hf.items():
        m = meas.get(k)
        if m is None or not math.isfinite(m):
            lines.append(f"| {k} | {h:.4g} | not measured | - | no |")
            continue
        dev = 100.0 * (m / h - 1.0)
        lines.append(f"| {k} | {h:.4g} | {m:.4g} | {dev:+.1f} % | {'yes' if abs(dev) <= TOL_PCT else 'no'} |")
    lines += ["", "## Found by this comparison and mended", ""] + [f"- {m}." for m in MENDED]
    lines += [""]
    return "\n".join(lines)


def spec_table_text(name: str, res: dict) -> str:
    lines = [f"{name}:"]
    for k, (v, ok, mg, lim) in res.items():
        vs = "not measured" if v is None else f"{v:.4g}"
        lines.append(f"  {k:16s} {vs:>12s}   limit {lim:18s} {'pass' if ok else 'FAIL'}"
                     + ("" if mg is None else f"  (margin {mg:+.3g})"))
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--form", choices=("short", "long"), default="short")
    a = ap.parse_args(argv)
    try:
        nom = load_result("nominal", a.form)
    except ReportError as e:
        print(e, file=sys.stderr)
        return 2
    res = check(nom["figures"], a.form)
    print(spec_table_text("nominal (typical)", res))
    DOC.write_text(hand_vs_measured_md(nom["figures"], form=a.form))
    print(f"wrote {DOC}")
    return 0 if all(ok for _, ok, _, _ in res.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
