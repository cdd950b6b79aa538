"""The unmet list: printed in full, and wrong both ways (a regression, a stale entry) is a
failure; it trusts no report: verdicts are recomputed from the values and the spec's limits,
every row must be there with every planned part of its population, a report of another
netlist is no measurement, 'not measured' is accepted only while a full report is stale.
Planted cases on a synthetic report and a synthetic tree; and the committed list against the
committed spec file."""
import copy
import json

import pytest

from relosc import spec, unmet

S = spec.load_all()
POP = unmet.population(S)


def _mid(row: dict) -> float:
    lo, hi = row.get("min"), row.get("max")
    return (lo + hi) / 2 if lo is not None and hi is not None else (0.5 * hi if hi is not None else 2 * lo)


def _report(fail_at=(), sha="abc"):
    """A spec report whose every row holds every planned part of its population mid-limit,
    but (row, part, value) in fail_at; the area row (layout) is measured mid-limit."""
    rows = []
    for rid, row in S["rows"].items():
        want = POP[rid]
        parts = [{"part": p, "value": _mid(row), "passes": True, "mc": "mc" in p} for p in sorted(want or ["layout"])]
        for r, p, v in fail_at:
            if r == rid:
                parts = [q for q in parts if q["part"] != p] + [{"part": p, "value": v, "passes": False, "mc": False}]
        rows.append({"id": rid, "status": "?", "parts": parts})
    return {"rows": rows, "unmeasured": {"reports": [], "pairs": []}, "netlist_sha1": sha}


HOT = "mos_ff/res_bcs/cap_bcs 85C 1.2V"
COLD = "mos_ff/res_bcs/cap_bcs 0C 1.32V"


def _listed(rows=(), items=()):
    return {"rows": {(r, p): {"id": r, "part": p, "best": 0.0} for r, p in rows}, "items": {i: {"id": i} for i in items}}


DELIV = [{"id": "gadget", "what": "a gadget", "built_when": ["relosc/gadget.py"]},
         {"id": "probe", "what": "a test", "built_when": ["tests/test_x.py::test_probe"]}]
S_D = {**S, "deliverables": DELIV}


def test_every_row_has_planned_parts_but_the_layout_row():
    assert POP["area"] is None and all(POP[r] for r in S["rows"] if r != "area")
    assert HOT in POP["power"] and COLD in POP["duty"] and COLD not in POP["power"]


def test_a_list_that_matches_the_report_and_the_tree_is_right(tmp_path):
    rep = _report([("power", HOT, 2.4)])
    assert unmet.problems(rep, _listed([("power", HOT)], ["gadget", "probe"]), S_D, tmp_path) == []


def test_a_failing_row_the_list_does_not_hold_is_a_regression(tmp_path):
    rep = _report([("power", HOT, 2.4), ("duty", COLD, 53.0)])
    bad = unmet.problems(rep, _listed([("power", HOT)], ["gadget", "probe"]), S_D, tmp_path)
    assert len(bad) == 1 and bad[0].startswith(f"regression: duty fails at {COLD}")


def test_a_listed_row_that_now_passes_is_stale(tmp_path):
    bad = unmet.problems(_report(), _listed([("power", HOT)], ["gadget", "probe"]), S_D, tmp_path)
    assert len(bad) == 1 and bad[0].startswith(f"stale: spec/unmet.toml holds power at {HOT}")


# ------------------------------------------------------------ damaged reports: each must fail
def test_a_value_outside_its_limit_flagged_passing_is_recomputed(tmp_path):
    rep = _report()
    part = next(p for r in rep["rows"] if r["id"] == "power" for p in r["parts"] if p["part"] == HOT)
    part["value"], part["passes"] = 99.0, True
    bad = unmet.problems(rep, _listed([], ["gadget", "probe"]), S_D, tmp_path)
    assert bad == [f"regression: power fails at {HOT} (99.0), which spec/unmet.toml does not hold"]


