"""Every gate shown to fail just past its limit and to pass just inside it, on each side it
bounds; and the conditions the checker and the corner sweep run compared with the spec
file's values. No simulation: the checker is fed figures."""
import math
from dataclasses import replace

import numpy as np
import pytest

from relosc import confidence, spec
from relosc.benches import common as cm
from relosc.benches import corners, jitter, mc, report, run, sample, spec_check, sweep
from relosc.sizing import Design

S = spec.load_all()
ROWS = S["rows"]
CONF = S["checker"]["confidence"]


def _mid(row: dict) -> float:
    lo, hi = row.get("min"), row.get("max")
    return (lo + hi) / 2 if lo is not None and hi is not None else (0.5 * hi if hi is not None else 2 * lo)


def measurement() -> dict:
    """A check where every part the checker runs measured every row's figure mid-limit."""
    pl = spec_check.plan(Design())
    good = {rid: _mid(row) for rid, row in ROWS.items() if not row.get("layout")}
    figs = {cm.TYP: dict(good)}
    figs.update({c: dict(good) for c in pl["parts"] + pl["mc"]})
    return {"figs": figs, "planned": [cm.TYP, *pl["parts"], *pl["mc"]], "confidence": CONF,
            "layout": {rid: _mid(r) for rid, r in ROWS.items() if r.get("layout")}}


def status(m: dict, rid: str) -> str:
    return {r["id"]: r for r in spec_check.table(m)}[rid]["status"]


def _sides():
    return [(rid, side) for rid, row in ROWS.items() for side in ("min", "max") if side in row]


def _just(row: dict, side: str) -> tuple[float, float]:
    """(just inside, just outside) the limit on that side."""
    lim = row[side]
    eps = 1e-6 * max(1.0, abs(lim))
    return (lim + eps, lim - eps) if side == "min" else (lim - eps, lim + eps)


def test_spec_table_keeps_every_row_in_order_with_the_requests_figure_and_the_specs_limit():
    tab = spec_check.table(measurement())
    assert [r["id"] for r in tab] == list(ROWS)
    assert all(r["request"] == ROWS[r["id"]]["brief"] and r["limit"] == spec.limit_text(ROWS[r["id"]]).strip()
               for r in tab)


def test_every_row_passes_mid_limit_everywhere():
    assert all(r["status"] == "pass" for r in spec_check.table(measurement()))


@pytest.mark.parametrize("rid,side", _sides())
def test_row_gate_just_past_each_side(rid, side):
    row = ROWS[rid]
    inside, outside = _just(row, side)
    for value, expect in ((inside, "pass"), (outside, "FAIL")):
        m = measurement()
        if row.get("layout"):
            m["layout"][rid] = value
        else:
            m["figs"][cm.TYP][rid] = value
        assert status(m, rid) == expect, (rid, side, value)


def _extreme_in(rid: str) -> list:
    """The checker's extreme parts (no Monte Carlo seed) in a row's population."""
    return [c for c in spec_check.plan(Design())["parts"] if spec.in_population(ROWS[rid], S["corners"], c)]


@pytest.mark.parametrize("rid,side", [(r, s) for r, s in _sides() if not ROWS[r].get("layout") and _extreme_in(r)])
def test_one_extreme_part_just_past_fails_the_row_while_the_rest_pass(rid, side):
    inside, outside = _just(ROWS[rid], side)
    for part in _extreme_in(rid):
        m = measurement()
        m["figs"][part][rid] = inside
        assert status(m, rid) == "pass", (rid, side, part)
        m["figs"][part][rid] = outside
        r = {x["id"]: x for x in spec_check.table(m)}[rid]
        assert r["status"] == "FAIL" and r["failing"] == [part.part()], (rid, side, part, r["failing"])
        assert r["worst"]["part"] == part.part() and r["margin"] < 0


