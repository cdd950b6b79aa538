"""Hand analysis of relosc as plain functions (SI units; units in names).

Topology (docs/architecture.md): the op-amp integrates on C1 between its inverting
input X and its output OUT; X is a virtual ground at VCM = k_cm*VDD. The reference
current Iref = (VDD - VX)/R flows from VDD through the rppd R into X, so OUT ramps
down. When OUT crosses the comparator threshold, a PHI2 pulse connects C2 (its
bottom plate on ground, its top plate discharged to ground in PHI1) to X: C2
charges to VX = VCM, the charge C2*VCM is pulled out of X through C1 and OUT steps
up by C2*VCM/C1. Per core cycle the charge balance is Iref*T = C2*Vref with
Vref = VX = VCM, whatever the comparator delay. A toggle divides the core rate by two for the 50 % clock.
"""
import math

K_B = 1.380649e-23  # J/K
Q_E = 1.602176634e-19  # C
T0_K = 273.15


def kelvin(t_c: float) -> float:
    return t_c + T0_K


def thermal_voltage_v(t_c: float = 27.0) -> float:
    return K_B * kelvin(t_c) / Q_E


def c_series_f(c_a_f: float, c_b_f: float) -> float:
    """Series combination C_a*C_b/(C_a+C_b), written C1||C2 in the paper's eq. (9)."""
    return c_a_f * c_b_f / (c_a_f + c_b_f)


# ---------------------------------------------------------------- PHI2 settling
def t_settle_s(c1_f: float, c2_f: float, eps: float, gm_s: float) -> float:
    """PHI2 settling time, paper eq. (9): t_s = (C1||C2) * ln(1/eps) / gm.

    C1||C2 is the series combination of the integrating cap C1 and the
    subtracting cap C2: in PHI2 the op-amp output drives C1 in series with C2
    (the feedback path seen from OUT back to ground through X). gm is the
    effective transconductance of the closed loop (see `gm_eff_miller_s` for
    the two-stage Miller op-amp used here). eps is the relative settling error.
    """
    if not 0.0 < eps < 1.0:
        raise ValueError(f"eps must be in (0, 1), got {eps}")
    if gm_s <= 0 or c1_f <= 0 or c2_f <= 0:
        raise ValueError("capacitances and gm must be positive")
    return c_series_f(c1_f, c2_f) * math.log(1.0 / eps) / gm_s


def beta_phi2(c1_f: float, c2_f: float, cx_f: float) -> float:
    """Feedback factor in PHI2: C1 / (C1 + C2 + Cx), Cx the parasitic at node X."""
    return c1_f / (c1_f + c2_f + cx_f)


def tau_miller_s(gm1_s: float, cc_f: float, beta: float) -> float:
    """Closed-loop time constant of a two-stage Miller op-amp: Cc / (beta * gm1)."""
    return cc_f / (beta * gm1_s)


def gm_eff_miller_s(gm1_s: float, cc_f: float, beta: float, c1_f: float, c2_f: float) -> float:
    """The gm that makes eq. (9) equal the Miller op-amp's settling:
    (C1||C2)/gm_eff = Cc/(beta*gm1)."""
    return c_series_f(c1_f, c2_f) / tau_miller_s(gm1_s, cc_f, beta)


def gm1_for_settling_s(t_lin_s: float, eps: float, cc_f: float, beta: float) -> float:
    """Input-pair gm so that linear settling to eps takes t_lin_s."""
    return cc_f * math.log(1.0 / eps) / (beta * t_lin_s)


def t_slew_s(dv_out_v: float, i_tail_a: float, cc_f: float) -> float:
    """Slew time of the first stage into the Miller cap for an output step dv_out."""
    return dv_out_v * cc_f / i_tail_a