def test_a_row_deleted_from_the_report_fails(tmp_path):
    rep = _report()
    rep["rows"] = [r for r in rep["rows"] if r["id"] != "duty"]
    assert unmet.problems(rep, _listed([], ["gadget", "probe"]), S_D, tmp_path) == [
        "row duty is missing from the spec report"]


def test_a_row_with_no_parts_fails(tmp_path):
    rep = _report()
    next(r for r in rep["rows"] if r["id"] == "duty")["parts"] = []
    bad = unmet.problems(rep, _listed([], ["gadget", "probe"]), S_D, tmp_path)
    assert f"row duty: its planned part {COLD} is missing from the spec report" in bad
    assert "regression: duty fails at not measured (not measured), which spec/unmet.toml does not hold" in bad


def test_one_planned_part_missing_or_one_not_in_the_population_fails(tmp_path):
    rep = _report()
    row = next(r for r in rep["rows"] if r["id"] == "power")
    row["parts"] = [p for p in row["parts"] if p["part"] != HOT]
    bad = unmet.problems(rep, _listed([], ["gadget", "probe"]), S_D, tmp_path)
    assert bad == [f"row power: its planned part {HOT} is missing from the spec report"]
    row["parts"].append({"part": COLD, "value": 1.0, "passes": True})
    assert f"row power: part {COLD} is not in its population" in unmet.problems(
        rep, _listed([], ["gadget", "probe"]), S_D, tmp_path)


@pytest.mark.parametrize("value", [None, "1.0", float("nan"), True])
def test_a_figure_that_is_not_a_number_fails(tmp_path, value):
    rep = _report()
    part = next(p for r in rep["rows"] if r["id"] == "duty" for p in r["parts"] if p["part"] == COLD)
    part["value"] = value
    bad = unmet.problems(rep, _listed([], ["gadget", "probe"]), S_D, tmp_path)
    assert len(bad) == 1 and bad[0].startswith(f"regression: duty fails at {COLD}"), bad


def test_a_report_of_another_netlist_is_no_measurement(tmp_path):
    bad = unmet.problems(_report(sha="0" * 40), _listed([], ["gadget", "probe"]), S_D, tmp_path, netlist_sha1="1" * 40)
    assert len(bad) == 1 and "no measurement of this design" in bad[0]
    assert unmet.problems(_report(sha="1" * 40), _listed([], ["gadget", "probe"]), S_D, tmp_path,
                          netlist_sha1="1" * 40) == []


@pytest.mark.parametrize("cut", [0.5, 0.9])
def test_a_truncated_or_incomplete_report_file_fails(tmp_path, cut):
    p = tmp_path / "r.json"
    text = json.dumps(_report())
    p.write_text(text[: int(len(text) * cut)])
    with pytest.raises(unmet.UnmetError, match="not a spec report"):
        unmet.load_report(p)
    p.write_text(json.dumps({"rows": []}))
    with pytest.raises(unmet.UnmetError, match="lacks unmeasured, netlist_sha1"):
        unmet.load_report(p)


def test_not_measured_pairs_count_only_while_a_full_report_is_stale(tmp_path):
    rep = _report()
    row = next(r for r in rep["rows"] if r["id"] == "power")
    row["parts"] = [p for p in row["parts"] if p["part"] != HOT]
    rep["unmeasured"] = {"reports": [{"report": "spec-full", "command": "make spec-full", "why": "stale"}],
                         "pairs": [["power", HOT]]}
    listed = _listed([("power", HOT)], ["gadget", "probe"])
    assert unmet.problems(rep, listed, S_D, tmp_path, stale_reports={"spec-full"}) == []
    bad = unmet.problems(rep, listed, S_D, tmp_path, stale_reports=set())
    assert any("every full report is current" in b for b in bad) and any(b.startswith("row power: its planned")
                                                                         for b in bad)
    text = unmet.render(rep, listed, S, {"spec-full"})
    assert f"row power: at {HOT}: best so far 0, this run not measured on this design" in text
    assert "not measured on this design: the spec-full report's rows (stale)" in text


