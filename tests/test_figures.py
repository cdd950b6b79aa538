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


def _clk(edges_s, t_end_s=1200e-6):
    import numpy as np
    t = np.linspace(0, t_end_s, int(round(t_end_s / 1e-9)) + 1)     # 1 ns: 0.002 % of a period
    v, p = np.zeros_like(t), np.zeros_like(t)
    for a, b in zip(edges_s[:-1], edges_s[1:]):
        v[(t >= a) & (t < a + (b - a) / 2)] = 1.2
        p[(t >= a + (b - a) / 2) & (t < a + (b - a) / 2 + 1e-6)] = 1.2     # PULSE after CLK50 falls
    return {"time": t, "v(clk50)": v, "v(pulse)": p}


def test_a_missed_or_doubled_edge_is_an_error_not_a_figure():
    import pytest
    from relosc.benches import common as cm
    from relosc.benches import steady
    edges = [20e-6, 70e-6, 120e-6, 170e-6, 203e-6, 253e-6, 303e-6, 353e-6, 403e-6]   # one short period
    with pytest.raises(cm.MeasureError, match="missed or doubled edge"):
        steady._settled(_clk(edges), Design(), cm.TYP, "short")


def test_the_window_starts_where_the_part_has_settled():
    import numpy as np
    import pytest
    from relosc.benches import common as cm
    from relosc.benches import steady
    # periods still growing by 0.1 % each, then settled: the window starts at the first settled one
    per = [50e-6 * (1 - 0.001 * k) for k in (6, 5, 4, 3, 2, 1)] + [50e-6] * 4
    edges = list(20e-6 + np.concatenate([[0.0], np.cumsum(per)]))
    win = steady._settled(_clk(edges), Design(), cm.TYP, "short")
    assert len(win) == 4 and abs(win[0] - edges[6]) < 2e-9      # rising edges 6..9 (10 is the end)
    # still moving at the end: not settled (the bench then simulates longer)
    per2 = [50e-6 * (1 - 0.001 * k) for k in range(8, 0, -1)]
    edges2 = list(20e-6 + np.concatenate([[0.0], np.cumsum(per2)]))
    with pytest.raises(cm.NotSettled, match="not settled to 2e-04"):
        steady._settled(_clk(edges2), Design(), cm.TYP, "short")


def test_a_pulse_still_settling_moves_the_window():
    import numpy as np
    import pytest
    from relosc.benches import common as cm
    from relosc.benches import steady
    edges = list(20e-6 + 50e-6 * np.arange(7))
    w = _clk(edges)
    t, p = w["time"], w["v(pulse)"]
    first = (t >= edges[0] + 25e-6) & (t < edges[0] + 25e-6 + 1e-6)
    p[first] = 0.0
    p[(t >= edges[0] + 25e-6) & (t < edges[0] + 25e-6 + 0.98e-6)] = 1.2      # the first pulse 2 % short
    win = steady._settled(w, Design(), cm.TYP, "short")
    assert abs(win[0] - edges[1]) < 2e-9 and len(win) == 5
    p[(t >= edges[1] + 25e-6) & (t < edges[1] + 25e-6 + 1e-6)] = 0.0
    p[(t >= edges[1] + 25e-6) & (t < edges[1] + 25e-6 + 0.99e-6)] = 1.2      # and the second 1 % short
    p[(t >= edges[2] + 25e-6) & (t < edges[2] + 25e-6 + 1e-6)] = 0.0
    p[(t >= edges[2] + 25e-6) & (t < edges[2] + 25e-6 + 0.995e-6)] = 1.2     # the third 0.5 %: too few left
    with pytest.raises(cm.NotSettled, match="PULSE"):
        steady._settled(w, Design(), cm.TYP, "short")


def test_settle_tolerance_just_past_its_limit():
    import numpy as np
    import pytest
    from relosc.benches import common as cm
    base = [50e-6] * 3
    for step, ok in ((0.999 * cm.SETTLE_TOL, True), (1.001 * cm.SETTLE_TOL, False)):
        per = [50e-6] * 3 + [50e-6 * (1 + step)] + [50e-6 * (1 + step)] * 2
        edges = np.concatenate([[0.0], np.cumsum(per)])
        win = cm.settled_edges(edges, 3, "CLK50")
        assert (len(win) == len(edges)) == ok     # the step splits the window only past the tolerance
    assert base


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
