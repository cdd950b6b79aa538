"""The benches held to the reference deck of before issue 15 (Gear at reltol 1e-4, a fixed
80 us skip, 3 CLK50 periods, each code from its own power-up), at typical and at one extreme
part: frequency within 0.01 %, duty within 0.05 %-points, pulse width and power within 0.5 %.
The bench figures are the mid-code window of the one-power-up bench, from the CI sample
(typical's steady bench and the sample part), which also runs the reference decks."""
import pytest

from relosc.benches import common as cm
from relosc.benches import sample

TOL = {"period_s": ("rel", 1e-4), "duty_pct": ("abs", 0.05), "pulse_s": ("rel", 5e-3), "power_w": ("rel", 5e-3)}


def _bench(ci_sample, part):
    if part == cm.TYP:
        return ci_sample["typical"].get("steady", ci_sample["typical"].get("steady_code7"))
    return ci_sample["parts"][part]["steady"]


@pytest.mark.parametrize("part", sample.REFERENCE, ids=str)
@pytest.mark.parametrize("figure", sorted(TOL))
def test_bench_figure_matches_the_reference_deck(ci_sample, part, figure):
    assert part == cm.TYP or part in ci_sample["parts"], f"{part} is not a sample part: no bench run to hold"
    new, ref = _bench(ci_sample, part), ci_sample["reference"][part]
    assert not isinstance(new, str), new
    assert not isinstance(ref, str), ref
    kind, tol = TOL[figure]
    dev = abs(new[figure] / ref[figure] - 1.0) if kind == "rel" else abs(new[figure] - ref[figure])
    assert dev <= tol, f"{figure} at {part}: bench {new[figure]:.6g}, reference {ref[figure]:.6g}"
