"""Short benches of the whole block at typical, checked against the spec table and the hand
model. (The spec faults, C2 at half size and the quarter PHI2 bias, are patches on a copy of
the tree: tests/faults/, run by tests/test_faults.py.)

The benches are the CI sample's (relosc.benches.sample, one pool shared with the other tests
and the spec check); the result also lands in build/bench/nominal-short.json like `make sim`.
"""
import math

import pytest

from relosc.benches import report, run
from relosc.benches.run import DESIGNS


@pytest.fixture(scope="session")
def nominal(ci_sample):
    """Typical's benches, from the CI sample (tests/conftest.py)."""
    return run.save_result("nominal", "short", ci_sample["typical"], 0.0)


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


@pytest.mark.parametrize("figure", ["f_out_khz", "duty", "pulse_width", "power", "startup", "t_settle_us"])
def test_hand_versus_measured_within_10_percent(nominal, figure):
    m, h = nominal["figures"][figure], report.hand_figures()[figure]
    assert math.isfinite(m) and abs(m / h - 1.0) <= report.TOL_PCT / 100, f"{figure}: hand {h:.4g}, measured {m:.4g}"


def test_picked_code_moves_the_frequency_toward_target():
    d = DESIGNS["nominal"]
    fast = 0.99 / d.f_out_hz       # 1 % fast: more C2, a higher code
    slow = 1.01 / d.f_out_hz
    assert run.picked_code(d, fast) > d.trim_mid > run.picked_code(d, slow)