def t_settle_tanh_s(v0_v: float, v_end_v: float, v_lin_v: float, tau_s: float) -> float:
    """Settling of an input error from v0_v to v_end_v when the pair's output current is
    I_tail*tanh(v/v_lin) (a pair in weak inversion, v_lin = I_tail/gm1 = 2 n UT): with
    dv/dt = -(v_lin/tau)*tanh(v/v_lin) the exact time is tau*ln(sinh(v0/v_lin)/sinh(v_end/v_lin)).
    It joins slewing (v0 >> v_lin: v0*tau/v_lin, i.e. the swing at I_tail/Cc) and linear
    settling (v0 << v_lin: tau*ln(v0/v_end)) without a hand-picked boundary."""
    if not (v0_v > v_end_v > 0 and v_lin_v > 0 and tau_s > 0):
        raise ValueError("need v0 > v_end > 0, v_lin > 0 and tau > 0")
    return tau_s * math.log(math.sinh(v0_v / v_lin_v) / math.sinh(v_end_v / v_lin_v))


def gm2_for_phase_margin_s(gm1_s: float, cc_f: float, beta: float, c_load_f: float,
                           ratio: float = 2.5) -> float:
    """Second-stage gm placing p2 = gm2/C_L at `ratio` times the loop unity-gain
    frequency beta*gm1/Cc (ratio 2.5 gives about 68 degrees)."""
    return ratio * beta * gm1_s / cc_f * c_load_f


def c_load_phi2_f(c1_f: float, c2_f: float, cx_f: float, c_out_f: float) -> float:
    """Load at OUT in PHI2: C1 in series with (C2 + Cx), plus the OUT wiring/comparator."""
    return c_series_f(c1_f, c2_f + cx_f) + c_out_f


# ---------------------------------------------------------------- period
def iref_a(vdd_v: float, k_cm: float, r_ohm: float, vos_v: float = 0.0) -> float:
    """Reference current into the virtual ground X = VCM + Vos."""
    return (vdd_v * (1.0 - k_cm) - vos_v) / r_ohm


def ramp_resistance_ohm(cc_f: float, c1_f: float, gm1_s: float) -> float:
    """PHI1 ramp error as a resistance in series with R: the op-amp output ramps at
    Iref/C1, the Miller cap draws Cc*Iref/C1 from stage 1, which needs an input error of
    that over gm1. X = VCM + Iref*Cc/(C1*gm1), so Iref = (VDD - VCM)/(R + Cc/(C1*gm1))."""
    return cc_f / (c1_f * gm1_s)


def c2_trimmed_f(c2_mid_f: float, trim_code: int, trim_step: float, trim_mid: int = 8) -> float:
    """C2 with the 4-bit trim: C2_mid * (1 + step*(code - mid)), code 0..15."""
    if not 0 <= int(trim_code) <= 15:
        raise ValueError(f"trim code must be 0..15, got {trim_code}")
    return c2_mid_f * (1.0 + trim_step * (int(trim_code) - trim_mid))


def charge_error(eps: float = 0.0, a0: float = math.inf, beta: float = 1.0,
                 q_inj_c: float = 0.0, q_sub_c: float = 1.0) -> float:
    """First-order relative loss of the subtracted charge per cycle: incomplete PHI2
    settling eps, finite gain 1/(1+A0*beta), switch charge injection q_inj/Q."""
    gain_err = 0.0 if math.isinf(a0) else 1.0 / (1.0 + a0 * beta)
    return eps + gain_err + q_inj_c / q_sub_c


def period_s(c2_f: float, vref_v: float, iref: float, eps: float = 0.0, a0: float = math.inf,
             beta: float = 1.0, q_inj_c: float = 0.0, trim_code: int | None = None,
             trim_step: float = 0.0, trim_mid: int = 8) -> float:
    """Core period from the charge balance Iref*T = Q_sub, with
    Q_sub = C2(code)*Vref*(1 - error terms). Comparator and buffer delay do not
    appear: they shift when the charge is subtracted, not how much (see
    `crossing_times_s`). The paper's eq. (8) is the case C1 = C2, no errors."""
    c2 = c2_f if trim_code is None else c2_trimmed_f(c2_f, trim_code, trim_step, trim_mid)
    q_ideal = c2 * vref_v
    q_sub = q_ideal * (1.0 - charge_error(eps, a0, beta, q_inj_c, q_ideal))
    return q_sub / iref