@pytest.mark.parametrize("rid,side", [(r, s) for r, s in _sides() if ROWS[r].get("where", {}).get("mc")])
def test_one_monte_carlo_part_just_past_fails_the_row(rid, side):
    _, outside = _just(ROWS[rid], side)
    m = measurement()
    seed = next(c for c in m["figs"] if c.mc_seed)
    m["figs"][seed][rid] = outside
    r = {x["id"]: x for x in spec_check.table(m)}[rid]
    k, n, lo, hi = r["mc_yield"]
    assert r["status"] == "FAIL" and k == n - 1 and seed.part() in r["failing"]
    assert (lo, hi) == pytest.approx(confidence.yield_interval_pct(n - 1, n, CONF))


@pytest.mark.parametrize("rid", [r for r in ROWS if not ROWS[r].get("layout")])
def test_a_failed_simulation_is_never_a_pass(rid):
    m = measurement()
    part = next(c for c in m["figs"] if spec.in_population(ROWS[rid], S["corners"], c))
    m["figs"][part] = {"failed": "FAILED: ngspice: timestep too small"}
    r = {x["id"]: x for x in spec_check.table(m)}[rid]
    assert r["status"] == "FAIL" and part.part() in r["failing"]


def test_a_planned_part_or_figure_missing_or_not_a_number_fails_naming_it():
    m = measurement()
    part = _extreme_in("power")[0]
    del m["figs"][part]["power"]
    r = {x["id"]: x for x in spec_check.table(m)}["power"]
    bad = [p for p in r["parts"] if not p["passes"]]
    assert r["status"] == "FAIL" and [(p["part"], p["message"]) for p in bad] == [(part.part(), "no power figure")]
    m = measurement()
    del m["figs"][part]
    tab = {x["id"]: x for x in spec_check.table(m)}
    for rid in ("power", "duty", "f_untrimmed"):
        assert tab[rid]["status"] == "FAIL" and part.part() in tab[rid]["failing"], rid
        assert [p["message"] for p in tab[rid]["parts"] if p["part"] == part.part()] == ["no figures for this part"]
    for bad_value in ("1.2", float("nan"), None, True):
        m = measurement()
        m["figs"][part]["power"] = bad_value
        r = {x["id"]: x for x in spec_check.table(m)}["power"]
        assert r["status"] == "FAIL" and r["failing"] == [part.part()], bad_value
        assert "is not a number" in next(p["message"] for p in r["parts"] if p["part"] == part.part())


def test_not_measured_pairs_are_left_out_and_a_row_left_empty_is_not_measured():
    m = measurement()
    m["unmeasured"] = {"pairs": [["drift", c.part()] for c in m["planned"]]}
    r = {x["id"]: x for x in spec_check.table(m)}["drift"]
    assert r["status"] == "not measured" and r["parts"] == []
    m["unmeasured"] = {"pairs": [["power", _extreme_in("power")[0].part()]]}
    r = {x["id"]: x for x in spec_check.table(m)}["power"]
    assert _extreme_in("power")[0].part() not in [p["part"] for p in r["parts"]] and r["status"] == "pass"


def test_a_row_without_a_measured_part_is_not_measured_and_unmet():
    m = measurement()
    m["layout"] = {}
    r = {x["id"]: x for x in spec_check.table(m)}["area"]
    assert r["status"] == "not measured" and r["failing"] == ["not measured"]


def test_a_part_outside_a_rows_population_does_not_judge_it():
    # the jitter row holds at typical only; power at 1.2 V only
    m = measurement()
    hot = next(c for c in m["figs"] if c.vdd_v != 1.2)
    m["figs"][hot]["power"] = 99.0
    m["figs"][hot]["jitter"] = 99.0
    assert status(m, "power") == "pass" and status(m, "jitter") == "pass"


