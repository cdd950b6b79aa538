"""The power breakdown bench (relosc.benches.power): the netlist copy's branches, the sum
check, the worst part's choice, and one real simulation at typical."""
import numpy as np
import pytest

from relosc import reports, spec
from relosc.benches import common as cm
from relosc.benches import power as pw
from relosc.sizing import Design

# a small netlist: two instances of one inverter, a pmos and a cmim on vdd, R from vdd, an nmos
SMALL = """* small
.SUBCKT inv a y vdd vss
xmn y a vss vss sg13_lv_nmos w='0.3u' l='0.13u' ng='1' m='1'
xmp y a vdd vdd sg13_lv_pmos w='1u' l='0.3u' ng='1' m='1'
.ENDS
.SUBCKT amp in out vdd vss
xmt t in vdd vdd sg13_lv_pmos w='2u' l='2u' ng='1' m='1'
xmsink t t vss vss sg13_lv_nmos w='1u' l='2u' ng='1' m='1'
xc t vdd cap_cmim w='5u' l='5u' m='1'
xi1 t out vdd vss inv
.ENDS
.SUBCKT relosc vdd vss in out
xa in mid vdd vss amp
xr0 vdd
+ mid vss rppd w='0.5u' l='10u' m='1'
xi2 mid out vdd vss inv
.ENDS
"""
GROUPS = {"amp": ("xa.xmt", "xa.xc"), "logic": ("xa.xi1", "xi2"), "r": ("xr0",)}
VDD_DEVICES = {"xa.xmt", "xa.xc", "xa.xi1.xmp", "xr0", "xi2.xmp"}


def _devices(text: str) -> dict:
    body = [ln.split() for ln in text.splitlines() if ln.startswith("x")]
    return {t[0]: [n for n in t[1:] if "=" not in n] for t in body}


def test_every_vdd_device_is_in_exactly_one_branch():
    text = pw.branch_netlist_text(SMALL, GROUPS)
    devs = _devices(text)
    assert len(devs) == 8                                  # flattened: every kit device once
    on_vdd = {p: {n for n in nodes if n.startswith("vdd")} for p, nodes in devs.items()}
    assert not any("vdd" in nodes for nodes in on_vdd.values())      # none left on vdd itself
    branch = {p: nodes for p, nodes in on_vdd.items() if nodes}
    assert set(branch) == VDD_DEVICES and all(len(n) == 1 for n in branch.values())
    assert branch["xa.xmt"] == branch["xa.xc"] == {"vdd_amp"}
    assert branch["xa.xi1.xmp"] == branch["xi2.xmp"] == {"vdd_logic"} and branch["xr0"] == {"vdd_r"}
    assert devs["xa.xi1.xmn"][:4] == ["mid", "xa.t", "vss", "vss"]    # ports mapped, internal nets by path
    for b in GROUPS:
        assert f"vbr_{b} vdd vdd_{b} 0" in text
    assert text.splitlines()[1] == ".SUBCKT relosc vdd vss in out"


def test_an_ungrouped_device_is_named():
    groups = {"amp": ("xa.xmt", "xa.xc"), "logic": ("xi2",), "r": ("xr0",)}
    with pytest.raises(pw.BranchError, match=r"xa\.xi1\.xmp \(sg13_lv_pmos\) is connected to vdd and in no branch"):
        pw.branch_netlist_text(SMALL, groups)


def test_a_device_in_two_branches_and_a_stale_entry_are_named():
    with pytest.raises(pw.BranchError, match=r"xa\.xmt is in more than one branch: amp \(xa\), r \(xa\.xmt\)"):
        pw.branch_netlist_text(SMALL, {"amp": ("xa",), "logic": ("xi2",), "r": ("xr0", "xa.xmt")})
    with pytest.raises(pw.BranchError, match=r"name no device connected to vdd: amp: xa\.xmsink"):
        pw.branch_netlist_text(SMALL, {**GROUPS, "amp": GROUPS["amp"] + ("xa.xmsink",)})


def test_the_design_netlist_has_every_vdd_device_in_a_branch():
    text = pw.branch_netlist_text(cm.netlist_path(Design()).read_text())
    assert set(pw.LABELS) == set(pw.BRANCHES)
    assert not any(" vdd " in f" {ln} " for ln in text.splitlines() if ln.startswith("x"))


@pytest.mark.parametrize("ratio, ok", [(1.0051, False), (0.9949, False), (1.0049, True), (0.9951, True),
                                       (float("nan"), False)])
def test_sum_check_at_half_a_percent(ratio, ok):
    total_w = 1.2e-6
    if ok:
        assert pw.check_sum(ratio * total_w, total_w, "part") == pytest.approx(ratio - 1.0)
    else:
        with pytest.raises(pw.SumMismatch, match="part: the branches add up to"):
            pw.check_sum(ratio * total_w, total_w, "part")


