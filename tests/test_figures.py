"""Figures and checks computed from raw bench values (no simulation)."""
from relosc.benches import report, run
from relosc.sizing import Design


def _raw(step: float, bad_code: int | None = None) -> dict:
    p = {f"period_code{k}": 50e-6 * (1 + step) ** (k - 7) for k in range(16)}
    if bad_code is not None:
        p[f"period_code{bad_code}"] = p[f"period_code{bad_code - 1}"] * 0.999
    return p


def test_long_form_trim_steps_are_checked():
    good = run.figures(Design(), _raw(0.016))
    assert abs(good["trim_step_min_pct"] - 1.6) < 1e-6 and abs(good["trim_step_max_pct"] - 1.6) < 1e-6
    assert report.check(good, "long")["trim_step_min_pct"][1]
    bad = run.figures(Design(), _raw(0.016, bad_code=9))
    assert bad["trim_step_min_pct"] < 0
    assert not report.check(bad, "long")["trim_step_min_pct"][1]
    too_big = run.figures(Design(), _raw(0.025))
    assert not report.check(too_big, "long")["trim_step_max_pct"][1]


def test_short_form_has_no_trim_step_figures():
    short = {k: v for k, v in _raw(0.016).items() if k in ("period_code0", "period_code7", "period_code15")}
    assert "trim_step_min_pct" not in run.figures(Design(), short)
    assert "trim_step_min_pct" not in report.check({}, "short")


def test_a_window_that_is_not_steady_is_an_error_not_a_figure():
    import numpy as np
    import pytest
    from relosc.benches import common as cm
    from relosc.benches import steady
    t = np.linspace(0, 400e-6, 400001)
    edges = [100e-6, 150e-6, 200e-6, 233e-6, 283e-6]          # one short period (doubled PHI2)
    v = np.zeros_like(t)
    for a in edges:
        v[(t >= a) & (t < a + 10e-6)] = 1.2
    with pytest.raises(cm.MeasureError, match="not steady"):
        steady._clk_edges({"time": t, "v(clk50)": v}, Design(), cm.TYP)
    v2 = np.zeros_like(t)
    for a in (100e-6, 150e-6, 200e-6, 250e-6):
        v2[(t >= a) & (t < a + 25e-6)] = 1.2
    assert len(steady._clk_edges({"time": t, "v(clk50)": v2}, Design(), cm.TYP)) == 4


def _clk_and_pulse(pulse_at: str = "fall", lag_s: float = 50e-9, skip: int | None = None) -> dict:
    """CLK50 at 20 kHz (high 100..125 us, ...) and a 1 us PULSE lag_s after each CLK50 fall
    (or rise); `skip`: the index of a PULSE left out."""
    import numpy as np
    t = np.linspace(0, 260e-6, 26001)
    clk, pulse = np.zeros_like(t), np.zeros_like(t)
    for i, a in enumerate((100e-6, 150e-6, 200e-6, 250e-6)):
        clk[(t >= a) & (t < a + 25e-6)] = 1.2
        p = (a + 25e-6 if pulse_at == "fall" else a) + lag_s
        if i != skip and p < t[-1]:
            pulse[(t >= p) & (t < p + 1e-6)] = 1.2
    return {"time": t, "v(clk50)": clk, "v(pulse)": pulse}


def test_pulse_follows_clk50_fall_and_a_swapped_or_missing_pulse_is_an_error():
    import pytest
    from relosc.benches import common as cm
    from relosc.benches import steady
    lags = steady._pulse_lags_s(_clk_and_pulse(), cm.TYP)        # within one 10 ns sample
    assert len(lags) == 3 and all(abs(x - 50e-9) < 11e-9 for x in lags)
    # PULSE first (negative) is the same edge
    assert abs(steady._pulse_lags_s(_clk_and_pulse(lag_s=-30e-9), cm.TYP)[0] + 30e-9) < 11e-9
    with pytest.raises(cm.MeasureError, match="does not follow a CLK50 fall"):
        steady._pulse_lags_s(_clk_and_pulse("rise"), cm.TYP)
    with pytest.raises(cm.MeasureError, match="does not follow a CLK50 fall"):
        steady._pulse_lags_s(_clk_and_pulse(lag_s=2 * steady.PULSE_LAG_MAX_S), cm.TYP)
    with pytest.raises(cm.MeasureError, match="no PULSE at the CLK50 falls at 175"):
        steady._pulse_lags_s(_clk_and_pulse(skip=1), cm.TYP)
    with pytest.raises(cm.MeasureError, match="PULSE: 0 rising edges"):
        steady._pulse_lags_s(_clk_and_pulse(lag_s=1e-3), cm.TYP)


def test_pulse_edge_figure_and_its_check():
    fig = run.figures(Design(), {"pulse_after_clk50_fall": -0.24e-9})
    assert abs(fig["pulse_after_clk50_fall_us"] + 0.24e-3) < 1e-9
    assert report.check(fig)["pulse_after_clk50_fall_us"][1]
    assert not report.check({})["pulse_after_clk50_fall_us"][1]