@pytest.mark.parametrize("order", [0, 1])
def test_the_worst_part_is_the_least_margin_on_either_side_in_both_orders(order):
    parts = _extreme_in("duty")[:2]
    vals = [51.9, 48.05]              # 0.1 from the max, 0.05 from the min: the second is the worst
    if order:
        parts = parts[::-1]
    m = measurement()
    for c, v in zip(parts, vals):
        m["figs"][c]["duty"] = v
    r = {x["id"]: x for x in spec_check.table(m)}["duty"]
    assert r["worst"]["part"] == parts[1].part() and r["margin"] == pytest.approx(0.05)
    at12 = _extreme_in("power")[:2]
    pw = [1.49, 0.2] if not order else [0.2, 1.49]     # bounded above: the largest is the worst
    m = measurement()
    for c, v in zip(at12, pw):
        m["figs"][c]["power"] = v
    r = {x["id"]: x for x in spec_check.table(m)}["power"]
    assert r["worst"]["value"] == 1.49 and r["worst"]["part"] == at12[pw.index(1.49)].part()


@pytest.mark.parametrize("order", [0, 1])
def test_the_monte_carlo_worst_is_the_least_margin_in_both_orders(order):
    m = measurement()
    seeds = [c for c in m["figs"] if c.mc_seed][:2]
    vals = [0.9, 0.3] if not order else [0.3, 0.9]
    for c, v in zip(seeds, vals):
        m["figs"][c]["supply_sens"] = v
    r = {x["id"]: x for x in spec_check.table(m)}["supply_sens"]
    assert r["mc_worst"]["value"] == 0.9 and r["mc_worst"]["part"] == seeds[vals.index(0.9)].part()


@pytest.mark.parametrize("order", [0, 1])
def test_typical_drift_is_the_largest_in_size_in_both_orders(order):
    pts = {"a": {"f_out_khz": 20.2}, "b": {"f_out_khz": 19.7}}      # +1 % and -1.5 %
    if order:
        pts = dict(reversed(list(pts.items())))
    assert spec_check.drift_pct({"f_out_khz": 20.0}, pts)["drift"] == pytest.approx(-1.5)


@pytest.mark.parametrize("order", [0, 1])
def test_corner_and_monte_carlo_reports_take_min_and_max_in_both_orders(order):
    hot = cm.Cond(mos="mos_ff", temp_c=85.0)
    cold = cm.Cond(mos="mos_ss", temp_c=0.0)
    base = {"f_untrimmed": 0.0, "f_trimmed": 0.0, "duty": 50.0, "pulse_width": 1.0, "startup": 0.5,
            "f_out_khz": 20.0}
    figs = {hot: {**base, "power": 2.0, "f_untrimmed": 3.5}, cold: {**base, "power": 0.9, "f_untrimmed": -2.0}}
    if order:
        figs = dict(reversed(list(figs.items())))
    sm = corners.summary(Design(), figs)
    assert sm["rows"]["power"]["range"] == (0.9, 2.0)
    assert sm["power_max_part"] == (2.0, str(hot))
    assert sm["f_untrimmed_typ_passives"] == (-2.0, 3.5)
    st = mc.stats({cm.Cond(mc_seed=1 + order): {"duty": 49.0}, cm.Cond(mc_seed=2 - order): {"duty": 51.5}})["duty"]
    assert (st["min"], st["max"]) == (49.0, 51.5)


def test_jitter_is_judged_at_its_upper_bound():
    # an estimate under the limit whose bound over 15 degrees of freedom is above it fails
    r = {"rms_jitter_ns_per_seed": {"seed 1": 16.0}, "n_periods": 16, "rms_jitter_ns_pooled": 16.0, "phi2_term_ns": 0.0}
    fig = spec_check.jitter_bound(r, CONF, "test")
    assert fig["jitter_estimate"] == pytest.approx(16.0) and fig["jitter_dof"] == 15
    assert fig["jitter"] == pytest.approx(16.0 * math.sqrt(15 / 7.26094), rel=1e-4)   # chi2(0.05, 15) = 7.261
    m = measurement()
    m["figs"][cm.TYP].update(fig)
    assert status(m, "jitter") == "FAIL"
    # 25 seeds x 16 periods: the bound comes within 6 % of the estimate
    r400 = {**r, "rms_jitter_ns_per_seed": {f"seed {k}": 16.0 for k in range(25)}}
    assert spec_check.jitter_bound(r400, CONF, "test")["jitter"] < 17.0
    # the PHI2 term adds in quadrature to the bound, not to the estimate's square
    r2 = {**r, "phi2_term_ns": 6.0}
    hi = spec_check.jitter_bound(r2, CONF, "test")["jitter"]
    assert hi == pytest.approx(math.hypot(fig["jitter"], 6.0))
    assert jitter.bound_ns(r2, CONF)["upper"] == pytest.approx(hi)
    assert jitter.bound_ns(r2, CONF)["estimate"] == pytest.approx(math.hypot(16.0, 6.0))


