"""Committed full reports and the CI sample held against them: a report of this netlist is
current, of another stale, a missing or garbled one never measured; a sample figure just past
the bench's agreement with the report (each side, each figure) fails naming the part and the
figure, just inside passes; the jitter short form against the full report's estimate; the
one-power-up bench against the figures of the two-power-up procedure it replaced. No
simulation except the CI sample the session shares (tests/conftest.py)."""
import copy
import json
import math
import re
from pathlib import Path

import pytest

from relosc import analysis as an
from relosc import confidence, reports, spec
from relosc.benches import common as cm
from relosc.benches import jitter, run, sample, spec_check, steady, two_run
from relosc.sizing import Design

TWO_RUN = Path(__file__).parent / "cases" / "two_run_figures.json"


# ------------------------------------------------------------ report files
def test_a_report_is_current_only_for_its_netlist(tmp_path):
    p = tmp_path / "spec-full.json"
    reports.write("spec-full", {"parts": {}}, "abc", where=p)
    rep = reports.load("spec-full", p)
    assert rep["command"] == "make spec-full" and rep["netlist_sha1"] == "abc" and rep["commit"]
    assert reports.status("spec-full", "abc", p)[0] == "current"
    st, _, why = reports.status("spec-full", "def", p)
    assert st == "stale" and "make spec-full" in why


@pytest.mark.parametrize("text,why", [(None, "no report"), ("{", "not a JSON report"), ("[]", "lacks"),
                                      ('{"report": "spec-full"}', "lacks netlist_sha1"),
                                      ('{"report": "jitter", "netlist_sha1": "a", "command": "c", "commit": "x", '
                                       '"date": "d"}', "not 'spec-full'")])
def test_a_missing_or_garbled_report_is_never_measured(tmp_path, text, why):
    p = tmp_path / "spec-full.json"
    if text is not None:
        p.write_text(text)
    with pytest.raises(reports.ReportError, match=why):
        reports.load("spec-full", p)
    assert reports.status("spec-full", "a", p)[0] == "missing"


def test_an_unknown_report_name_is_an_error():
    with pytest.raises(reports.ReportError, match="unknown report 'nokit'"):
        reports.path("nokit")


# ------------------------------------------------------------ the sample against the report
GOOD = {"f_untrimmed": 1.2, "f_trimmed": 0.3, "trim_code": 8, "duty": 50.0, "pulse_width": 1.0, "power": 1.2,
        "startup": 0.5, "supply_sens": 0.4}


def _just(fig: str, sign: int, inside: bool) -> float:
    kind, tol = spec_check.AGREE[fig]
    step = (0.5 if inside else 1.5) * tol if tol else (0 if inside else 1)
    return GOOD[fig] + sign * step if kind == "abs" else GOOD[fig] * (1 + sign * step)


@pytest.mark.parametrize("fig", sorted(spec_check.AGREE))
@pytest.mark.parametrize("sign", [+1, -1])
def test_one_sample_figure_just_past_the_agreement_fails_naming_it(fig, sign):
    rep = {"ff 85C": dict(GOOD), "ss 85C": dict(GOOD)}
    ok = {"ff 85C": dict(GOOD), "ss 85C": {**GOOD, fig: _just(fig, sign, True)}}
    assert spec_check.agreement(ok, rep) == []
    bad = {"ff 85C": dict(GOOD), "ss 85C": {**GOOD, fig: _just(fig, sign, False)}}
    out = spec_check.agreement(bad, rep)
    assert len(out) == 1 and out[0].startswith(f"ss 85C: {fig} sample"), out
    # the report doctored instead of the sample: the same
    assert len(spec_check.agreement(rep, bad)) == 1


def test_a_part_or_figure_the_report_lacks_or_a_failed_or_nan_figure_fails():
    rep = {"a": dict(GOOD)}
    assert spec_check.agreement({"b": dict(GOOD)}, rep) == ["b: not in the full report"]
    lacking = {k: v for k, v in GOOD.items() if k != "power"}
    assert spec_check.agreement({"a": lacking}, rep) == ["a: power in the report only"]
    assert "failed" in spec_check.agreement({"a": {"failed": "FAILED: ngspice"}}, rep)[0]
    assert spec_check.agreement({"a": {**GOOD, "duty": float("nan")}}, rep)[0].startswith("a: duty sample nan")


