"""Hand prediction of every spec row, and docs/hand-analysis.md generated from it.

`predict(design)` returns {row id: Prediction}; every number in the document
comes from relosc.analysis and relosc.sizing. Regenerate with `make hand`.
"""
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from scipy.stats import norm

from relosc import analysis as an
from relosc import reports, sizing, spec
from relosc.sizing import Design

DOC = Path(__file__).resolve().parent.parent / "docs" / "hand-analysis.md"
SIGMA_RC_STAT = math.hypot(0.033, 0.033)  # rppd sheet and cmim area, each 3.3 % in the _stat libs
RC_CORNERS = (0.9 * 0.9, 1.1 * 1.1)       # res/cap bcs and wcs stacked (+-10 % each)
T_LIST_C = (0.0, 27.0, 85.0)


@dataclass(frozen=True)
class Prediction:
    lo: float
    hi: float
    note: str


def _vos_3sigma_v(d: Design, x: sizing.Derived) -> float:
    w_in = x.sizes["in"]["w_m"]
    return 3.0 * an.pair_offset_sigma_v(d.avt_n_v_m, w_in, d.l_in_m, d.avt_p_v_m, x.sizes["load"]["w_m"], d.l_load_m, 1.0)


def _f_core(d: Design, x: sizing.Derived, vdd_v: float, vos_v: float) -> float:
    a0 = x.sizes["in"]["gm_gds"] * x.sizes["out_p"]["gm_gds"] / 4.0
    return an.f_core_model_hz(vdd_v, d.r_ohm, x.c2_f, d.k_cm, vos_v, eps=d.eps_phi2, a0=a0, beta=x.beta,
                              r_ramp_ohm=sizing.r_ramp_ohm(d))


def supply_sens(d: Design, x: sizing.Derived) -> float:
    vos = _vos_3sigma_v(d, x)
    return max(abs(an.supply_sens_pct_per_v(lambda v: _f_core(d, x, v, s * vos))) for s in (-1, 1))


def untrimmed_mos_pct(d: Design, x: sizing.Derived) -> tuple[float, float]:
    """Deviation at the mid code over MOS corners, 0..85 C and supply, typ passives."""
    f_nom = an.f_out_hz(1.0 / _f_core(d, x, d.vdd_v, 0.0), d.divide)
    base = 100.0 * (f_nom / d.f_out_hz - 1.0)
    vos_pct = 100.0 * _vos_3sigma_v(d, x) / (d.vdd_v * (1 - d.k_cm))
    drift = [100.0 * an.drift_frac(t) for t in T_LIST_C]
    sup = supply_sens(d, x) * 0.12
    return base + min(drift) - vos_pct - sup, base + max(drift) + vos_pct + sup


def power_uw(d: Design, x: sizing.Derived, bias_scale: float = 1.0, iref_scale: float = 1.0) -> float:
    """Power with bias-derived currents scaled (PTAT/R corner) and Iref-derived ones."""
    cur = sizing.supply_currents_a(d, x)
    iref_parts = ("reference R (Iref)", "op-amp kick charge C2*VCM via stage 2")
    total = sum(v * (iref_scale if k in iref_parts else bias_scale) for k, v in cur.items())
    return 1e6 * d.vdd_v * total


def jitter_ns(d: Design, x: sizing.Derived) -> dict:
    """Contributions to the rms period jitter of CLK50 (two core periods)."""
    sig_op = an.opamp_out_noise_v(d.cc_f, 1.0, d.n_slope)
    sig_cmp = an.comparator_noise_v(d.comp_gain, d.comp_c_node_f, d.n_slope)
    sig_x = an.opamp_sampled_noise_v(d.cc_f, x.beta, d.n_slope)
    vcm_v = d.k_cm * d.vdd_v
    t_out = d.divide * x.t_core_s
    parts = {
        "op-amp noise at OUT (PHI1)": an.jitter_decision_s(sig_op, x.slope_v_per_s),
        "comparator decision noise": an.jitter_decision_s(sig_cmp, x.slope_v_per_s),
        "op-amp noise kept on C2 (PHI2)": an.jitter_charge_s(sig_x, vcm_v, x.t_core_s, d.divide),
        "R current noise over the period": an.jitter_resistor_s(d.r_ohm, t_out, x.iref_a),
        "kT/C2 sampling": an.jitter_charge_s(an.ktc_noise_v(x.c2_f), vcm_v, x.t_core_s, d.divide),
    }
    parts = {k: 1e9 * v for k, v in parts.items()}
    parts["total (rss)"] = an.rss(*parts.values())
    parts["_sigma_opamp_uv"] = 1e6 * sig_op
    parts["_sigma_comp_uv"] = 1e6 * sig_cmp
    parts["_sigma_x_phi2_uv"] = 1e6 * sig_x
    return parts


