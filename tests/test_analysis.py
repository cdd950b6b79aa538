"""Hand-analysis functions against closed forms and limiting cases computed here."""
import math

import pytest

from relosc import analysis as an

K = 1.380649e-23


def test_t_settle_closed_form():
    # C1 = C2 = 2 pF -> series 1 pF; eps = e^-5; gm = 10 uS: t = 1p*5/10u = 0.5 us
    assert an.t_settle_s(2e-12, 2e-12, math.exp(-5), 10e-6) == pytest.approx(0.5e-6, rel=1e-12)


def test_t_settle_limits_and_scaling():
    # a very large C1 leaves C2 alone in the series combination
    assert an.t_settle_s(1.0, 1e-12, 0.01, 1e-6) == pytest.approx(1e-12 * math.log(100) / 1e-6, rel=1e-9)
    base = an.t_settle_s(3e-12, 1e-12, 1e-3, 5e-6)
    assert an.t_settle_s(3e-12, 1e-12, 1e-3, 10e-6) == pytest.approx(base / 2)
    assert an.t_settle_s(3e-12, 1e-12, 1e-6, 5e-6) == pytest.approx(base * 2)


@pytest.mark.parametrize("eps", [0.0, 1.0, -0.1])
def test_t_settle_rejects_bad_eps(eps):
    with pytest.raises(ValueError):
        an.t_settle_s(1e-12, 1e-12, eps, 1e-6)


def test_gm_eff_reproduces_miller_tau():
    gm1, cc, beta, c1, c2 = 12e-6, 0.4e-12, 0.69, 5e-12, 2e-12
    gm_eff = an.gm_eff_miller_s(gm1, cc, beta, c1, c2)
    eps = 1e-4
    assert an.t_settle_s(c1, c2, eps, gm_eff) == pytest.approx(cc / (beta * gm1) * math.log(1 / eps))


def test_period_paper_eq8_c1_equals_c2():
    # paper eq. (8): C1 = C2 = C, f = Iref / (C * Vref)
    c, vref, i = 2e-12, 0.6, 48e-9
    assert 1 / an.period_s(c, vref, i) == pytest.approx(i / (c * vref), rel=1e-12)


def test_period_charge_balance_and_error_terms():
    c2, vref, i = 2e-12, 1.2, 100e-9
    t0 = c2 * vref / i
    assert an.period_s(c2, vref, i) == pytest.approx(t0)
    # eps removes eps of the charge: the period shortens by eps
    assert an.period_s(c2, vref, i, eps=1e-3) == pytest.approx(t0 * (1 - 1e-3))
    # finite gain: 1/(1 + A0*beta)
    assert an.period_s(c2, vref, i, a0=999.0, beta=1.0) == pytest.approx(t0 * (1 - 1e-3))
    # charge injection of 2.4 fC out of 2.4 pC
    assert an.period_s(c2, vref, i, q_inj_c=2.4e-15) == pytest.approx(t0 * (1 - 1e-3))


def test_period_trim_code():
    c2, vref, i = 2e-12, 1.2, 100e-9
    t_mid = an.period_s(c2, vref, i, trim_code=7, trim_step=0.016, trim_mid=7)
    t_top = an.period_s(c2, vref, i, trim_code=15, trim_step=0.016, trim_mid=7)
    assert t_top / t_mid == pytest.approx(1 + 8 * 0.016)
    with pytest.raises(ValueError):
        an.period_s(c2, vref, i, trim_code=16, trim_step=0.016)


def test_comparator_delay_has_no_first_order_effect():
    i, c1, c2, vdd = 100e-9, 5e-12, 2e-12, 1.2
    q = c2 * vdd
    t_expected = q / i
    for delay in (0.0, 50e-9, 2e-6):
        edges = an.crossing_times_s(i, c1, q, v_start_v=0.6, v_th_v=0.3, t_delay_s=delay, n=8)
        periods = [b - a for a, b in zip(edges, edges[1:])]
        assert periods == pytest.approx([t_expected] * 7, rel=1e-9)
    # while a reset oscillator gains the delay in every period
    assert an.period_reset_osc_s(c1, 0.48, i, 2e-6) - an.period_reset_osc_s(c1, 0.48, i, 0.0) \
        == pytest.approx(2e-6)