def test_confidence_bounds_against_known_values():
    assert confidence.rms_upper_bound(1.0, 15, 0.95) == pytest.approx(math.sqrt(15 / 7.26094), rel=1e-4)
    assert confidence.yield_interval_pct(40, 40, 0.95) == pytest.approx((91.19, 100.0), abs=0.01)
    lo, hi = confidence.yield_interval_pct(39, 40, 0.95)
    assert lo == pytest.approx(86.84, abs=0.01) and hi == pytest.approx(99.94, abs=0.01)
    with pytest.raises(ValueError):
        confidence.yield_interval_pct(5, 4)


# ------------------------------------------------------------ design and bench checks
@pytest.mark.parametrize("cid", sorted({**report.DESIGN_CHECKS, **report.LONG_CHECKS}))
def test_design_check_just_past_each_side(cid):
    lo, hi, _why = {**report.DESIGN_CHECKS, **report.LONG_CHECKS}[cid]
    for side, lim in (("min", lo), ("max", hi)):
        if lim is None:
            continue
        inside, outside = _just({side: lim}, side)
        assert report.check({cid: inside}, "long")[cid][1], (cid, side, inside)
        assert not report.check({cid: outside}, "long")[cid][1], (cid, side, outside)


def test_steady_window_just_past_its_tolerance():
    tol = cm.STEADY_TOL
    for spread, ok in ((0.999 * tol, True), (1.001 * tol, False)):
        per = np.array([50e-6 * (1 + spread), 50e-6 * (1 - spread), 50e-6, 50e-6 * (1 + spread), 50e-6 * (1 - spread)])
        edges = np.concatenate([[0.0], np.cumsum(per)])
        # the check measures against the mean of the window's periods
        worst = float(np.max(np.abs(per / per.mean() - 1.0)))
        if ok:
            assert worst <= tol and cm.check_steady(edges, "CLK50") is edges
        else:
            assert worst > tol
            with pytest.raises(cm.MeasureError, match="not steady"):
                cm.check_steady(edges, "CLK50")


# ------------------------------------------------------------ what runs is the spec's data
def test_checker_plan_is_the_spec_files():
    d = Design()
    pl = spec_check.plan(d)
    ck = S["checker"]
    assert [(c.mos, c.res, c.cap, c.temp_c, c.vdd_v) for c in pl["parts"]] == \
           [tuple(p[k] for k in spec.PART_KEYS) for p in ck["parts"]]
    assert all(c.code == d.trim_mid and not c.mc_seed for c in pl["parts"])
    assert [c.mc_seed for c in pl["mc"]] == ck["mc_seeds"] and all(c.part().startswith("mos_tt/res_typ/cap_typ 27C 1.2V")
                                                                     for c in pl["mc"])
    assert [c.temp_c for c in pl["drift"]] == ck["drift_temps_c"]
    assert list(pl["jitter_seeds"]) == ck["jitter_seeds"] and pl["jitter_periods"] == ck["jitter_periods"]
    assert pl["confidence"] == ck["confidence"]
    # every checker part belongs to at least one row's population, and the rows the brief
    # holds over corners are judged at parts beyond typical
    for c in pl["parts"]:
        assert any(spec.in_population(r, S["corners"], c) for r in ROWS.values()), c
    for rid in ("f_untrimmed", "f_trimmed", "drift", "duty", "pulse_width", "power", "startup"):
        assert any(spec.in_population(ROWS[rid], S["corners"], c) for c in pl["parts"]), rid


