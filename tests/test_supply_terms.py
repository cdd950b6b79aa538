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
    res.update({("ideal", parts): (-1.0, 0.0) for parts in st.SUBSTITUTIONS})
    res[("c_vcm_f", 4e-12, 0)] = "FAILED: no PHI2 edges"
    md = st.report_md(res, 60.0)
    assert "| 40 (design) | +0.250 (+0.0000) |" in md
    assert "| 4 | FAILED: no PHI2 edges |" in md
    assert "| bias generator + VCM/VTH divider | -1.000 (+0.0000) | +1.250 |" in md


def test_ideal_netlist_replaces_only_the_named_parts():
    full = st.ideal_netlist_text(Design(), ("bias", "vcm", "tail"))
    assert "Iid_tail tail vss 4e-08" in full and "Eid_vcm vcm vss vdd vss 0.6" in full
    bias = full[full.index(".SUBCKT bias "):]
    bias = bias[:bias.index(".ENDS")]
    assert "xmn1 " in bias and "xrb0 " in bias and "Iid_xmn1 vdd nbias 4e-08" in bias
    assert "xmn2 " not in bias and "xmst " not in bias      # the loop and its start-up are gone
    only_vcm = st.ideal_netlist_text(Design(), ("vcm",))
    assert "xmn2 " in only_vcm and "Iid_" not in only_vcm and "xmt1 tail nbias vss" in only_vcm