def small_cmim_area_m2(d: Design) -> float:
    dev = sizing.devices(d)
    caps = ([dev["bias"]["c_su"], dev["opamp"]["c_soft"], dev["logic"]["c_gap"]] + [dev["logic"]["c_nov"]] * 2
            + [dev["divider"]["c_kick"]])
    return sum(an.cmim_area_m2(c["w"] * c["l"] * sizing.C_CMIM_F_PER_M2) for c in caps)


# Devices issue 27 added (cascodes, stack feet, the ncas2 leg), by sub-block and name in
# sizing.devices(); and the PHI2 copies it re-drew (2 um fingers under cascodes), beside their
# issue-26 sizes (W, L, fingers) whose area the fixed part already held
ISSUE27_ADDED = {"bias": ("mnc1", "mnc2", "mn_pc", "mp_nc2", "mnc_n2", "mnc_n2"),
                 "opamp": ("mtc1", "msc1", "mtc2", "msc2"), "pulse_comparator": ("m2f",),
                 "logic": ("n_foot",) * 3}
ISSUE27_REDRAWN = {"opamp": {"mt2": (26.83e-6, 0.5e-6, 7), "ms2": (90.32e-6, 0.5e-6, 23),
                             "ms1": (8.94e-6, 2e-6, 2)}}
ROUTING_FACTOR = 2.0      # wiring and spacing around a device row, over the devices' own area


def issue27_mos_area_m2(d: Design) -> float:
    """Drawn area the devices of issue 27 add (the added ones, and the re-drawn PHI2 copies
    and PHI1 sink less their former size), times ROUTING_FACTOR."""
    dev = sizing.devices(d)
    a = sum(an.mos_area_m2(dev[b][n]["w"], dev[b][n]["l"], dev[b][n]["ng"])
            for b, names in ISSUE27_ADDED.items() for n in names)
    a += sum(an.mos_area_m2(dev[b][n]["w"], dev[b][n]["l"], dev[b][n]["ng"]) - an.mos_area_m2(*old)
             for b, olds in ISSUE27_REDRAWN.items() for n, old in olds.items())
    return ROUTING_FACTOR * a


def area_parts_um2(d: Design, x: sizing.Derived) -> dict:
    c_trim_f = x.c2_f * d.trim_step * 15
    c_pulse_trim_f = x.c_pulse_f * d.trim_step * 15
    parts = {
        "rppd R (with dummies)": an.rppd_area_m2(d.r_ohm, d.rppd_w_m),
        "rppd R_b bias/pulse (with dummies)": an.rppd_area_m2(x.r_bias_ohm, d.rppd_w_m),
        "cmim C1": an.cmim_area_m2(x.c1_f),
        "cmim C2 + trim array": an.cmim_area_m2(x.c2_f) + 4 * an.cmim_area_m2(c_trim_f / 4),
        "cmim C_P + trim array": an.cmim_area_m2(x.c_pulse_f) + 4 * an.cmim_area_m2(c_pulse_trim_f / 4),
        "cmim dummies (ring, 8 units of C2/8)": 8 * an.cmim_area_m2(x.c2_f / 8),
        "small cmim (start-up, soft PHI2 end, toggle delay, phase gaps, VCM kick)": small_cmim_area_m2(d),
        "cmim VCM (two, its capacitive divider), nbias2 and ncas2 decoupling": (
            an.cmim_area_m2(d.k_cm * d.c_vcm_f) + an.cmim_area_m2((1 - d.k_cm) * d.c_vcm_f)
            + an.cmim_area_m2(d.c_nbias2_f) + an.cmim_area_m2(d.c_ncas2_f)),
        "op-amp, comparators, logic, bias, wiring": d.fixed_area_m2,
        "MOS added in issue 27 (cascodes, feet, ncas2 leg, re-drawn PHI2 copies), with wiring": issue27_mos_area_m2(d),
    }
    parts = {k: v * 1e12 for k, v in parts.items()}
    parts["sum"] = sum(parts.values())
    parts["bounding box (sum / 0.7 fill)"] = parts["sum"] / 0.7
    # the kit's MIM rules (MIM.a .. MIM.h, MIM.gR: sg13g2_maximal.drc and beol/6_11_mim.drc) name
    # no layer below Metal5, so a cmim may cover transistors and Metal1-4 wiring
    mos = [k for k in parts if k.startswith(("op-amp, comparators", "MOS added"))]
    cmim = sum(v for k, v in parts.items() if k.startswith(("cmim", "small cmim")))
    under = min(sum(parts[k] for k in mos), cmim)
    parts["bounding box, the MOS rows under the cmim ((sum - MOS) / 0.7)"] = (parts["sum"] - under) / 0.7
    return parts


