"""Short benches of the whole block at typical, checked against the spec table, and the
two planted faults (built from the same generators by a Design parameter) caught.

The benches are the CI sample's (relosc.benches.sample, one pool shared with the other tests
and the spec check); results also land in build/bench/*.json like `make sim` / `make faults`.
"""
import math

import pytest

from relosc import analysis as an
from relosc import spec
from relosc.benches import report, run, sample
from relosc.benches.run import DESIGNS


@pytest.fixture(scope="session")
def benches(ci_sample):
    """Typical and the faults' benches, from the CI sample (tests/conftest.py)."""
    raws = {"nominal": ci_sample["typical"], **ci_sample["faults"]}
    return {k: run.save_result(k, "short", raw, 0.0, subset=k != "nominal") for k, raw in raws.items()}


@pytest.fixture(scope="session")
def nominal(benches):
    return benches["nominal"]


@pytest.fixture(scope="session")
def faults(benches):
    return {k: benches[k] for k in sample.FAULTS}


def test_every_short_bench_measures(nominal):
    failed = {k: v for k, v in nominal["raw"].items() if isinstance(v, str)}
    assert not failed, f"benches that produced no figure: {failed}"


@pytest.mark.parametrize("row_id", report.TYP_ROWS)
def test_typical_meets_spec_row(nominal, row_id):
    value, ok, margin, limit = report.check(nominal["figures"])[row_id]
    assert value is not None, f"{row_id}: not measured"
    assert ok, f"{row_id} = {value:.4g} outside {limit} (margin {margin:+.3g})"


@pytest.mark.parametrize("check_id", sorted(report.DESIGN_CHECKS))
def test_design_checks(nominal, check_id):
    value, ok, margin, limit = report.check(nominal["figures"])[check_id]
    assert value is not None and ok, f"{check_id} = {value} outside {limit}"


def test_c2_half_fault_is_caught(faults):
    fig = faults["c2_half"]["figures"]
    rows = spec.load()
    assert not spec.passes(rows["f_untrimmed"], fig["f_untrimmed"])
    # no trim code brings it back: the code a tester picks from this period, in the trim model
    # (each code moves C2 by trim_step), is still far off
    d = DESIGNS["nominal"]
    x = d.f_out_hz * 1e-3 / fig["f_out_khz"]
    best = an.trimmed_error_frac(x, an.best_trim_code(x, d.trim_step, d.trim_mid), d.trim_step, d.trim_mid)
    assert not spec.passes(rows["f_trimmed"], 100.0 * best), best


def test_phi2_quarter_fault_is_caught(faults):
    fig = faults["phi2_quarter"]["figures"]
    lo, hi, _why = report.DESIGN_CHECKS["t_settle_us"]
    assert not fig["t_settle_us"] <= hi, f"quarter PHI2 bias still settles in {fig['t_settle_us']:.3g} us"
    assert not spec.passes(spec.load()["supply_sens"], fig["supply_sens"])


@pytest.mark.parametrize("figure", ["f_out_khz", "duty", "pulse_width", "power", "startup", "t_settle_us"])
def test_hand_versus_measured_within_10_percent(nominal, figure):
    m, h = nominal["figures"][figure], report.hand_figures()[figure]
    assert math.isfinite(m) and abs(m / h - 1.0) <= report.TOL_PCT / 100, f"{figure}: hand {h:.4g}, measured {m:.4g}"


def test_supply_sensitivity_from_line_steps_matches_static_points(faults):
    """The line-step bench against its independent twin, the part powered up at 1.08 and at
    1.32 V, on the part whose sensitivity is large (the quarter PHI2 bias, about 3 %/V): a
    factor of 2 or a swapped sign cannot pass."""
    fig = faults["phi2_quarter"]["figures"]
    assert fig["supply_sens"] > 1.0, fig
    assert abs(fig["supply_sens_static_signed"] / fig["supply_sens_signed"] - 1.0) <= 0.25, fig


def test_picked_code_moves_the_frequency_toward_target():
    d = DESIGNS["nominal"]
    fast = 0.99 / d.f_out_hz       # 1 % fast: more C2, a higher code
    slow = 1.01 / d.f_out_hz
    assert run.picked_code(d, fast) > d.trim_mid > run.picked_code(d, slow)
