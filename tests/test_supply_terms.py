"""The supply-sensitivity diagnostic: its design points and its report (no simulation)."""
from relosc.benches import supply_terms as st
from relosc.sizing import Design


def test_each_sweep_starts_at_the_design_and_the_shared_point_runs_once():
    for field, values, *_ in st.SWEEPS:
        assert values[0] == getattr(Design(), field)
    t = st.tasks()
    assert len({(d, c) for *_, d, c in t}) == len(t) - 1   # the nominal design at typical is in both sweeps


def test_report_marks_the_design_and_shows_failures():
    res = {(f, v, c.mc_seed): (0.25, 0.0) for f, v, _, c in st.tasks()}
    res[("c_vcm_f", 4e-12, 0)] = "FAILED: no PHI2 edges"
    md = st.report_md(res, 60.0)
    assert "| 40 (design) | +0.250 (+0.0000) |" in md
    assert "| 4 | FAILED: no PHI2 edges |" in md