def f_core_ideal_hz(r_ohm: float, c2_f: float, k_cm: float = 0.5) -> float:
    """Ideal core frequency of this topology: Iref/(C2*VCM) = (1-k_cm)/(k_cm*R*C2), VDD-free."""
    return (1.0 - k_cm) / (k_cm * r_ohm * c2_f)


def f_out_hz(t_core_s: float, divide: int = 2) -> float:
    """Frequency of the 50 % clock: the core rate divided by the toggle."""
    return 1.0 / (divide * t_core_s)


def crossing_times_s(iref: float, c1_f: float, q_sub_c: float, v_start_v: float, v_th_v: float,
                     t_delay_s: float, n: int) -> list[float]:
    """Event model of the integrator: OUT falls at Iref/C1; each threshold crossing
    subtracts q_sub after a comparator delay t_delay, stepping OUT up by q_sub/C1.
    Returns the times the charge is subtracted (the PHI2 edges)."""
    slope = iref / c1_f
    v, t, events = v_start_v, 0.0, []
    for _ in range(n):
        t_cross = t + (v - v_th_v) / slope
        t_sub = t_cross + t_delay_s
        events.append(t_sub)
        v = v_th_v - slope * t_delay_s + q_sub_c / c1_f
        t = t_sub
    return events


def period_reset_osc_s(c_f: float, v_swing_v: float, i_a: float, t_delay_s: float) -> float:
    """A conventional reset relaxation oscillator for contrast: the delay adds to
    the period, T = C*V/I + t_delay."""
    return c_f * v_swing_v / i_a + t_delay_s


# ---------------------------------------------------------------- temperature, supply
def drift_frac(t_c: float, tc_r_per_k: float = 152e-6, tc_c_per_k: float = 2.9e-6,
               t_ref_c: float = 27.0) -> float:
    """Relative frequency change f(T)/f(Tref) - 1 for f ~ 1/(R*C) with linear TCs."""
    dt = t_c - t_ref_c
    return 1.0 / ((1.0 + tc_r_per_k * dt) * (1.0 + tc_c_per_k * dt)) - 1.0


def f_core_model_hz(vdd_v: float, r_ohm: float, c2_f: float, k_cm: float, vos_v: float,
                    eps: float = 0.0, a0: float = math.inf, beta: float = 1.0,
                    q_inj_c: float = 0.0, r_ramp_ohm: float = 0.0) -> float:
    """Core frequency with the supply-dependent first-order terms kept."""
    i = iref_a(vdd_v, k_cm, r_ohm + r_ramp_ohm, vos_v)
    return 1.0 / period_s(c2_f, k_cm * vdd_v + vos_v, i, eps=eps, a0=a0, beta=beta, q_inj_c=q_inj_c)


def supply_sens_pct_per_v(f_of_vdd, vdd_lo_v: float = 1.08, vdd_hi_v: float = 1.32,
                          vdd_nom_v: float = 1.2) -> float:
    """Supply sensitivity (f(hi) - f(lo)) / f(nom) / (hi - lo), in %/V."""
    f_nom = f_of_vdd(vdd_nom_v)
    return 100.0 * (f_of_vdd(vdd_hi_v) - f_of_vdd(vdd_lo_v)) / f_nom / (vdd_hi_v - vdd_lo_v)


# ---------------------------------------------------------------- jitter
def ktc_noise_v(c_f: float, t_c: float = 27.0, gamma: float = 1.0) -> float:
    """rms sampled noise sqrt(gamma*kT/C)."""
    return math.sqrt(gamma * K_B * kelvin(t_c) / c_f)