def test_spec_full_runs_exactly_its_plan(monkeypatch):
    d = Design()
    pl = spec_check.plan(d)
    asked = []

    def fake_run_sims(d_, sims, form, jobs, label, store=None, n_first=None):
        out = {}
        for k, c in sims:
            asked.append((k, c))
            if k == "supply":
                out[(k, c)] = {"supply_freqs_hz": [40e3, 40e3, 40e3], "n_periods": 0}
            else:
                out[(k, c)] = {"period_s": 1.0 / d_.f_out_hz, "duty_pct": 50.0, "pulse_s": 1e-6, "power_w": 1e-6,
                               "startup_periods": 0.5, "n_periods": [5, 5] if k == "steady" else 5,
                               "picked_period_s": 1.0 / d_.f_out_hz, "picked_duty_pct": 50.0, "picked_pulse_s": 1e-6,
                               "picked_power_w": 1e-6, "picked_code": d_.trim_mid}
        return out

    monkeypatch.setattr(sweep, "run_sims", fake_run_sims)
    monkeypatch.setattr(run, "run_all", lambda d_, form, jobs=None: {"period_code7": 1.0 / d_.f_out_hz})
    rep = spec_check.full(d)
    want = ({("supply", c) for c in pl["mc"]} | {("steady", c) for c in pl["parts"] + pl["mc"]}
            | {("fixed", c) for c in pl["drift"]})
    assert set(asked) == want and len(asked) == len(want)
    assert set(rep["parts"]) == {str(c) for c in pl["parts"] + pl["mc"]}
    assert set(rep["drift_points"]) == {str(c) for c in pl["drift"]}
    # start-up at every part, from its mid-code window (no simulation of its own)
    assert all(rep["parts"][str(c)]["startup"] == 0.5 for c in pl["parts"])


def test_the_sample_is_the_spec_files_and_runs_exactly_its_plan():
    d = Design()
    ck = S["checker"]
    sp = sample.plan(d)
    assert [(c.mos, c.res, c.cap, c.temp_c, c.vdd_v) for c in sp["parts"]] == \
           [tuple(p[k] for k in spec.PART_KEYS) for p in ck["sample_parts"]]
    assert [c.mc_seed for c in sp["mc"]] == ck["sample_mc_seeds"]
    full = spec_check.plan(d)
    assert set(sp["parts"]) <= set(full["parts"]) and set(sp["mc"]) <= set(full["mc"])
    t = sample.tasks(d, sp, {})
    parts = {k for k in t if k.startswith(("steady ", "supply "))}
    assert parts == ({f"steady {c}" for c in sp["parts"] + sp["mc"]} | {f"supply {c}" for c in sp["mc"]})
    assert "jitter short form" in t and t["jitter short form"][1][1:] == (sp["jitter_seeds"], sp["jitter_periods"])
    assert {k for k in t if k.startswith("reference ")} == {f"reference {c}" for c in sample.REFERENCE}
    # the slow, hot, low-supply reference part is a sample part: its bench run is the sample's
    assert all(c == cm.TYP or c in sp["parts"] for c in sample.REFERENCE)


def test_spec_file_rejects_a_sample_outside_the_checker(tmp_path):
    text = spec.SPEC_PATH.read_text().replace("sample_mc_seeds = [3, 6]", "sample_mc_seeds = [3, 99]")
    (tmp_path / "s.toml").write_text(text)
    with pytest.raises(spec.SpecError, match="sample Monte Carlo seed 99"):
        spec.load_all(tmp_path / "s.toml")


def test_corner_sweep_runs_the_spec_files_corners():
    c = S["corners"]
    assert (corners.MOS, corners.RES, corners.CAP) == (tuple(c["mos"]), tuple(c["res"]), tuple(c["cap"]))
    assert corners.TEMPS_C == tuple(c["temps_c"]) and corners.VDDS_V == tuple(c["vdds_v"])
    full = corners.full_cross()
    assert len(full) == len(c["mos"]) * len(c["res"]) * len(c["cap"]) * len(c["temps_c"]) * len(c["vdds_v"])
    pops = {cm.Cond(**p) for row in ROWS.values() for p in spec.population(row, c)}
    assert set(full) == pops
    red = corners.reduced_cross()
    for key, values in (("mos", c["mos"]), ("res", c["res"]), ("cap", c["cap"]), ("temp_c", c["temps_c"]),
                        ("vdd_v", c["vdds_v"])):
        assert {getattr(p, key) for p in red if p.temp_c in c["temps_c"]} == set(values), key
    assert set(corners.CHECKER_PARTS) <= set(red) and set(corners.CHECKER_PARTS) <= set(full)