def test_a_row_not_measured_must_be_listed(tmp_path):
    rep = _report()
    rep["rows"][-1] = {"id": "area", "status": "not measured", "parts": [], "note": "needs the layout"}
    assert unmet.problems(rep, _listed([], ["gadget", "probe"]), S_D, tmp_path)[0].startswith(
        "regression: area fails at not measured")
    assert unmet.problems(rep, _listed([("area", "not measured")], ["gadget", "probe"]), S_D, tmp_path) == []


def test_items_built_and_not_built_both_ways(tmp_path):
    (tmp_path / "relosc").mkdir()
    (tmp_path / "relosc" / "gadget.py").write_text("x = 1\n")
    # built but still listed: stale
    bad = unmet.problems(_report(), _listed([], ["gadget", "probe"]), S_D, tmp_path)
    assert bad == ["stale: gadget is built (relosc/gadget.py) but still on spec/unmet.toml"]
    # a test file without the named test does not build the item; with it, it does
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_x.py").write_text("def test_other():\n    pass\n")
    assert unmet.problems(_report(), _listed([], ["probe"]), S_D, tmp_path) == []
    (tmp_path / "tests" / "test_x.py").write_text("def test_probe():\n    assert True\n")
    assert unmet.problems(_report(), _listed([], ["probe"]), S_D, tmp_path)[0].startswith("stale: probe")
    # not built and not listed: a regression; an unknown id is an error
    (tmp_path / "relosc" / "gadget.py").unlink()
    bad = unmet.problems(_report(), _listed([], ["nothing"]), S_D, tmp_path)
    assert any(b.startswith("regression: gadget") for b in bad) and any(b.startswith("unknown item nothing") for b in bad)


def test_a_listed_document_must_exist(tmp_path):
    listed = _listed([("power", HOT)], ["gadget", "probe"])
    listed["rows"][("power", HOT)]["doc"] = "docs/unmet/power.md"
    bad = unmet.problems(_report([("power", HOT, 2.4)]), listed, S_D, tmp_path)
    assert bad == ["missing document docs/unmet/power.md for power"]


def test_the_list_is_printed_with_the_specs_limit_the_requests_figure_best_and_this_run():
    listed = _listed([("power", HOT)], ["layout_opamp"])
    text = unmet.render(_report([("power", HOT, 2.4)]), listed, S)
    assert (f"row power: at {HOT}: best so far 0, this run 2.4; limit (spec/relosc.toml) <= 1.5 uW; "
            f"the request's figure: total power at most 1.5 uW") in text
    assert "not built: layout_opamp: layout of the op-amp" in text


@pytest.mark.parametrize("text,what", [("[[row]]\nid = 'x'\n", "needs id, part and best"), ("nope [", "not valid TOML"),
                                       ("[[item]]\nid='a'\n[[item]]\nid='a'\n", "listed twice")])
def test_a_malformed_unmet_file_names_itself(tmp_path, text, what):
    p = tmp_path / "u.toml"
    p.write_text(text)
    with pytest.raises(unmet.UnmetError) as exc:
        unmet.load(p)
    assert str(p) in str(exc.value) and what in str(exc.value)


def test_the_committed_list_knows_every_item_and_lists_every_item_not_built():
    listed = unmet.load()
    known = {dl["id"] for dl in S["deliverables"]}
    assert set(listed["items"]) <= known
    not_built = {dl["id"] for dl in S["deliverables"] if not unmet.built(dl)}
    assert not_built == set(listed["items"])
    for e in listed["rows"].values():
        assert e["id"] in S["rows"] and (unmet.ROOT / e["doc"]).is_file(), e


def test_targets_are_printed_with_their_best_figure(tmp_path):
    p = tmp_path / "u.toml"
    p.write_text('[[target]]\nid = "fast"\nwhat = "a bench 5x faster"\nbest = "1.3x"\nlimit = ">= 5x"\n')
    listed = unmet.load(p)
    assert "target not reached: fast: a bench 5x faster: best 1.3x, asked >= 5x" in unmet.render(_report(), listed, S)
    p.write_text('[[target]]\nid = "fast"\n')
    with pytest.raises(unmet.UnmetError, match="needs id, what, best and limit"):
        unmet.load(p)