def jitter_decision_s(sigma_v: float, slope_v_per_s: float) -> float:
    """rms period jitter from a white decision noise sigma_v at the threshold: each
    PHI2 edge moves by sigma_v/slope but the charge balance does not remember it,
    so a period (difference of two edges) gets sqrt(2) times that."""
    return math.sqrt(2.0) * sigma_v / slope_v_per_s


def jitter_resistor_s(r_ohm: float, t_period_s: float, iref: float, t_c: float = 27.0) -> float:
    """rms period jitter from the resistor's current noise 4kT/R integrated over the
    period (it accumulates within the period): sqrt(2kT*T/R) / Iref."""
    q_rms = math.sqrt(2.0 * K_B * kelvin(t_c) * t_period_s / r_ohm)
    return q_rms / iref


def jitter_sampling_s(c2_f: float, vref_v: float, t_period_s: float, t_c: float = 27.0) -> float:
    """rms period jitter from kT/C2 sampled twice per cycle on the subtracted charge."""
    return jitter_charge_s(ktc_noise_v(c2_f, t_c), vref_v, t_period_s)


def rss(*values: float) -> float:
    return math.sqrt(sum(v * v for v in values))


# ---------------------------------------------------------------- power
def power_w(vdd_v: float, currents_a: dict) -> float:
    """Total power VDD * sum of the average supply currents."""
    return vdd_v * sum(currents_a.values())


def avg_current_a(i_on_a: float, duty: float) -> float:
    return i_on_a * duty


# ---------------------------------------------------------------- start-up
def startup_time_s(t_bias_s: float, v_out0_v: float, v_th_v: float, slope_v_per_s: float,
                   t_core_s: float) -> float:
    """Time until the period is regular: bias start-up, then the ramp from its
    power-up level to the threshold (at most one ramp of the full range), then one
    core period whose start is already a charge-balanced edge."""
    t_first = max(v_out0_v - v_th_v, 0.0) / slope_v_per_s
    return t_bias_s + t_first + t_core_s


# ---------------------------------------------------------------- area
def rppd_squares(r_ohm: float, rsheet_ohm: float = 260.0) -> float:
    return r_ohm / rsheet_ohm


def rppd_area_m2(r_ohm: float, w_m: float = 0.5e-6, rsheet_ohm: float = 260.0,
                 seg_l_m: float = 50e-6, pitch_m: float = 1.0e-6, head_m: float = 1.2e-6,
                 n_dummy: int = 2) -> float:
    """Area of a serpentine of b=0 segments joined in metal, with dummy segments."""
    length_m = rppd_squares(r_ohm, rsheet_ohm) * w_m
    n_seg = math.ceil(length_m / seg_l_m) + n_dummy
    return n_seg * pitch_m * (seg_l_m + 2 * head_m)


def mos_area_m2(w_m: float, l_m: float, ng: int = 1, sd_m: float = 0.6e-6, edge_m: float = 0.4e-6) -> float:
    """Drawn area of a MOS in ng fingers: ng gates of L with a source/drain strip of sd_m
    (contact and spacing) between and beside them, each finger W/ng tall plus edge_m."""
    return (ng * (l_m + sd_m) + sd_m) * (w_m / ng + edge_m)


def cmim_area_m2(c_f: float, c_area_f_per_m2: float = 1.5e-3, spacing_m: float = 2.0e-6) -> float:
    """Area of a square cmim of value c_f with a ring of spacing (1.5 fF/um^2)."""
    side = math.sqrt(c_f / c_area_f_per_m2)
    return (side + spacing_m) ** 2


# ---------------------------------------------------------------- offset and noise
def pelgrom_sigma_v(avt_v_m: float, w_m: float, l_m: float) -> float:
    """Threshold mismatch sigma of one device, A_VT/sqrt(W*L)."""
    return avt_v_m / math.sqrt(w_m * l_m)