def test_rows_hold_over_the_briefs_populations():
    """No row narrower than the brief: the rows the brief states over corners hold over every
    kit section, the untrimmed frequency and start-up over 0..85 C and 1.08..1.32 V."""
    allc = {k: S["corners"][k] for k in ("mos", "res", "cap")}
    for rid in ("f_untrimmed", "f_trimmed", "drift", "duty", "pulse_width", "power", "startup"):
        for k, v in allc.items():
            assert spec.sections(ROWS[rid], S["corners"], k) == v, (rid, k)
    for rid in ("f_untrimmed", "duty", "pulse_width", "startup"):
        assert ROWS[rid]["where"]["temp_c"] == [0.0, 85.0] and ROWS[rid]["where"]["vdd_v"] == [1.08, 1.32]
    assert ROWS["drift"]["where"]["temp_c"] == [0.0, 85.0]
    assert ROWS["supply_sens"]["where"]["vdd_v"] == [1.08, 1.32]
    assert ROWS["f_untrimmed"]["where"]["code"] == "mid" and ROWS["f_trimmed"]["where"]["code"] == "picked"
    assert ROWS["f_trimmed"]["where"]["mc"]
    limits = {rid: (row.get("min"), row.get("max")) for rid, row in ROWS.items()}
    assert limits == {"f_trimmed": (-1.0, 1.0), "f_untrimmed": (-3.0, 3.0), "drift": (-1.5, 1.5),
                      "supply_sens": (None, 1.0), "duty": (48.0, 52.0), "pulse_width": (0.8, 1.2),
                      "power": (None, 1.5), "jitter": (None, 20.0), "startup": (None, 5.0), "area": (None, 0.04)}
    assert set(ROWS) == set(spec.BRIEF_ROWS)
    assert not any("revised_because" in row for row in ROWS.values())


def test_corner_drift_is_against_the_same_part_at_27c():
    hot = cm.Cond(mos="mos_ss", res="res_wcs", cap="cap_wcs", temp_c=85.0)
    figs = {hot: {"f_out_khz": 19.8}, replace(hot, temp_c=27.0): {"f_out_khz": 20.0},
            cm.Cond(temp_c=85.0, vdd_v=1.08): {"f_out_khz": 19.0}}
    sweep.add_corner_drift(figs)
    assert figs[hot]["drift"] == pytest.approx(-1.0) and "drift" not in figs[cm.Cond(temp_c=85.0, vdd_v=1.08)]


def test_jitter_quadrature_check_just_past_its_tolerance():
    base = {"rms_jitter_ns_per_seed": {"seed 1": 10.0}, "n_periods": 24, "rms_jitter_ns_pooled": 10.0,
            "phi2_term_ns": None}
    tol = spec_check.QUADRATURE_TOL
    keys = spec_check.BREAKDOWN_KEYS
    for rss_ns, ok in ((10.0 / (1 + 0.99 * tol), True), (10.0 / (1 + 1.01 * tol), False),
                       (10.0 / (1 - 0.99 * tol), True), (10.0 / (1 - 1.01 * tol), False), (5.0, False)):
        r = {**base, "runs": {k: {"rms_jitter_ns": rss_ns / len(keys) ** 0.5} for k in keys}}
        fig = spec_check.jitter_bound(r, CONF, "test")
        assert ("jitter" in fig) == ok, (rss_ns, fig)
        assert ("jitter_failed" in fig) != ok