def _short(rms: float, n: int = 16, extra: float = 0.0) -> dict:
    return {"rms_jitter_ns_pooled": rms, "rms_jitter_ns_per_seed": {"seed 1": rms}, "n_periods": n,
            "phi2_term_ns": extra}


def _report_short(rms: float = 25.0, extra: float = 6.7, seeds=(1,), n: int = 16) -> dict:
    """A jitter report holding the short form `make jitter` stores, and a full run of 4 x 24."""
    return {**_short(18.0, 24), "rms_jitter_ns_per_seed": {f"seed {k}": 18.0 for k in range(1, 5)},
            "short_form": {**_short(rms, n, extra), "seeds": list(seeds)}}


@pytest.mark.parametrize("fig", ["rms_jitter_ns_pooled", "phi2_term_ns"])
@pytest.mark.parametrize("side", [-1, 1])
def test_the_jitter_short_form_just_past_the_reports_fails(fig, side):
    """The sample repeats the short form the report stores (same seeds, periods, deck): each of
    its pooled rms and PHI2 term within SHORT_AGREE, each side."""
    rep = _report_short()
    ok = _short(25.0, 16, 6.7)
    assert spec_check.jitter_agreement(ok, rep, (1,), 16) is None
    near = {**ok, fig: ok[fig] * (1 + side * (spec_check.SHORT_AGREE - 1e-4))}
    assert spec_check.jitter_agreement(near, rep, (1,), 16) is None
    far = {**ok, fig: ok[fig] * (1 + side * (spec_check.SHORT_AGREE + 1e-4))}
    assert fig in spec_check.jitter_agreement(far, rep, (1,), 16)


def test_the_jitter_short_form_of_other_seeds_periods_a_failed_run_or_none_disagrees():
    rep, ok = _report_short(), _short(25.0, 16, 6.7)
    assert "seeds" in spec_check.jitter_agreement(ok, rep, (1, 2), 16)
    assert "seeds" in spec_check.jitter_agreement(_short(25.0, 24, 6.7), rep, (1,), 24)
    assert "FAILED" in spec_check.jitter_agreement("FAILED: ngspice aborted", rep, (1,), 16)
    assert "not in the jitter report" in spec_check.jitter_agreement(ok, _short(18.0, 24), (1,), 16)
    assert "phi2_term_ns" in spec_check.jitter_agreement({**ok, "phi2_term_ns": None}, rep, (1,), 16)
    # a factor of 2 either way cannot pass
    for f in (0.5, 2.0):
        assert spec_check.jitter_agreement({**ok, "rms_jitter_ns_pooled": 25.0 * f}, rep, (1,), 16)


@pytest.mark.parametrize("side", ["lo", "hi"])
def test_the_short_form_score_says_inside_or_outside_its_interval(side):
    """The score (printed, not judged): the full estimate against the short form's interval, just
    inside and just outside each end."""
    conf = 0.95
    sf = _short(15.0, 16, 0.0)
    lo, hi = confidence.rms_interval(15.0, jitter.bound_ns(sf, conf)["dof"], conf)
    edge = lo if side == "lo" else hi
    inside, outside = (edge * 1.001, edge * 0.999) if side == "lo" else (edge * 0.999, edge * 1.001)
    rep = lambda est: {**_short(est, 400), "rms_jitter_ns_per_seed": {f"seed {k}": est for k in range(25)},
                       "short_form": {**sf, "seeds": [1]}}
    assert jitter.short_form_score(rep(inside), conf)["inside"] is True
    assert jitter.short_form_score(rep(outside), conf)["inside"] is False


def test_rms_interval_brackets_the_estimate_and_agrees_with_the_upper_bound():
    lo, hi = confidence.rms_interval(10.0, 15, 0.95)
    assert lo < 10.0 < hi and hi == pytest.approx(confidence.rms_upper_bound(10.0, 15, 0.975))
    assert (lo, hi) != confidence.rms_interval(10.0, 15, 0.90) and lo < confidence.rms_interval(10.0, 15, 0.90)[0]


