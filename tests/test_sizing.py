"""Sizing code: gm/ID sizing, derived design point and the hand predictions."""
import csv

import numpy as np
import pytest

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
    # f_core = (1 - k_cm)/(k_cm*R*C2) = 1/(R*C2) and CLK50 = f_core/2 = 20 kHz
    assert 1.0 / (d.r_ohm * x.c2_f) / 2 == pytest.approx(20e3)
    # the op-amp as sized settles to eps within the budget (Miller tau, linear part)
    tau = d.cc_f / (x.beta * x.gm1_s)
    assert tau * np.log(1 / d.eps_phi2) <= d.t_settle_budget_s * (1 - d.t_slew_budget_frac) * (1 + 1e-9)
    assert x.dv_out_v * d.cc_f / x.i_tail_phi2_a <= d.t_settle_budget_s * d.t_slew_budget_frac * (1 + 1e-9)


def test_planted_fault_parameters_change_the_design():
    base = sizing.derive(Design())
    half = sizing.derive(Design(c2_scale=0.5))
    quarter = sizing.derive(Design(phi2_bias_scale=0.25))
    assert half.c2_f == pytest.approx(base.c2_f / 2)
    assert half.c1_f == pytest.approx(base.c1_f)  # only C2 is mis-sized
    assert quarter.i2_phi2_a == pytest.approx(base.i2_phi2_a / 4)
    # in the device table a fault mis-sizes only its own devices
    dev0, dev_h, dev_q = (sizing.devices(Design(**k)) for k in ({}, {"c2_scale": 0.5},
                                                                  {"phi2_bias_scale": 0.25}))
    assert dev_h["core"]["c2_unit"]["w"] == pytest.approx(dev0["core"]["c2_unit"]["w"] / 2 ** 0.5, rel=1e-3)
    assert dev_h["opamp"] == dev0["opamp"] and dev_h["core"]["c1_unit"] == dev0["core"]["c1_unit"]
    assert dev_q["opamp"]["ms2"]["w"] == pytest.approx(dev0["opamp"]["ms2"]["w"] / 4, rel=1e-3)
    assert dev_q["opamp"]["mt2"]["w"] == pytest.approx(dev0["opamp"]["mt2"]["w"] / 4, rel=1e-3)
    assert dev_q["core"] == dev0["core"]
    # half C2 doubles the frequency: far outside every frequency limit
    rows = spec.load()
    f_half_pct = 100 * (1.0 / (Design().r_ohm * half.c2_f) / 2 / 20e3 - 1)
    assert not spec.passes(rows["f_untrimmed"], f_half_pct)


def test_every_spec_row_has_a_prediction_that_holds():
    rows = spec.load()
    pred = hand.predict()
    assert set(rows) <= set(pred)
    for rid, row in rows.items():
        p = pred[rid]
        assert spec.passes(row, p.lo) and spec.passes(row, p.hi), (rid, p)


def test_power_budget_sums_parts():
    d = Design()
    cur = sizing.supply_currents_a(d)
    assert hand.predict(d)["power"].hi == pytest.approx(1e6 * d.vdd_v * sum(cur.values()))
    # the reference current and the kick charge C2*VCM*f_core are equal
    x = sizing.derive(d)
    assert cur["op-amp kick charge C2*VCM via stage 2"] == pytest.approx(x.iref_a)


def test_hand_doc_is_current():
    assert hand.DOC.read_text() == hand.render(), "docs/hand-analysis.md is stale: run make hand"
