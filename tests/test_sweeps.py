"""Conditions, Monte Carlo statistics and the spec table from given figures (no simulation)."""
import json

import pytest

from relosc import spec
from relosc.benches import common as cm
from relosc.benches import corners, mc, run, spec_check, sweep
from relosc.sizing import Design


def test_cond_rejects_unknown_corners_and_codes():
    with pytest.raises(ValueError, match="unknown corner"):
        cm.Cond(mos="tt")
    with pytest.raises(ValueError, match="trim code"):
        cm.Cond(code=16)
    assert "mos_ss_mismatch" in cm.Cond(mos="mos_ss", mc_seed=2).libs()
    assert cm.Cond().mc_lines() == "" and "setseed 5" in cm.Cond(mc_seed=5).mc_lines()


def test_mc_seeds_and_stats():
    assert [c.mc_seed for c in mc.conds(3, 10)] == [10, 11, 12]
    with pytest.raises(ValueError):
        mc.conds(0)
    figs = {cm.Cond(mc_seed=1): {"duty": 50.0}, cm.Cond(mc_seed=2): {"duty": 53.0},
            cm.Cond(mc_seed=3): {"failed": "ngspice failed"}}
    st = mc.stats(figs)["duty"]
    assert st["n"] == 2 and st["min"] == 50.0 and st["max"] == 53.0
    assert st["yield_pct"] == pytest.approx(100.0 / 3)   # one passes, one fails, one did not run
    bad = mc.failing_parts(figs, spec.load())["duty"]
    assert sorted(bad) == [(2, 53.0), (3, None)]
    md = mc.report_md(mc.stats(figs), 3, 1, 60.0, spec.load(), failing={"duty": bad})
    assert "Outside the duty limit: 2 part(s): seed 2: 53, seed 3: failed" in md


def test_corner_cross_sizes():
    assert len(corners.mos_cross()) == 45 and len(corners.passive_cross()) == 27
    assert all(c.res == "res_typ" and c.cap == "cap_typ" for c in corners.mos_cross())


def test_extra_simulations_merge_into_a_part():
    from relosc.benches import sweep
    fig = {"f_out_khz": 20.0}
    sweep.merge_extra(fig, "supply", {"supply_freqs_hz": [40e3, 40.096e3, 40e3]})
    assert fig["supply_sens"] == pytest.approx(1.0)   # 0.24 % over 0.24 V
    sweep.merge_extra(fig, "supply", "FAILED: timestep too small")
    assert fig["failed"].startswith("FAILED")
    for kind in ("noise", "startup"):     # start-up is no simulation of its own (the mid-code run's)
        with pytest.raises(ValueError):
            sweep.merge_extra({}, kind, {})


def test_check_steady_names_the_periods():
    import numpy as np
    e = np.array([0.0, 50e-6, 100e-6, 150e-6])
    assert cm.check_steady(e, "CLK50") is e
    with pytest.raises(cm.MeasureError, match="CLK50 not steady: periods 50.00, 25.00"):
        cm.check_steady(np.array([0.0, 50e-6, 75e-6, 125e-6]), "CLK50")


@pytest.mark.parametrize("c", [cm.Cond(), cm.Cond(mos="mos_ff", res="res_bcs", cap="cap_bcs", temp_c=-40.0, vdd_v=1.32,
                                               code=15), cm.Cond(mc_seed=12, temp_c=85.0)])
def test_cond_text_round_trip(c):
    assert cm.Cond.parse(str(c)) == c
    with pytest.raises(ValueError, match="not a part"):
        cm.Cond.parse("tt 27C")


def test_sim_store_keeps_only_results_of_the_same_benches(tmp_path):
    store = tmp_path / "sims.jsonl"
    store.write_text(json.dumps({"key": "A:short", "kind": "steady", "cond": "x", "raw": {"period_s": 5e-5}}) + "\n"
                     + json.dumps({"key": "B:short", "kind": "steady", "cond": "y", "raw": {"period_s": 6e-5}}) + "\n")
    assert sweep.load_store(store, "A:short") == {("steady", "x"): {"period_s": 5e-5}}
    assert sweep.load_store(store, "C:short") == {}
    assert sweep.load_store(tmp_path / "none.jsonl", "A:short") == {}


def test_sim_store_with_a_broken_line_names_the_file(tmp_path):
    store = tmp_path / "sims.jsonl"
    store.write_text('{"key": "A:short"\n')
    with pytest.raises(ValueError, match="sims.jsonl:1"):
        sweep.load_store(store, "A:short")


def test_bench_key_follows_the_netlist():
    assert sweep.bench_key(Design(), "short") == sweep.bench_key(Design(), "short")
    assert sweep.bench_key(Design(), "short") != sweep.bench_key(Design(), "long")
    assert sweep.bench_key(Design(), "short") != sweep.bench_key(Design(r_ohm=1.1 * Design().r_ohm), "short")


def test_run_sims_starts_each_part_where_it_settled_and_resumes_from_its_store(tmp_path, monkeypatch):
    d = Design()
    calls = []

    def fake_sim(d_, kind, c, form, n_first=None):
        calls.append((kind, c))
        return {"period_s": 1.0 / d_.f_out_hz, "n_periods": list(n_first or (5, 5)),
                "n_first": list(n_first) if n_first else None}

    monkeypatch.setattr(sweep, "_sim", fake_sim)   # the workers are forked: they see it too
    store, a, b = tmp_path / "sims.jsonl", cm.Cond(mc_seed=3), cm.Cond(mc_seed=4)
    out = sweep.run_sims(d, [("steady", a), ("steady", b)], jobs=2, store=store, n_first={("steady", b): (20, 5)})
    assert set(out) == {("steady", a), ("steady", b)} and len(store.read_text().splitlines()) == 2
    assert out[("steady", a)]["n_first"] is None and out[("steady", b)]["n_first"] == [20, 5]

    def no_sim(*a_):
        raise AssertionError("a stored result was simulated again")
    monkeypatch.setattr(sweep, "_sim", no_sim)
    again = sweep.run_sims(d, [("steady", a), ("steady", b)], jobs=2, store=store)
    assert again == out


def test_the_longest_simulation_starts_first():
    assert sweep.cost("steady", (20, 5)) > sweep.cost("steady", None) > sweep.cost("fixed", None)
    assert sweep.cost("supply", 2) > sweep.cost("supply", 0)
    with pytest.raises(ValueError, match="unknown simulation kinds"):
        sweep.run_sims(Design(), [("noise", cm.TYP)])