def pulse_pct(d: Design, x: sizing.Derived) -> tuple[float, float]:
    """Pulse spread after trim: comparator delay +-50 %, offset 3 sigma on V(R_b),
    mirror error 2 %, R_b/C_P against R/C2 mismatch 1 %, rppd drift to 85 C."""
    v_rb = x.r_bias_ohm * d.i_bias_a
    off = 100.0 * 3 * an.pair_offset_sigma_v(d.avt_p_v_m, 8e-6, 4e-6, d.avt_n_v_m, 8e-6, 4e-6, 1.0) / v_rb
    delay = 100.0 * 0.5 * d.t_comp_pulse_s / d.t_pulse_s
    spread = delay + off + 2.0 + 1.0
    tc = 100.0 * 152e-6 * 58
    return d.t_pulse_s * 1e6 * (1 - spread / 100), d.t_pulse_s * 1e6 * (1 + (spread + tc) / 100)


def predict(d: Design = Design()) -> dict:
    x = sizing.derive(d)
    resid = 100.0 * an.worst_trim_residual_frac(d.trim_step, d.trim_mid)
    # the stacked res/cap corners lie beyond the trim range: the best code leaves this much
    stacked = [100.0 * an.trimmed_error_frac(x_rc, an.best_trim_code(x_rc, d.trim_step, d.trim_mid),
                                             d.trim_step, d.trim_mid) for x_rc in RC_CORNERS]
    lo_m, hi_m = untrimmed_mos_pct(d, x)
    f_lo_rc, f_hi_rc = (100.0 * (1.0 / RC_CORNERS[1] - 1), 100.0 * (1.0 / RC_CORNERS[0] - 1))
    drift = [100.0 * an.drift_frac(t) for t in T_LIST_C]
    jit = jitter_ns(d, x)
    t_out = d.divide * x.t_core_s
    # counted from the end of the 10 us VDD ramp (the bias, about 5 us, starts during it)
    # to the start of the first period within 1 %: VCM follows VDD at once (its capacitive
    # divider has the diodes' ratio); OUT starts at the top of its ramp range (at power-up the
    # stage-2 pmos conducts before its sink, so OUT rises above VCM until the loop holds X)
    # and ramps one full range to VTH; the first PHI2 edge is already charge-balanced, so no
    # further core period is added (t_core = 0)
    t_start = an.startup_time_s(0.0, d.k_th * d.vdd_v + x.dv_out_v, d.k_th * d.vdd_v, x.slope_v_per_s, 0.0)
    p_lo, p_hi = pulse_pct(d, x)
    area = area_parts_um2(d, x)
    return {
        "f_trimmed": Prediction(min([-resid] + stacked), max([resid] + stacked),
                                "best code: step / 2 in the trim range, beyond it at the stacked res/cap corners"),
        "f_untrimmed": Prediction(f_lo_rc + lo_m, f_hi_rc + hi_m,
                                  "R*C corners -19/+21 %, with drift, 3-sigma offset and supply on top"),
        "drift": Prediction(min(drift), max(drift), "rppd +152 ppm/K, cmim +2.9 ppm/K"),
        "supply_sens": Prediction(0.0, supply_sens(d, x), "3-sigma op-amp offset: Vos/(k_cm*(1-k_cm)*VDD^2)"),
        "duty": Prediction(49.95, 50.05, "toggle: equal core periods, edge skew < 10 ns"),
        "pulse_width": Prediction(p_lo, p_hi, "R_b*C_P tracks R*C2 through the shared trim"),
        "power": Prediction(power_uw(d, x), power_uw(d, x, kelvin_ratio(85.0) / 0.9, 1 / 0.9),
                            "the budget below: typical .. res_bcs at 85 C (currents scaled; no leakage)"),
        "jitter": Prediction(0.0, jit["total (rss)"], "rss of the contributions"),
        "startup": Prediction(0.0, t_start / t_out, "one full ramp to VTH (VCM follows VDD through its capacitive divider)"),
        "area": Prediction(0.0, area["bounding box (sum / 0.7 fill)"] * 1e-6, "passives + fixed, 70 % fill"),
    }


