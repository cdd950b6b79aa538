"""Sizing code: gm/ID sizing, derived design point and the hand predictions."""
import csv

import numpy as np
import pytest

from relosc import analysis as an
from relosc import gmid, hand, sizing, spec
from relosc.sizing import Design


def _rows(device, l_um, temp_c=27.0):
    with open(gmid.DEFAULT_CSV) as fh:
        return [r for r in csv.DictReader(fh) if r["device"] == device and float(r["l_um"]) == l_um
                and float(r["temp_c"]) == temp_c]


@pytest.mark.parametrize("device,l_um", [("nmos", 2.0), ("pmos", 0.5)])
def test_size_gm_id_matches_table_row(device, l_um):
    # pick a table row in moderate inversion, ask for its gm at its gm/ID: W must
    # come back as the table's own W (5 um) and ID as its ID
    rows = [r for r in _rows(device, l_um) if 8 < float(r["gm_id"]) < 20]
    r = rows[len(rows) // 2]
    out = sizing.size_gm_id(float(r["gm_s"]), float(r["gm_id"]), l_um * 1e-6, device)
    assert out["id_a"] == pytest.approx(float(r["id_a"]), rel=1e-3)
    assert out["w_m"] == pytest.approx(float(r["w_um"]) * 1e-6, rel=0.02)


def test_size_gm_id_scales_linearly_with_gm():
    a = sizing.size_gm_id(10e-6, 15.0, 1e-6, "nmos")
    b = sizing.size_gm_id(20e-6, 15.0, 1e-6, "nmos")
    assert b["w_m"] == pytest.approx(2 * a["w_m"]) and b["id_a"] == pytest.approx(2 * a["id_a"])
    with pytest.raises(ValueError):
        sizing.size_gm_id(-1e-6, 15.0, 1e-6, "nmos")


def test_design_point_hits_20khz_and_settles():
    d = Design()
    x = sizing.derive(d)
    # f_core = (1 - k_cm)/(k_cm*(R + R_ramp)*C2) and CLK50 = f_core/2 = 20 kHz
    assert an.f_core_ideal_hz(d.r_ohm + sizing.r_ramp_ohm(d), x.c2_f, k_cm=d.k_cm) / 2 == pytest.approx(20e3)
    # the op-amp as sized settles to eps within the budget by the tanh model (issue 27; before,
    # a full slew of OUT plus linear settling from dx0 took the budget, 0.7 us): OUT's swing
    # from about ground to VTH + dv_out, tau = Cc/(beta*gm1), v_lin = I_tail/gm1
    dx0 = x.c2_f / (x.c1_f + x.c2_f + d.cx_f)
    gm_id = gmid.gm_id_at_density("nmos", d.l_in_m, x.i_tail_phi2_a / 2 / x.sizes["in"]["w_m"])
    t_s = sizing.t_settle_phi2_s(d, x.beta, x.dv_out_v, dx0, x.i_tail_phi2_a, gm_id, d.eps_phi2)
    assert t_s == pytest.approx(d.t_settle_budget_s, rel=1e-6)
    # the conservative piecewise form takes longer for the same current
    t_slew = (x.dv_out_v + d.k_th * d.vdd_v) * d.cc_f / x.i_tail_phi2_a
    tau = d.cc_f / (x.beta * x.gm1_s)
    assert t_slew + tau * np.log(dx0 / d.eps_phi2) > d.t_settle_budget_s
    # gm1 is what the tail gives at the pair's gm/ID (width set by offset), p2 at pm_ratio
    assert x.gm1_s == pytest.approx(gm_id * x.i_tail_phi2_a / 2, rel=1e-3)
    assert x.gm2_s == pytest.approx(d.pm_ratio * x.beta * x.gm1_s / d.cc_f * x.c_load_f)


def test_every_spec_row_has_a_prediction_that_holds_or_is_on_the_unmet_list():
    from relosc import unmet
    rows = spec.load()
    pred = hand.predict()
    listed = {rid for rid, _ in unmet.load()["rows"]}
    assert set(rows) <= set(pred)
    failing = {rid for rid, row in rows.items() if not (spec.passes(row, pred[rid].lo) and spec.passes(row, pred[rid].hi))}
    assert failing <= listed, f"hand analysis predicts {sorted(failing - listed)} unmet, the unmet list does not hold them"
    # the rows the brief holds over the passives' corners cannot be met by an R*C oscillator
    assert {"f_untrimmed", "f_trimmed"} <= failing


def test_power_budget_sums_parts():
    d = Design()
    cur = sizing.supply_currents_a(d)
    assert hand.predict(d)["power"].lo == pytest.approx(1e6 * d.vdd_v * sum(cur.values()))
    # the reference current and the kick charge C2*VCM*f_core are equal
    x = sizing.derive(d)
    assert cur["op-amp kick charge C2*VCM via stage 2"] == pytest.approx(x.iref_a)


def test_hand_doc_is_current():
    def body(text: str) -> str:      # the line naming the run (its commit) aside
        return "\n".join(ln for ln in text.splitlines() if not ln.startswith("Made by `make hand`"))
    assert body(hand.DOC.read_text()) == body(hand.render()), "docs/hand-analysis.md is stale: run make hand"


@pytest.mark.parametrize("k_cm", [0.4, 0.5, 0.6])
def test_c2_gives_the_target_frequency_at_any_vcm_ratio(k_cm):
    """C2 from the sizing, put back into f_core = (1 - k)/(k*R*C2), gives f_out*divide."""
    d = Design(k_cm=k_cm)
    f = an.f_core_ideal_hz(d.r_ohm + sizing.r_ramp_ohm(d), sizing.c2_f(d), k_cm=k_cm)
    assert f == pytest.approx(d.f_out_hz * d.divide, rel=1e-12)


def test_c2_is_sized_for_r_plus_the_ramp_resistance():
    """C2 centres the frequency with the PHI1 ramp error counted in (R + R_ramp)."""
    d = Design()
    x = sizing.derive(d)
    f = an.f_core_ideal_hz(d.r_ohm + sizing.r_ramp_ohm(d), x.c2_f, k_cm=d.k_cm)
    assert f == pytest.approx(d.f_out_hz * d.divide, rel=1e-9)
    assert 0.0 < sizing.r_ramp_ohm(d) < 0.1 * d.r_ohm


def test_mirror_copies_are_drawn_in_fingers_of_their_diode():
    # an sg13_lv_nmos finger of 10 um carries 1.7x the current per um of a 4 um one in weak
    # inversion: a copy wider than its diode must be drawn in fingers of about its width
    dev = sizing.devices(Design())
    op = dev["opamp"]
    for name, unit in (("ms1", sizing.W_NBIAS_DIODE_M), ("msc1", sizing.W_NBIAS_DIODE_M),
                       ("mt1", sizing.W_NBIAS_DIODE_M), ("mtc1", sizing.W_NBIAS_DIODE_M),
                       ("mt2", sizing.W_NBIAS2_DIODE_M), ("mtc2", sizing.W_NBIAS2_DIODE_M),
                       ("ms2", sizing.W_NBIAS2_DIODE_M), ("msc2", sizing.W_NBIAS2_DIODE_M)):
        m = op[name]
        assert m["w"] >= unit and abs(m["w"] / m["ng"] / unit - 1) <= 0.25, (name, m)
    # each cascode is its copy's twin (issue 27): its source then sits at the diode's drain voltage
    for copy, cas in (("mt1", "mtc1"), ("ms1", "msc1"), ("mt2", "mtc2"), ("ms2", "msc2")):
        assert op[copy] == op[cas]
    assert sizing.mirror(40e-9, 10e-9 / 1e-6)["ng"] == 1
    assert sizing.mirror(400e-9, 10e-9 / 1e-6)["ng"] == 10