# ---------------------------------------------------------------- the jitter report's static checks
def _static(which: str, ratio: float, seed: int = 1, kind: str = "trrandom") -> dict:
    return {"which": which, "v_noise_rms_v": 1e-3, "v_tran_rms_v": 1e-3 * ratio, "ratio": ratio, "seed": seed,
            "kind": kind, "tol": jitter.TOL_STATIC, "ok": True}


def _report_static(**ratios) -> dict:
    r = {"comparator": 1.0, "opamp_phi2": 1.0, **ratios}
    return {"static": {w: _static(w, x) for w, x in r.items()}}


@pytest.mark.parametrize("which", list(jitter.STATIC))
@pytest.mark.parametrize("side", [-1, 1])
def test_one_static_check_of_the_report_just_past_its_tolerance_fails_the_jitter_row(which, side):
    """One source's check just past 1 +- TOL_STATIC (each side), the other inside: the row fails;
    just inside, it is judged. The report's own 'ok' (True here) is not read."""
    inside = 1.0 + side * (jitter.TOL_STATIC - 1e-3)
    past = 1.0 + side * (jitter.TOL_STATIC + 1e-3)
    assert spec_check.static_report_check(_report_static(**{which: inside})) is None
    bad = _report_static(**{which: past})
    assert which in spec_check.static_report_check(bad)
    r = {"rms_jitter_ns_per_seed": {"seed 1": 16.0}, "n_periods": 16, "rms_jitter_ns_pooled": 16.0,
         "phi2_term_ns": 0.0, **bad}
    fig = spec_check.jitter_bound(r, CONF, "make jitter", full=True)
    assert "jitter" not in fig and which in fig["jitter_failed"]
    m = measurement()
    m["figs"][cm.TYP].pop("jitter")
    m["figs"][cm.TYP].update(fig)
    assert status(m, "jitter") == "FAIL"


@pytest.mark.parametrize("damage", ["no static", "one missing", "not a number", "NaN", "zero noise"])
def test_a_garbled_static_section_of_the_report_fails(damage):
    r = _report_static()
    if damage == "no static":
        r.pop("static")
    elif damage == "one missing":
        r["static"].pop("opamp_phi2")
    elif damage == "not a number":
        r["static"]["comparator"]["v_tran_rms_v"] = "1e-3"
    elif damage == "NaN":
        r["static"]["opamp_phi2"]["v_noise_rms_v"] = float("nan")
    else:
        r["static"]["comparator"]["v_noise_rms_v"] = 0.0
    assert spec_check.static_report_check(r) is not None


@pytest.mark.parametrize("fig", ["v_noise_rms_v", "v_tran_rms_v"])
@pytest.mark.parametrize("side", [-1, 1])
def test_the_samples_static_check_just_past_the_report_fails(fig, side):
    """The sample repeats the report's comparator check (same seed, same deck): each rms within
    STATIC_AGREE, each side; another seed or source kind, or a failed run, is a disagreement."""
    rep = _report_static()
    ok = dict(rep["static"]["comparator"])
    assert spec_check.static_agreement(ok, rep) is None
    near = {**ok, fig: ok[fig] * (1 + side * (spec_check.STATIC_AGREE - 1e-4))}
    assert spec_check.static_agreement(near, rep) is None
    far = {**ok, fig: ok[fig] * (1 + side * (spec_check.STATIC_AGREE + 1e-4))}
    assert fig in spec_check.static_agreement(far, rep)


def test_the_samples_static_check_of_another_seed_or_a_failed_run_disagrees():
    rep = _report_static()
    ok = dict(rep["static"]["comparator"])
    assert "seed" in spec_check.static_agreement({**ok, "seed": 2}, rep)
    assert "trnoise" in spec_check.static_agreement({**ok, "kind": "trnoise"}, rep)
    assert "FAILED" in spec_check.static_agreement("FAILED: ngspice aborted", rep)
    assert "not in the jitter report" in spec_check.static_agreement(ok, {"static": {}})
    # the sample's own ratio past the tolerance (the report's figures moved with it) also fails
    off = _report_static(comparator=1.0 + jitter.TOL_STATIC + 1e-3)
    assert "outside" in spec_check.static_agreement(dict(off["static"]["comparator"]), off)