def pair_offset_sigma_v(avt_in_v_m: float, w_in_m: float, l_in_m: float,
                        avt_ld_v_m: float, w_ld_m: float, l_ld_m: float, gm_ld_over_gm_in: float) -> float:
    """Input-referred offset sigma of a differential pair with a mirror load."""
    s_in = math.sqrt(2.0) * pelgrom_sigma_v(avt_in_v_m, w_in_m, l_in_m)
    s_ld = math.sqrt(2.0) * pelgrom_sigma_v(avt_ld_v_m, w_ld_m, l_ld_m) * gm_ld_over_gm_in
    return rss(s_in, s_ld)


def opamp_out_noise_v(cc_f: float, beta: float, n_slope: float = 1.22, load_ratio: float = 1.0,
                      t_c: float = 27.0) -> float:
    """Integrated thermal output noise of a Miller op-amp in feedback, weak inversion:
    input PSD 2*2nkT(1+gm_load/gm_in)/gm1 over the noise bandwidth beta*gm1/(4Cc),
    divided by beta^2: v^2 = n*kT*(1+r)/(beta*Cc)."""
    return math.sqrt(n_slope * K_B * kelvin(t_c) * (1.0 + load_ratio) / (beta * cc_f))


def opamp_sampled_noise_v(cc_f: float, beta: float, n_slope: float = 1.22, load_ratio: float = 1.0,
                          t_c: float = 27.0) -> float:
    """Integrated thermal noise at the inverting input of a Miller op-amp in feedback (what a
    capacitor on that node keeps when its switch opens): the output noise times beta,
    v^2 = n*kT*(1+r)*beta/Cc."""
    return beta * opamp_out_noise_v(cc_f, beta, n_slope, load_ratio, t_c)


def jitter_charge_s(sigma_v: float, vref_v: float, t_period_s: float, n_samples: int = 2) -> float:
    """rms period jitter from a voltage error sigma_v held on the subtracted charge (C2 keeps
    VCM + v_n when PHI2 ends): each sample moves its core period by T*v_n/Vref and is
    remembered (not cancelled by the next edge), so n_samples per period add in power."""
    return math.sqrt(n_samples) * sigma_v / vref_v * t_period_s


def comparator_noise_v(gain: float, c_node_f: float, n_slope: float = 1.22, load_ratio: float = 1.0,
                       t_c: float = 27.0) -> float:
    """Input-referred integrated noise of a single-stage comparator preamp of gain A
    and output node capacitance C, weak inversion: v^2 = n*kT*(1+r)/(2*A*C)."""
    return math.sqrt(n_slope * K_B * kelvin(t_c) * (1.0 + load_ratio) / (2.0 * gain * c_node_f))


# ---------------------------------------------------------------- trim
def trim_range_rc(trim_step: float, trim_mid: int) -> tuple[float, float]:
    """Range of R*C (relative to nominal) that some code 0..15 brings back to target:
    f ~ 1/(x * (1 + s*(code - mid))) = f0 needs x = 1/(1 + s*(code - mid))."""
    return 1.0 / (1.0 + trim_step * (15 - trim_mid)), 1.0 / (1.0 - trim_step * trim_mid)


def best_trim_code(x_rc: float, trim_step: float, trim_mid: int) -> int:
    """The code a tester picks: the one whose frequency is closest to target."""
    return min(range(16), key=lambda c: abs(trimmed_error_frac(x_rc, c, trim_step, trim_mid)))


def trimmed_error_frac(x_rc: float, code: int, trim_step: float, trim_mid: int) -> float:
    """Relative frequency error at code for a part whose R*C is x_rc times nominal."""
    return 1.0 / (x_rc * (1.0 + trim_step * (code - trim_mid))) - 1.0


def worst_trim_residual_frac(trim_step: float, trim_mid: int, n: int = 2001) -> float:
    """Largest |error| after the best code, over the whole trim range."""
    lo, hi = trim_range_rc(trim_step, trim_mid)
    worst = 0.0
    for k in range(n):
        x = lo + (hi - lo) * k / (n - 1)
        worst = max(worst, abs(trimmed_error_frac(x, best_trim_code(x, trim_step, trim_mid), trim_step,
                                                  trim_mid)))
    return worst