# ------------------------------------------------------------ judging from the reports
def _sampled(d: Design) -> dict:
    """A sample whose every simulation is at the target (no simulation)."""
    per = 1.0 / d.f_out_hz
    st = {"period_s": per, "duty_pct": 50.0, "pulse_s": 1e-6, "power_w": 1.1e-6, "startup_periods": 0.5,
          "picked_period_s": per, "picked_duty_pct": 50.0, "picked_pulse_s": 1e-6, "picked_power_w": 1.1e-6,
          "picked_code": d.trim_mid, "n_periods": [5, 5]}
    pl = sample.plan(d)
    parts = {c: {"steady": st, **({"supply": {"supply_freqs_hz": [40e3, 40e3, 40e3], "n_periods": 0}}
                                  if c.mc_seed else {})} for c in pl["parts"] + pl["mc"]}
    typ = {"period_code7": per, "period_picked": per, "picked_code": 7, "duty": 50.0, "pulse_width": 1e-6,
           "power": 1.1e-6, "startup": 0.5, "supply_freqs": [40e3, 40e3, 40e3], "t_settle": 0.5e-6,
           "period_half_step": per, "pulse_after_clk50_fall": -1e-9}
    return {"typical": typ, "parts": parts, "jitter": _short(12.0, 16, 5.0)}


def _full_report(d: Design, sampled: dict, tmp_path, monkeypatch, sha: str | None = None) -> dict:
    """A spec-full report of every checker part from the sample's figures, written to tmp."""
    monkeypatch.setattr(reports, "DIR", tmp_path)
    figs = sample.part_figures(d, sampled)
    one = next(iter(figs.values()))
    pl = spec_check.plan(d)
    parts = {str(c): dict(figs.get(c, one)) for c in pl["parts"] + pl["mc"]}
    typ = spec_check.typical_figures(d, sampled["typical"])
    payload = {"typical": typ, "parts": parts, "drift_points": {str(c): {"f_out_khz": typ["f_out_khz"]}
                                                               for c in pl["drift"]}}
    reports.write("spec-full", payload, sha or run.netlist_sha1(d))
    return payload


def test_a_current_report_judges_every_part_and_the_sample_reproduces_it(tmp_path, monkeypatch):
    d = Design()
    sm = _sampled(d)
    _full_report(d, sm, tmp_path, monkeypatch)
    m = spec_check.judge(d, sm)
    pl = spec_check.plan(d)
    assert m["disagree"] == [] and m["unmeasured"]["pairs"] == []
    assert set(m["figs"]) == {cm.TYP, *pl["parts"], *pl["mc"]} == set(m["planned"])
    assert [r for r in m["unmeasured"]["reports"] if r["report"] == "spec-full"] == []


def test_a_doctored_report_fails_naming_the_part_and_the_figure(tmp_path, monkeypatch):
    d = Design()
    sm = _sampled(d)
    payload = _full_report(d, sm, tmp_path, monkeypatch)
    part = str(sample.plan(d)["parts"][0])
    for fig, (kind, tol) in (("f_trimmed", spec_check.AGREE["f_trimmed"]), ("power", spec_check.AGREE["power"])):
        for sign in (+1, -1):
            doc = copy.deepcopy(payload)
            v = doc["parts"][part][fig]
            doc["parts"][part][fig] = v + sign * 1.5 * tol if kind == "abs" else v * (1 + sign * 1.5 * tol)
            reports.write("spec-full", doc, run.netlist_sha1(d))
            bad = spec_check.judge(d, sm)["disagree"]
            assert len(bad) == 1 and bad[0].startswith(f"{part}: {fig}"), bad


def test_a_report_missing_a_planned_part_fails_that_part(tmp_path, monkeypatch):
    d = Design()
    sm = _sampled(d)
    payload = _full_report(d, sm, tmp_path, monkeypatch)
    gone = str(spec_check.plan(d)["parts"][2])
    del payload["parts"][gone]
    reports.write("spec-full", payload, run.netlist_sha1(d))
    m = spec_check.judge(d, sm)
    assert cm.Cond.parse(gone) in m["planned"] and cm.Cond.parse(gone) not in m["figs"]
    r = {x["id"]: x for x in spec_check.table(m)}["f_untrimmed"]
    part = cm.Cond.parse(gone).part()
    assert r["status"] == "FAIL" and part in r["failing"]
    assert [p["message"] for p in r["parts"] if p["part"] == part] == ["no figures for this part"]