def test_hottest_part_in_either_order_and_only_in_the_row():
    s = spec.load_all()
    row, corners = s["rows"]["power"], s["corners"]
    hot = "mos_ff/res_bcs/cap_bcs 85C 1.2V code7"
    warm = "mos_ff/res_bcs/cap_bcs 27C 1.2V code7"
    outside = "mos_ff/res_bcs/cap_bcs 0C 1.32V code7"          # 1.32 V: not in the power row
    for parts in ({hot: {"power": 2.4}, warm: {"power": 1.5}}, {warm: {"power": 1.5}, hot: {"power": 2.4}}):
        c, p = pw.hottest_part({**parts, outside: {"power": 9.0}, "mos_ss/res_wcs/cap_wcs 85C 1.2V code7": {}},
                               row, corners)
        assert (str(c), p) == (hot, 2.4)
    c, _ = pw.hottest_part({hot: {"power": 1.4}, warm: {"power": 1.5}}, row, corners)
    assert str(c) == warm
    with pytest.raises(ValueError, match="population"):
        pw.hottest_part({outside: {"power": 9.0}}, row, corners)


def test_phase_shares_add_up_to_the_average():
    # 1 uA in PHI2 (high 2 us of every 10 us), 100 nA otherwise, window 1 .. 21 us: it starts
    # in PHI2, 1 us after a rising edge
    t = np.linspace(-5e-6, 30e-6, 35001)
    phi2 = np.where(((t + 10e-6) % 10e-6) < 2e-6, 1.2, 0.0)
    i = np.where(phi2 > 0.6, 1e-6, 100e-9)
    edges = np.array([-1.5e-6, 8.5e-6, 18.5e-6, 28.5e-6])          # window_s: 1 .. 21 us
    win = {"w": {"time": t, "v(xdut.phi2)": phi2, **{pw.branch_vector(b): i for b in pw.BRANCHES}}, "edges": edges}
    r = pw.branch_currents(win, cm.TYP)["r"]
    assert pw.window_s(edges) == pytest.approx((1e-6, 21e-6))
    spans = pw.phi2_intervals_s(t, phi2, 1.2, 1e-6, 21e-6)
    assert np.array(spans) == pytest.approx(np.array([(1e-6, 2e-6), (10e-6, 12e-6), (20e-6, 21e-6)]), abs=2e-9)
    assert r["i_phi2_a"] == pytest.approx(4e-6 * 1e-6 / 20e-6, rel=2e-3)
    assert r["i_phi1_a"] == pytest.approx(16e-6 * 100e-9 / 20e-6, rel=2e-3)
    assert r["i_phi1_a"] + r["i_phi2_a"] == pytest.approx(r["i_avg_a"], rel=1e-12)


def _fake(scale: float, code: int) -> dict:
    br = {b: {"i_avg_a": scale * 10e-9, "i_phi1_a": scale * 6e-9, "i_phi2_a": scale * 4e-9} for b in pw.BRANCHES}
    p_w = 1.2 * scale * 10e-9 * len(pw.BRANCHES)
    return {"part": "x", "code": code, "total_w": p_w, "sum_w": p_w, "sum_dev": 0.0, "n_periods": 5,
            "window_s": [40e-6, 190e-6], "period_s": 50e-6, "phi2_frac": 0.04, "branches": br}


def test_document_holds_both_tables_growth_and_the_report_figures():
    hot = cm.Cond("mos_ff", "res_bcs", "cap_bcs", 85.0, 1.2)
    n = len(pw.BRANCHES)
    pl = {"typ": cm.TYP, "hot": hot, "status": "current", "why": "", "report_commit": "abc",
          "report": {"typ": (1.2e-2 * n * 1.0, 7), "hot": (1.2e-2 * n * 2.0, 15)}}
    res = {"typ": _fake(1.0, 7), "hot": _fake(2.0, 7), "hot_picked": {"part": "y", "failed": "SimulationError: boom"}}
    md = pw.report_md(pl, res, 90.0)
    assert md.splitlines()[2].startswith("Made by `make power` on commit ")
    assert f"| {pw.LABELS['r']} | 10.00 | 12.00 | {100 / n:.1f} | 6.00 | 4.00 |" in md
    assert f"| {pw.LABELS['r']} | 20.00 | 24.00 | {100 / n:.1f} | 12.00 | 8.00 | 2.00 |" in md
    assert f"| **sum of the branches** | {20 * n:.2f} | {24 * n:.2f} | 100.0 | {12 * n:.2f} | {8 * n:.2f} | 2.00 |" in md
    assert "the same code: this run +0.000 % from it" in md
    assert "at the report's code 15: FAILED: SimulationError: boom" in md


def test_typical_branches_add_up_to_the_steady_power():
    d = Design()
    r = pw.measure(d, cm.TYP)
    rep = reports.load("spec-full")
    print(f"\n{cm.TYP}: branches {r['sum_w'] * 1e9:.3f} nW, VDD source {r['total_w'] * 1e9:.3f} nW "
          f"({100 * r['sum_dev']:+.4f} %); docs/reports/spec-full.json {rep['typical']['power'] * 1e3:.3f} nW "
          f"at code {rep['typical']['trim_code']}")
    assert abs(r["sum_dev"]) <= pw.SUM_TOL
    assert set(r["branches"]) == set(pw.BRANCHES)
    assert r["sum_w"] == pytest.approx(cm.TYP.vdd_v * sum(v["i_avg_a"] for v in r["branches"].values()))
