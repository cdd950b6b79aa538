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