def test_f_core_ideal_independent_of_vdd():
    # C2 charged to Vref = VX = VCM = VDD/2 each cycle, Iref = (VDD - VCM)/R:
    # T = C2*VCM/Iref = R*C2 at k_cm = 0.5, whatever VDD
    r, c2 = 6e6, 4.1667e-12
    f = [1 / an.period_s(c2, 0.5 * v, an.iref_a(v, 0.5, r)) for v in (1.08, 1.2, 1.32)]
    assert f == pytest.approx([1 / (r * c2)] * 3, rel=1e-12)
    assert an.f_core_ideal_hz(r, c2) == pytest.approx(1 / (r * c2))
    assert an.f_core_ideal_hz(r, c2, k_cm=0.4) == pytest.approx(0.6 / (0.4 * r * c2))


def test_supply_sensitivity_from_offset():
    # C2 charged to VX = VDD/2 + Vos, Iref = (VDD/2 - Vos)/R:
    # f ~ (VDD/2 - Vos)/(VDD/2 + Vos): d f/f / dVDD = 4 Vos / VDD^2 at first order
    vos = 3e-3

    def f(v):
        return an.f_core_model_hz(v, 6e6, 2e-12, 0.5, vos)
    s = an.supply_sens_pct_per_v(f)
    assert s == pytest.approx(100 * 4 * vos / 1.2 ** 2, rel=0.02)
    assert an.supply_sens_pct_per_v(lambda v: an.f_core_model_hz(v, 6e6, 2e-12, 0.5, 0.0)) == pytest.approx(0.0,
                                                                                                         abs=1e-9)


def test_drift_linear_tc():
    # +152 ppm/K over 58 K: f/f0 = 1/((1+0.008816)(1+0.0001682))
    expected = 1 / ((1 + 152e-6 * 58) * (1 + 2.9e-6 * 58)) - 1
    assert an.drift_frac(85.0) == pytest.approx(expected)
    assert an.drift_frac(27.0) == 0.0
    assert an.drift_frac(0.0) > 0 > an.drift_frac(85.0)


def test_jitter_terms():
    assert an.jitter_decision_s(100e-6, 1e4) == pytest.approx(math.sqrt(2) * 1e-8)
    # R noise: sqrt(2kT T/R)/I at 300.15 K
    r, t, i = 6e6, 50e-6, 100e-9
    assert an.jitter_resistor_s(r, t, i, 27.0) == pytest.approx(math.sqrt(2 * K * 300.15 * t / r) / i)
    assert an.ktc_noise_v(1e-12, 27.0) == pytest.approx(math.sqrt(K * 300.15 / 1e-12))
    assert an.rss(3.0, 4.0) == pytest.approx(5.0)


def test_noise_formulas():
    # Miller op-amp: n kT (1+r) / (beta Cc)
    assert an.opamp_out_noise_v(1e-12, 1.0, 1.0, 1.0, 27.0) == pytest.approx(math.sqrt(2 * K * 300.15 / 1e-12))
    # at the inverting input (what a capacitor there keeps): beta times the output noise
    assert an.opamp_sampled_noise_v(1e-12, 0.5, 1.0, 1.0, 27.0) == pytest.approx(math.sqrt(2 * K * 300.15 * 0.5 / 1e-12))
    # a voltage error kept on the subtracted charge: T*v/Vref per sample, two per period add in power
    assert an.jitter_charge_s(100e-6, 0.72, 25e-6, 2) == pytest.approx(math.sqrt(2) * 25e-6 * 100e-6 / 0.72)
    assert an.jitter_sampling_s(1e-12, 0.72, 25e-6) == pytest.approx(an.jitter_charge_s(an.ktc_noise_v(1e-12), 0.72, 25e-6))
    assert an.comparator_noise_v(10.0, 1e-13, 1.0, 0.0, 27.0) == pytest.approx(math.sqrt(K * 300.15 / 2e-12))


