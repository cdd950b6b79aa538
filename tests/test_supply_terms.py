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
    res.update({("budget", 1.08): [-0.6, 1.2, 2.5, 0.1], ("budget", 1.32): [-0.6, 1.26, 2.5, 0.1]})
    res[("c_vcm_f", 4e-12, 0)] = "FAILED: no PHI2 edges"
    md = st.report_md(res, 60.0)
    assert "| 40 (design) | +0.250 (+0.0000) |" in md
    assert "| 4 | FAILED: no PHI2 edges |" in md
    assert "| bias generator + VCM/VTH divider | -1.000 (+0.0000) | +1.250 |" in md
    assert "| Iref: first 2 us of PHI1 | 1.200 | 1.260 | -0.25 |" in md and "| whole period | 3.200 | 3.260 | -0.25 |" in md
    assert "its whole period gives -0.25 %/V where the supply-step bench measures +0.25 %/V" in md


def test_ideal_netlist_replaces_only_the_named_parts():
    full = st.ideal_netlist_text(Design(), ("bias", "vcm", "tail"))
    assert "Iid_tail tail vss 4e-08" in full and "Eid_vcm vcm vss vdd vss 0.6" in full
    bias = full[full.index(".SUBCKT bias "):]
    bias = bias[:bias.index(".ENDS")]
    # the cascoded diode leg (mnc1 stacked on mn1) stays, fed at ncas (issue 27)
    assert "xmn1 " in bias and "xmnc1 " in bias and "xrb0 " in bias and "Iid_xmnc1 vdd ncas 4e-08" in bias
    assert "xmn2 " not in bias and "xmst " not in bias      # the loop and its start-up are gone
    assert "xmt1 " not in full and "xmtc1 " not in full     # the cascoded tail is one ideal source
    only_vcm = st.ideal_netlist_text(Design(), ("vcm",))
    assert "xmn2 " in only_vcm and "Iid_" not in only_vcm and "xmtc1 tail ncas tc1" in only_vcm
    assert "xmt1 tc1 nbias vss" in only_vcm


def test_charge_budget_splits_a_constant_error_by_time():
    # X 12 mV above k*VDD throughout, PHI2 1 us wide every 25 us: each part's share is its
    # time fraction of 12 mV / ((1 - k) VDD) (to the 10 ns grid's 1 % on the 1 us PHI2)
    import numpy as np
    d, vdd = Design(), 1.2
    t = np.arange(0.0, 160e-6, 10e-9)
    phi2 = np.where(((t - 81e-6) % 25e-6) < 1e-6, vdd, 0.0) * (t > 81e-6)
    w = {"time": t, "v(xdut.phi2)": phi2, "v(xdut.x)": np.full_like(t, d.k_cm * vdd + 12e-3)}
    shares = st.budget_shares(w, d, vdd)
    full = 100 * 12e-3 / ((1 - d.k_cm) * vdd)
    assert shares == __import__("pytest").approx([full * 1 / 25, full * 2 / 25, full * 22 / 25,
                                                 100 * 12e-3 / (d.k_cm * vdd)], rel=2e-2)
