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
    ("[[row]]\nid = 'x'\n", "lacks"),
    ("not toml [", "not valid TOML"),
    ("[meta]\n", "no [[row]]"),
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