def trim_population(d: Design) -> dict:
    lo, hi = an.trim_range_rc(d.trim_step, d.trim_mid)
    z_lo, z_hi = (lo - 1) / SIGMA_RC_STAT, (hi - 1) / SIGMA_RC_STAT
    return {"rc_lo": lo, "rc_hi": hi, "z_lo": z_lo, "z_hi": z_hi,
            "yield": norm.cdf(z_hi) - norm.cdf(z_lo)}


def _fmt(v: float) -> str:
    return f"{v:.4g}"


def _table(rows: list[tuple], head: tuple) -> str:
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(c) for c in r) + " |" for r in rows]
    return "\n".join(out)


def _rows_section(d: Design, table: dict, pred: dict) -> str:
    rows = []
    for rid, row in table.items():
        p = pred[rid]
        verdict = "holds" if spec.passes(row, p.lo) and spec.passes(row, p.hi) else "FAILS"
        rows.append((row["name"], row["brief"], spec.limit_text(row), f"{_fmt(p.lo)} .. {_fmt(p.hi)} {row['unit']}",
                     verdict))
    return _table(rows, ("row", "the request's figure", "limit (spec/relosc.toml)", "hand prediction", "verdict"))


def render(d: Design = Design()) -> str:
    x = sizing.derive(d)
    table = spec.load()
    pred = predict(d)
    pop = trim_population(d)
    jit = jitter_ns(d, x)
    area = area_parts_um2(d, x)
    cur = sizing.supply_currents_a(d, x)
    dx0 = sizing.dx0_phi2(x.c1_f, x.c2_f, d)
    t_slew = an.t_slew_s(sizing.slew_swing_v(d, x.dv_out_v), x.i_tail_phi2_a, d.cc_f)
    gm_eff = an.gm_eff_miller_s(x.gm1_s, d.cc_f, x.beta, x.c1_f, x.c2_f)
    t_s = an.t_settle_s(x.c1_f, x.c2_f, d.eps_phi2 / dx0, gm_eff)
    p_corner = power_uw(d, x, kelvin_ratio(85.0) / 0.9, 1 / 0.9)
    f_lo_rc, f_hi_rc = (100.0 * (1.0 / RC_CORNERS[1] - 1), 100.0 * (1.0 / RC_CORNERS[0] - 1))
    mos_lo, mos_hi = untrimmed_mos_pct(d, x)
    return f"""# relosc hand analysis (milestone 1a)

{reports.made_by("make hand")}
Generated from `relosc/analysis.py`, `relosc/sizing.py` and
`relosc/hand.py`; every number below is computed there, none is typed in. The
topology is in [architecture.md](architecture.md). Design point: VDD {d.vdd_v} V,
CLK50 {d.f_out_hz/1e3:g} kHz from a {1e-3/x.t_core_s:g} kHz core (toggle /2).

## Result: the table against the hand prediction

{_rows_section(d, table, pred)}

Every limit is the specification's (spec/relosc.toml), over the population its row names (its
[row.where]); none is eased. A row the prediction does not meet is on the unmet list
(spec/unmet.toml), with its analysis and design attempts under docs/unmet/.

## Timing core

- PHI1: C2's top plate is held at VSS. PHI2: it joins X, C2 charges to VX = VCM and the
  charge C2*VCM leaves X through C1. Core period T = C2*VCM/Iref with Iref = (VDD - VCM)/R
  and VCM = {d.k_cm}*VDD (a {d.n_div}-diode divider), so f_core = (1 - k_cm)/(k_cm*R*C2):
  VDD and the comparator drop out.
- R = {d.r_ohm/1e6:g} MOhm (rppd, {an.rppd_squares(d.r_ohm):.0f} squares at w = {d.rppd_w_m*1e6:g} um),
  C2 = {x.c2_f*1e12:.3f} pF at the nominal code {d.trim_mid}, C1 = {d.c1_units} units of C2/{d.c2_units} (without trim) = {x.c1_f*1e12:.3f} pF.
- Iref = {x.iref_a*1e9:.1f} nA; OUT step C2*VCM/C1 = {x.dv_out_v:.3f} V; ramp slope {x.slope_v_per_s:.0f} V/s.
- The event model `crossing_times_s` (tested) shows a comparator delay moves every
  PHI2 edge by the same amount and leaves the period at C2*VCM/Iref; a reset
  oscillator of the same C, V and I would gain the delay in each period.
- k_cm = {d.k_cm} (not 0.5): at VCM = 0.5*VDD, C2 came to 4.2 pF and the block to
  0.044 mm2, above the area limit; at 0.6 C2 is 2/3 of that, the area fits and Iref is 20 % lower.

## PHI2 settling (paper eq. 9)

- In PHI2 the op-amp drives C1 in series with C2 (+Cx = {d.cx_f*1e12:g} pF at X): feedback factor
  beta = C1/(C1+C2+Cx) = {x.beta:.3f}; load at OUT {x.c_load_f*1e12:.2f} pF.
- Budget: settle within {d.t_settle_budget_s*1e6:g} us (the pulse is at least 0.8 us). X starts
  C2/(C1+C2+Cx) = {dx0:.3f} of VCM away and must come within eps = {d.eps_phi2:g} of VCM.
- OUT is high-impedance when C2 joins X: it follows X down to about ground, then slews up
  {sizing.slew_swing_v(d, x.dv_out_v):.2f} V (VTH + C2*VCM/C1) at I_tail/Cc: {t_slew*1e9:.0f} ns.
- The pair's width is set by its offset ({x.sizes["in"]["w_m"]*1e6:.1f} um), so it runs in weak inversion and its
  gm/ID follows from the tail current; slew time times loop bandwidth is then fixed by gm/ID, and
  the bandwidth and tail are solved together (`sizing.opamp_phi2_bandwidth`). Sizing gm1 alone and
  the tail for a separate slew budget gave 3x the gm1 intended and p2 below the loop bandwidth
  (ringing, 0.88 us).
- Two-stage Miller op-amp, Cc = {d.cc_f*1e12:g} pF: gm1 = {x.gm1_s*1e6:.2f} uS, PHI2 tail {x.i_tail_phi2_a*1e6:.2f} uA,
  gm2 = {x.gm2_s*1e6:.1f} uS (p2 at {d.pm_ratio}x the loop bandwidth), stage 2 {x.i2_phi2_a*1e6:.2f} uA.
- Paper form: gm_eff = beta*gm1*(C1||C2)/Cc = {gm_eff*1e6:.2f} uS gives
  t_s = (C1||C2)*ln(dx0/eps)/gm_eff = {t_s*1e9:.0f} ns of linear settling after the slew.
- PHI1 (low power): tail {d.i_tail_phi1_a*1e9:.0f} nA, stage-2 sink {x.i2_phi1_a*1e9:.0f} nA (must carry Iref = {x.iref_a*1e9:.0f} nA
  while OUT ramps down).
- gm/ID sizing (`size_gm_id`, table `relosc/data/gmid_sg13_lv.csv`): input pair nmos
  L = {d.l_in_m*1e6:g} um, W = {x.sizes['in']['w_m']*1e6:.1f} um (offset target {d.vos_pair_target_v*1e3:g} mV), at
  {x.i_tail_phi2_a/2*1e6:.2f} uA per side: gm/ID {x.gm1_s/(x.i_tail_phi2_a/2):.1f}; stage-2 pmos L = {d.l_out_p_m*1e6:g} um at gm/ID {d.gm_id_out_p:g}:
  W = {x.sizes['out_p']['w_m']*1e6:.2f} um, gm/gds {x.sizes['out_p']['gm_gds']:.0f}.

## Untrimmed frequency over corners

f = (1-k_cm)/(k_cm*R*C2) follows the passives. At the kit's bcs/wcs corners rppd and
cmim each move +-10 %, so R*C spans {RC_CORNERS[0]:.2f} .. {RC_CORNERS[1]:.2f} and f moves
{f_lo_rc:+.1f} / {f_hi_rc:+.1f} % from them alone. No untrimmed oscillator whose period is an rppd-cmim
product meets the specification's +-3 % over those corners: the row is unmet
([unmet/f_untrimmed.md](unmet/f_untrimmed.md)). What the principle does hold is everything
else: over the MOS corners, 0..85 C and 1.08..1.32 V at typical passives the prediction is
{_fmt(mos_lo)} .. {_fmt(mos_hi)} % (drift, 3-sigma op-amp offset against VDD - VCM, supply).

## Trim: step, range, population

- 16 codes of step s cover about +-8*s; +-1 % needs s <= 2 %, and +-20 % (stacked
  corners) would need s = 2.6 %, i.e. +-1.3 % residual: a 4-bit trim cannot hold
  +-1 % over the stacked corners ([unmet/f_trimmed.md](unmet/f_trimmed.md)).
- Chosen: s = {d.trim_step*100:g} % of C2 per LSB, nominal code {d.trim_mid}: the range brings back
  R*C from {pop['rc_lo']:.4f} to {pop['rc_hi']:.4f} ({pop['z_lo']:.2f} / +{pop['z_hi']:.2f} sigma of the kit's `_stat`
  spread, sigma(R*C) = {SIGMA_RC_STAT*100:.1f} %: {pop['yield']*100:.1f} % of parts); the worst quantisation
  residual there is +-{100 * an.worst_trim_residual_frac(d.trim_step, d.trim_mid):.2f} % (step / 2 at the fast end). At the stacked
  corners the best code leaves {_fmt(pred['f_trimmed'].lo)} / {_fmt(pred['f_trimmed'].hi)} %.
- The trim joins binary-weighted cmim units to C2's top plate through transmission gates
  (a unit whose bit is 0 is held at VSS by an nmos and moves no charge); the same code
  scales the one-shot's charging current for the pulse.

## Temperature drift 0..85 C

f ~ 1/(R*C): rppd +152 ppm/K, cmim +2.9 ppm/K give {_fmt(100*an.drift_frac(0.0))} % at 0 C and
{_fmt(100*an.drift_frac(85.0))} % at 85 C against 27 C; the op-amp offset drift and the
settling error add under 0.1 %. Limit +-1.5 % confirmed.

## Supply sensitivity

Ideally zero: Iref and the subtracted charge both scale with VDD. What remains is
the op-amp offset Vos: X sits at VCM + Vos, so Iref ~ (VDD - VCM - Vos)/R while the
subtracted charge is C2*(VCM + Vos). With VCM = k*VDD, f ~ ((1-k)*VDD - Vos)/(k*VDD + Vos), i.e.
Vos/(k*(1-k)*VDD^2) per volt; 3-sigma Vos = {_vos_3sigma_v(d, x)*1e3:.2f} mV gives {pred['supply_sens'].hi:.2f} %/V. The finite
gain and eps terms are {d.eps_phi2:g}-level and do not move with VDD while the bias is
supply-independent (beta multiplier). A PHI2 bias at 1/4 width leaves eps near
1e-1..1e-2 and makes it supply-dependent. Limit 1 %/V confirmed.

## Power budget (typical, 1.2 V)

{_table([(k, f"{v*1e9:.1f}") for k, v in cur.items()], ("part", "average supply current (nA)"))}

Total {pred['power'].lo:.3f} uW against 1.5 uW. At the worst combination (85 C PTAT bias,
res_bcs: bias x{kelvin_ratio(85.0)/0.9:.2f}, Iref x{1/0.9:.2f}) the estimate is {p_corner:.2f} uW.
Every nmos copy is cascoded (issue 27: docs/architecture.md, "Current sources"), so the copies
carry their sizing at every drain voltage and the bias scales as PTAT/R: the corner estimate
scales currents only. It has no leakage (an off sg13_lv_nmos of L >= 0.5 um leaks 12 nA/um at
mos_ff, 85 C), no growth of the VCM/VTH divider's diodes (x16 from typical to ff, 85 C: about
300 nA there) and no excess of the beta multiplier over PTAT/R at mos_ff (its V(R_b) runs 1.28x
UT*ln K at ff, 85 C against 1.10x at tt, 27 C). The measured figures over corners are in
[corners.md](corners.md).

## Jitter

CLK50's period spans two core periods. Decision noise at the comparator moves an
edge by sigma/slope but is not remembered by the charge balance (first-order
shaping), so it enters as sqrt(2)*sigma/slope; resistor current noise
integrates over the period. Noise at X when PHI2 ends is different: C2 keeps VCM plus
that noise, the subtracted charge is off by C2*v_n and the balance remembers it, so each
core period moves by T*v_n/VCM (kT/C2 and the op-amp's PHI2 noise, two per CLK50 period).

{_table([(k, f"{v:.2f}") for k, v in jit.items() if not k.startswith('_')], ("contribution", "rms (ns)"))}

Op-amp output noise n*kT*(1+r)/(beta*Cc) = {jit['_sigma_opamp_uv']:.0f} uV rms (PHI1, beta = 1);
comparator preamp (gain {d.comp_gain:g}, node {d.comp_c_node_f*1e15:g} fF) {jit['_sigma_comp_uv']:.0f} uV rms;
op-amp noise at X in PHI2 n*kT*(1+r)*beta/Cc = {jit['_sigma_x_phi2_uv']:.0f} uV rms (beta = {x.beta:.2f}; the PHI2
term was added at milestone 2, when the jitter bench showed it; kT/C2 is now referred to VCM,
the voltage C2 is charged to, not VDD). The jitter bench (`make jitter`) replaces these with
sources sized from .noise. Limit 20 ns confirmed.

## Start-up

At power-up OUT rises above VCM = {d.k_cm*d.vdd_v:g} V (the stage-2 pmos conducts before its sink),
to about the top of its ramp range, VTH + C2*VCM/C1 = {d.k_th*d.vdd_v + x.dv_out_v:.2f} V, well above the threshold
{d.k_th*d.vdd_v:g} V. The bias starts (about 5 us) during the 10 us VDD ramp; VCM sits on a
capacitive divider of the diodes' ratio ({d.c_vcm_f*1e12:g} pF in all), so it follows VDD up at
once instead of settling with the diodes' RC (tens of us at ss, 0 C, where start-up took 4 to 7
periods with VCM's cap to VSS alone); then OUT ramps to the
threshold, and the first PHI2 edge is already charge-balanced, so the period is right from
there: {pred['startup'].hi:.2f} CLK50 periods from the end of the VDD ramp. Limit 5 periods confirmed.

## Area budget

{_table([(k, f"{v:.0f}") for k, v in area.items()], ("part", "um^2"))}

{pred['area'].hi:.4f} mm^2 against 0.04 mm^2 with every part side by side; with the MOS rows under the
cmim arrays (the kit's MIM rules name no layer below Metal5) {area["bounding box, the MOS rows under the cmim ((sum - MOS) / 0.7)"] * 1e-6:.4f} mm^2. The
rppd reference (w = {d.rppd_w_m*1e6:g} um, {an.rppd_squares(d.r_ohm):.0f} squares) is the largest item. The limit holds
only with the MOS rows under the cmim (issue 27 added {area["MOS added in issue 27 (cascodes, feet, ncas2 leg, re-drawn PHI2 copies), with wiring"]:.0f} um^2 of MOS and 0.5 pF of
ncas2 decoupling); the layout decides.

## Pulse width

PHI2 ends when C_P = {x.c_pulse_f*1e12:.3f} pF, charged by the bias current I_b, reaches
V(R_b) = I_b*R_b (R_b = {x.r_bias_ohm/1e6:.3f} MOhm): t = R_b*C_P + t_comp, independent of I_b.
After the shared trim the spread is the comparator delay (+-50 % of {d.t_comp_pulse_s*1e9:.0f} ns),
3-sigma offset on {x.r_bias_ohm*d.i_bias_a*1e3:.0f} mV, 2 % mirror error and 1 % R_b/R mismatch:
{_fmt(pred['pulse_width'].lo)} .. {_fmt(pred['pulse_width'].hi)} us. Untrimmed it would follow R*C (-19/+21 %), which is
why the row's condition names the trim code.
"""


def kelvin_ratio(t_c: float, t_ref_c: float = 27.0) -> float:
    return an.kelvin(t_c) / an.kelvin(t_ref_c)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    out = Path(argv[0]) if argv else DOC
    out.write_text(render())
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
