"""The cheaper benches held to the reference deck of before issue 15 (Gear at reltol 1e-4,
a fixed 80 us skip, 3 CLK50 periods), at typical and at one extreme part: frequency within
0.01 %, duty within 0.05 %-points, pulse width and power within 0.5 %."""
from concurrent.futures import ProcessPoolExecutor

import pytest

from relosc.benches import common as cm
from relosc.benches import steady
from relosc.sizing import Design

PARTS = (cm.TYP, cm.Cond(mos="mos_ss", res="res_wcs", cap="cap_wcs", temp_c=85.0, vdd_v=1.08))
TOL = {"period_s": ("rel", 1e-4), "duty_pct": ("abs", 0.05), "pulse_s": ("rel", 5e-3), "power_w": ("rel", 5e-3)}


def _both(c):
    d = Design()
    try:
        return steady.figures(d, c), steady.reference_figures(d, c)
    except (cm.MeasureError, RuntimeError) as e:
        return f"FAILED: {e}", None


@pytest.fixture(scope="module")
def measured():
    with ProcessPoolExecutor(max_workers=min(len(PARTS), cm.n_jobs())) as ex:
        return dict(zip(PARTS, ex.map(_both, PARTS)))


@pytest.mark.parametrize("part", PARTS, ids=str)
@pytest.mark.parametrize("figure", sorted(TOL))
def test_bench_figure_matches_the_reference_deck(measured, part, figure):
    new, ref = measured[part]
    assert not isinstance(new, str), new
    kind, tol = TOL[figure]
    dev = abs(new[figure] / ref[figure] - 1.0) if kind == "rel" else abs(new[figure] - ref[figure])
    assert dev <= tol, f"{figure} at {part}: bench {new[figure]:.6g}, reference {ref[figure]:.6g}"
