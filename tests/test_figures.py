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
