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


# ---------------------------------------------------------------- characterization reports
# make corners and make mc are not judged by the checker, but a figure they hold outside its
# row's limit at a part of the row's population is a figure not met: the list must hold it.
MC29 = "mos_tt/res_typ/cap_typ 27C 1.2V mc29"
FF_TYP_85 = "mos_ff/res_typ/cap_typ 85C 1.2V"


def _char(tmp_path, mc=None, corners=None, sha="abc") -> dict:
    """Characterization reports in tmp_path: {name: path}; parts {part text with code: figures}."""
    where = {}
    for name, parts in (("mc-40", mc or {}), ("corners", corners or {})):
        p = tmp_path / f"{name}.json"
        p.write_text(json.dumps({"report": name, "netlist_sha1": sha, "command": "make x", "commit": "c",
                                 "date": "d", "parts": parts}))
        where[name] = p
    return where


def _chk(tmp_path, listed_rows, mc=None, corners=None, sha="abc", rep_sha="abc"):
    where = _char(tmp_path, mc, corners, rep_sha)
    char = unmet.characterization_fails(S, sha, where)
    return unmet.problems(_report(), _listed(listed_rows, ["gadget", "probe"]), S_D, tmp_path, char=char), char


@pytest.mark.parametrize("value,fails", [(1.0001, True), (1.0, False), (0.2, False)])
def test_a_monte_carlo_part_of_make_mc_just_past_the_limit_must_be_listed(tmp_path, value, fails):
    mc = {f"mos_tt/res_typ/cap_typ 27C 1.2V code7 mc{k}": {"supply_sens": v}
          for k, v in ((28, 0.3), (29, value), (30, 0.5))}
    bad, char = _chk(tmp_path, [], mc=mc)
    assert (("supply_sens", MC29) in char[0]) is fails and char[1] is True
    assert bool(bad) is fails and all(b.startswith(f"regression: supply_sens fails at {MC29}") for b in bad)
    listed_bad, _ = _chk(tmp_path, [("supply_sens", MC29)], mc=mc)
    assert listed_bad == ([] if fails else [f"stale: spec/unmet.toml holds supply_sens at {MC29}, "
                                            "which the check now meets or did not run"])


@pytest.mark.parametrize("value,fails", [(1.5001, True), (1.5, False)])
def test_a_corner_of_make_corners_just_past_the_power_limit_must_be_listed(tmp_path, value, fails):
    corners = {f"{FF_TYP_85} code7": {"power": value, "duty": 50.0},
               "mos_tt/res_typ/cap_typ 85C 1.2V code7": {"power": 1.2, "duty": 50.0}}
    bad, char = _chk(tmp_path, [], corners=corners)
    assert set(char[0]) == ({("power", FF_TYP_85)} if fails else set())
    assert len(bad) == int(fails)


def test_a_corner_outside_the_rows_population_or_judged_by_the_checker_is_not_added(tmp_path):
    corners = {"mos_ff/res_typ/cap_typ 85C 1.32V code7": {"power": 2.2},     # power is held at 1.2 V
               "mos_tt/res_typ/cap_typ 125C 1.2V code7": {"power": 1.7},     # and over 0 .. 85 C
               f"{HOT} code7": {"power": 1.6}}                               # the checker's part: its verdict stands
    bad, char = _chk(tmp_path, [], corners=corners)
    assert set(char[0]) == {("power", HOT)} and bad == []


def test_a_characterization_figure_that_is_not_a_number_is_not_met(tmp_path):
    bad, char = _chk(tmp_path, [], mc={"mos_tt/res_typ/cap_typ 27C 1.2V code7 mc29": {"supply_sens": "FAILED: x"}})
    assert "not a number" in char[0][("supply_sens", MC29)] and bad[0].startswith("regression: supply_sens")


def test_a_stale_or_missing_characterization_report_leaves_its_entries_not_measured(tmp_path):
    mc = {"mos_tt/res_typ/cap_typ 27C 1.2V code7 mc29": {"supply_sens": 1.2}}
    bad, char = _chk(tmp_path, [("supply_sens", MC29)], mc=mc, sha="abc", rep_sha="old")
    assert char == ({}, False) and bad == []
    text = unmet.render(_report(), _listed([("supply_sens", MC29)]), S, char=char)
    assert f"row supply_sens: at {MC29}: best so far 0, this run not measured on this design" in text
    gone = {"mc-40": tmp_path / "none.json", "corners": tmp_path / "none2.json"}
    assert unmet.characterization_fails(S, "abc", gone) == ({}, False)
    (tmp_path / "garbled.json").write_text('{"report": "mc-40", "netlist_sha1": "abc", "parts": {')
    assert unmet.characterization_fails(S, "abc", {**gone, "mc-40": tmp_path / "garbled.json"}) == ({}, False)
    # a checker part is never skipped: its entry is judged on the spec report
    bad = unmet.problems(_report(), _listed([("power", HOT)], ["gadget", "probe"]), S_D, tmp_path, char=({}, False))
    assert bad and bad[0].startswith(f"stale: spec/unmet.toml holds power at {HOT}")