def test_offset_pelgrom():
    assert an.pelgrom_sigma_v(4e-9, 4e-6, 1e-6) == pytest.approx(2e-3)
    s = an.pair_offset_sigma_v(4e-9, 4e-6, 1e-6, 0.0, 1e-6, 1e-6, 1.0)
    assert s == pytest.approx(math.sqrt(2) * 2e-3)


def test_power_and_startup():
    assert an.power_w(1.2, {"a": 1e-6, "b": 0.25e-6}) == pytest.approx(1.5e-6)
    assert an.avg_current_a(10e-6, 0.04) == pytest.approx(0.4e-6)
    # 0.3 V to fall at 1e4 V/s = 30 us, plus bias 5 us and one 25 us period
    assert an.startup_time_s(5e-6, 0.6, 0.3, 1e4, 25e-6) == pytest.approx(60e-6)
    assert an.startup_time_s(0.0, 0.2, 0.3, 1e4, 25e-6) == pytest.approx(25e-6)


def test_area_estimates():
    # 1 pF cmim at 1.5 fF/um2 is 666.7 um2 plus the ring
    side = math.sqrt(1e-12 / 1.5e-3)
    assert an.cmim_area_m2(1e-12, spacing_m=0.0) == pytest.approx(side ** 2)
    # 260 kOhm = 1000 squares = 500 um at w 0.5: 10 segments of 50 um + 2 dummies
    assert an.rppd_area_m2(260e3) == pytest.approx(12 * 1e-6 * (50e-6 + 2.4e-6))


def test_trim_range_and_residual():
    lo, hi = an.trim_range_rc(0.016, 7)
    assert lo == pytest.approx(1 / (1 + 8 * 0.016)) and hi == pytest.approx(1 / (1 - 7 * 0.016))
    # a part exactly at the nominal R*C picks the nominal code
    assert an.best_trim_code(1.0, 0.016, 7) == 7
    # residual at most half a step relative to the local frequency step
    worst = an.worst_trim_residual_frac(0.016, 7)
    assert 0.008 <= worst <= 0.5 * 0.016 / (1 - 7 * 0.016) + 1e-9
    # a 4-bit trim with 2.6 % steps (to reach +-20 %) cannot hold +-1 %
    assert an.worst_trim_residual_frac(0.026, 7) > 0.01


def test_ramp_error_acts_as_series_resistance():
    # Cc = 0.4 pF, C1 = 4 pF, gm1 = 0.5 uS: 200 kOhm; it lowers Iref like a larger R
    assert an.ramp_resistance_ohm(0.4e-12, 4e-12, 0.5e-6) == pytest.approx(2e5)
    f0 = an.f_core_model_hz(1.2, 6e6, 3e-12, 0.6, 0.0)
    f1 = an.f_core_model_hz(1.2, 6e6, 3e-12, 0.6, 0.0, r_ramp_ohm=2e5)
    assert f1 / f0 == pytest.approx(6e6 / 6.2e6)


def test_tanh_settling_joins_slew_and_linear_limits():
    import math
    import pytest
    from relosc import analysis as an
    tau, v_lin = 40e-9, 0.066
    # small errors: linear settling tau*ln(v0/v_end)
    assert an.t_settle_tanh_s(1e-3, 1e-5, v_lin, tau) == pytest.approx(tau * math.log(100), rel=1e-3)
    # large errors: the slew v0*tau/v_lin (= swing*Cc/I_tail) plus a log term
    t = an.t_settle_tanh_s(2.0, 1e-3, v_lin, tau)
    assert t == pytest.approx(tau * (2.0 / v_lin - math.log(2) - math.log(1e-3 / v_lin)), rel=1e-3)
    # between: shorter than a full slew followed by linear settling from v0
    piecewise = 0.4 * tau / v_lin + tau * math.log(0.4 / 7e-4)
    assert an.t_settle_tanh_s(0.4, 7e-4, v_lin, tau) < piecewise
    with pytest.raises(ValueError):
        an.t_settle_tanh_s(1e-3, 1e-2, v_lin, tau)
