"""The spec table: every brief row, the brief's figure beside ours, clear errors."""
import pytest

from relosc import spec


def test_all_brief_rows_with_brief_figure():
    rows = spec.load()
    assert set(spec.BRIEF_ROWS) <= set(rows)
    for rid in spec.BRIEF_ROWS:
        assert rows[rid]["brief"] and not rows[rid]["brief"].startswith("(not in")


def test_brief_figures_are_the_briefs():
    rows = spec.load()
    assert "20 kHz +-1 %" in rows["f_trimmed"]["brief"]
    assert "+-3 %" in rows["f_untrimmed"]["brief"]
    assert "1.5 uW" in rows["power"]["brief"] and rows["power"]["max"] == 1.5
    assert rows["jitter"]["max"] == 20.0 and rows["startup"]["max"] == 5.0 and rows["area"]["max"] == 0.04


def test_pass_and_margin():
    row = {"min": -1.0, "max": 1.0}
    assert spec.passes(row, 0.5) and not spec.passes(row, 1.5)
    assert spec.margin(row, 0.5) == pytest.approx(0.5)
    assert spec.margin(row, -1.5) == pytest.approx(-0.5)


@pytest.mark.parametrize("text,what", [
    ("[corners]\nmos=[]\nres=[]\ncap=[]\ntemps_c=[]\nvdds_v=[]\n[[row]]\nid = 'x'\n", "lacks"),
    ("not toml [", "not valid TOML"),
    ("[meta]\n", "no [[row]]"),
    ("[[row]]\nid = 'x'\n", "no [corners]"),
])
def test_bad_spec_files_name_the_file(tmp_path, text, what):
    p = tmp_path / "bad.toml"
    p.write_text(text)
    with pytest.raises(spec.SpecError) as exc:
        spec.load(p)
    assert str(p) in str(exc.value) and what in str(exc.value)


def test_missing_brief_row_is_an_error(tmp_path):
    text = spec.SPEC_PATH.read_text().replace('id = "area"', 'id = "areaX"')
    p = tmp_path / "s.toml"
    p.write_text(text)
    with pytest.raises(spec.SpecError, match="brief rows missing: area"):
        spec.load(p)


def _edited(tmp_path, old, new):
    text = spec.SPEC_PATH.read_text()
    assert old in text
    p = tmp_path / "s.toml"
    p.write_text(text.replace(old, new, 1))
    return p


@pytest.mark.parametrize("old,new,what", [
    ('mos = ["mos_tt"]\nres = ["res_typ"]', 'mos = ["mos_nokit"]\nres = ["res_typ"]', "mos = ['mos_nokit']"),
    ('code = "picked"', 'code = "best"', "code must be one of"),
    ('temp_c = [0.0, 85.0]', 'temp_c = [85.0, 0.0]', "temp_c must be a range"),
    ('temp_c = [27.0, 27.0]\nvdd_v = [1.2, 1.2]\ncode = "picked"\nmc = true',
     'temp_c = [27.0, 27.0]\nvdd_v = [1.2, 1.2]\ncode = "picked"', "lacks mc"),
    ('{ mos = "mos_ss", res = "res_wcs", cap = "cap_wcs", temp_c = 85.0, vdd_v = 1.08 },',
     '{ mos = "mos_nokit", res = "res_wcs", cap = "cap_wcs", temp_c = 85.0, vdd_v = 1.08 },', "[checker] part"),
])
def test_malformed_conditions_name_what_is_wrong(tmp_path, old, new, what):
    p = _edited(tmp_path, old, new)
    with pytest.raises(spec.SpecError) as exc:
        spec.load_all(p)
    assert str(p) in str(exc.value) and what in str(exc.value)


def test_population_and_membership_agree():
    s = spec.load_all()
    from relosc.benches import common as cm
    for row in s["rows"].values():
        pop = [cm.Cond(**p) for p in spec.population(row, s["corners"])]
        assert all(spec.in_population(row, s["corners"], c) for c in pop)
    f_t = s["rows"]["f_trimmed"]
    assert spec.in_population(f_t, s["corners"], cm.Cond(mos="mos_ff", res="res_bcs", cap="cap_bcs"))
    assert not spec.in_population(f_t, s["corners"], cm.Cond(temp_c=85.0))
    assert spec.in_population(f_t, s["corners"], cm.Cond(mc_seed=4))
    assert not spec.in_population(s["rows"]["jitter"], s["corners"], cm.Cond(mc_seed=4))
    assert len(spec.population(s["rows"]["f_untrimmed"], s["corners"])) == 405