def test_a_report_of_another_netlist_leaves_its_parts_not_measured(tmp_path, monkeypatch):
    d = Design()
    sm = _sampled(d)
    _full_report(d, sm, tmp_path, monkeypatch, sha="0" * 40)
    m = spec_check.judge(d, sm)
    pl, sp = spec_check.plan(d), sample.plan(d)
    assert m["disagree"] == []
    assert set(m["figs"]) == {cm.TYP, *sp["parts"], *sp["mc"]} == set(m["planned"])
    rest = {c.part() for c in set(pl["parts"] + pl["mc"]) - set(sp["parts"] + sp["mc"])}
    assert {p for _, p in m["unmeasured"]["pairs"]} == rest | {c.part() for c in m["planned"]}
    assert {p for r, p in m["unmeasured"]["pairs"] if r != "drift"} == rest
    assert [r["report"] for r in m["unmeasured"]["reports"]] == ["spec-full", "jitter"]
    assert m["unmeasured"]["reports"][0]["command"] == "make spec-full"


# ------------------------------------------------------------ the one-power-up bench
def test_the_decks_code_pick_is_the_testers():
    d = Design()
    lo, hi = an.trim_range_rc(d.trim_step, d.trim_mid)
    for k in range(4001):
        x = 0.7 + 0.6 * k / 4000
        assert steady.code_from_bounds(d, x) == an.best_trim_code(x, d.trim_step, d.trim_mid), x
    assert lo < 1.0 < hi


def test_the_one_power_up_deck_steps_the_trim_in_the_same_transient():
    d = Design()
    text = steady.pick_deck(d, cm.TYP, "short", 5, 5)
    assert len(re.findall(r"^tran ", text, flags=re.M)) == 1 and "stop when time >" in text and "resume" in text
    assert text.count("alter vb") == 4 and text.count("Bt") == 4 and "Et0" not in text
    assert text.count("if xrc <") == 15


PAIR = {"f_untrimmed": ("abs", 0.01), "f_trimmed": ("abs", 0.01), "trim_code": ("abs", 0), "duty": ("abs", 0.05),
        "pulse_width": ("rel", 5e-3), "power": ("rel", 5e-3), "startup": ("abs", 0.05)}


def _two_run() -> dict:
    data = json.loads(TWO_RUN.read_text())
    return {cm.Cond.parse(k): v for k, v in data["parts"].items()}


def test_the_two_power_up_figures_measured_this_netlist():
    """tests/cases/two_run_figures.json (`make two-run`) must be of this design's netlist: the
    one-power-up bench is held to the two-power-up procedure on the same circuit."""
    data = json.loads(TWO_RUN.read_text())
    sha = run.netlist_sha1(Design())
    assert data.get("netlist_sha1") == sha, (
        f"{TWO_RUN.name} measured netlist {str(data.get('netlist_sha1'))[:12]}, this design's is {sha[:12]}: "
        f"run `make two-run`")
    assert {str(c) for c in _two_run()} == {str(c) for c in two_run.parts()}


@pytest.mark.parametrize("part", list(_two_run()), ids=str)
def test_one_power_up_holds_the_two_power_up_figures(ci_sample, part):
    d = Design()
    old = _two_run()[part]
    if part == cm.TYP:
        new = spec_check.typical_figures(d, ci_sample["typical"])
        new["trim_code"] = new.get("trim_code")
    elif part in ci_sample["parts"]:
        new = sample.part_figures(d, ci_sample)[part]
    else:
        pytest.fail(f"{part} is not in the CI sample: the two-power-up figures cannot be held")
    for fig, (kind, tol) in PAIR.items():
        a, b = new[fig], old[fig]
        dev = abs(a - b) if kind == "abs" else abs(a / b - 1.0)
        assert dev <= tol, f"{fig} at {part}: one power-up {a:.6g}, two {b:.6g}"
