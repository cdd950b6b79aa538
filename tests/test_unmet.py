"""The unmet list: printed in full, and wrong both ways (a regression, a stale entry) is a
failure. Planted cases on a synthetic report and a synthetic tree; and the committed list
against the committed spec file."""
import pytest

from relosc import spec, unmet

S = spec.load_all()


def _report(fail_at=()):
    """Report rows: every row passes at typical, except (row, part, value) in fail_at."""
    rows = []
    for rid in S["rows"]:
        parts = [{"part": "typ", "value": 1.0, "passes": True, "mc": False}]
        parts += [{"part": p, "value": v, "passes": False, "mc": False} for r, p, v in fail_at if r == rid]
        rows.append({"id": rid, "status": "FAIL" if len(parts) > 1 else "pass", "parts": parts})
    return rows


def _listed(rows=(), items=()):
    return {"rows": {(r, p): {"id": r, "part": p, "best": 0.0} for r, p in rows}, "items": {i: {"id": i} for i in items}}


DELIV = [{"id": "gadget", "what": "a gadget", "built_when": ["relosc/gadget.py"]},
         {"id": "probe", "what": "a test", "built_when": ["tests/test_x.py::test_probe"]}]


def test_a_list_that_matches_the_report_and_the_tree_is_right(tmp_path):
    rep = _report([("power", "hot", 2.4)])
    assert unmet.problems(rep, _listed([("power", "hot")], ["gadget", "probe"]), DELIV, tmp_path) == []


def test_a_failing_row_the_list_does_not_hold_is_a_regression(tmp_path):
    rep = _report([("power", "hot", 2.4), ("duty", "cold", 53.0)])
    bad = unmet.problems(rep, _listed([("power", "hot")], ["gadget", "probe"]), DELIV, tmp_path)
    assert len(bad) == 1 and bad[0].startswith("regression: duty fails at cold")


def test_a_listed_row_that_now_passes_is_stale(tmp_path):
    bad = unmet.problems(_report(), _listed([("power", "hot")], ["gadget", "probe"]), DELIV, tmp_path)
    assert len(bad) == 1 and bad[0].startswith("stale: spec/unmet.toml holds power at hot")


def test_a_row_not_measured_must_be_listed(tmp_path):
    rep = _report()
    rep[-1] = {"id": "area", "status": "not measured", "parts": [], "note": "needs the layout"}
    assert unmet.problems(rep, _listed([], ["gadget", "probe"]), DELIV, tmp_path)[0].startswith(
        "regression: area fails at not measured")
    assert unmet.problems(rep, _listed([("area", "not measured")], ["gadget", "probe"]), DELIV, tmp_path) == []


def test_items_built_and_not_built_both_ways(tmp_path):
    (tmp_path / "relosc").mkdir()
    (tmp_path / "relosc" / "gadget.py").write_text("x = 1\n")
    # built but still listed: stale
    bad = unmet.problems(_report(), _listed([], ["gadget", "probe"]), DELIV, tmp_path)
    assert bad == ["stale: gadget is built (relosc/gadget.py) but still on spec/unmet.toml"]
    # a test file without the named test does not build the item; with it, it does
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_x.py").write_text("def test_other():\n    pass\n")
    assert unmet.problems(_report(), _listed([], ["probe"]), DELIV, tmp_path) == []
    (tmp_path / "tests" / "test_x.py").write_text("def test_probe():\n    assert True\n")
    assert unmet.problems(_report(), _listed([], ["probe"]), DELIV, tmp_path)[0].startswith("stale: probe")
    # not built and not listed: a regression; an unknown id is an error
    (tmp_path / "relosc" / "gadget.py").unlink()
    bad = unmet.problems(_report(), _listed([], ["nothing"]), DELIV, tmp_path)
    assert any(b.startswith("regression: gadget") for b in bad) and any(b.startswith("unknown item nothing") for b in bad)


def test_a_listed_document_must_exist(tmp_path):
    listed = _listed([("power", "hot")], ["gadget", "probe"])
    listed["rows"][("power", "hot")]["doc"] = "docs/unmet/power.md"
    bad = unmet.problems(_report([("power", "hot", 2.4)]), listed, DELIV, tmp_path)
    assert bad == ["missing document docs/unmet/power.md for power"]


def test_the_list_is_printed_with_limit_brief_best_and_this_run():
    listed = _listed([("power", "hot")], ["layout_opamp"])
    text = unmet.render(_report([("power", "hot", 2.4)]), listed, S)
    assert "row power: at hot: best so far 0, this run 2.4; limit <= 1.5 uW; brief: total power at most 1.5 uW" in text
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
    assert "target not reached: fast: a bench 5x faster: best 1.3x, asked >= 5x" in unmet.render([], listed, S)
    p.write_text('[[target]]\nid = "fast"\n')
    with pytest.raises(unmet.UnmetError, match="needs id, what, best and limit"):
        unmet.load(p)
