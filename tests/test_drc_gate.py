"""The DRC gate fails on every run it cannot judge: a KLayout that exits non-zero after
either deck, a report cut short, an empty cell, a missing GDS, a garbled or missing report,
a deck log that did not finish, an exit code that disagrees with the report. A complete run
of a small cell with violations (a raw nmos PCell: LU.a/LU.b, no tie near it) is judged
and its count returned; the op-amp's and R's clean runs are in test_layout.py."""
import os
import shutil
import stat
from pathlib import Path

import pytest

from relosc.layout import common
from relosc.signoff import drc

STANDIN = Path(__file__).parent / "cases" / "klayout_standin.sh"
OUT = common.BUILD.parent / "test-drc-gate"


def _nmos_gds(path: Path) -> Path:
    """A violation in each deck: a raw nmos PCell with no substrate tie (LU.b) and two Metal1
    boxes 0.10 um apart (M1.b: 0.18 um), main deck; a contact on no Activ or GatPoly
    (Cnt.g), maximal deck."""
    ly = common.new_layout()
    top = ly.create_cell("t")
    common.place(top, common.pcell(ly, "nmos", {"w": "1u", "l": "0.5u", "ng": "1"}), 0.0, 0.0)
    common.box(top, "m1", 10.0, 0.0, 11.0, 1.0)
    common.box(top, "m1", 11.1, 0.0, 12.1, 1.0)
    common.box(top, "cont", 20.0, 0.0, 20.16, 0.16)
    common.box(top, "m1", 19.6, -0.4, 20.56, 0.56)
    return common.write(ly, top, path)


@pytest.fixture(scope="module")
def gds():
    return _nmos_gds(OUT / "t.gds")


@pytest.fixture(scope="module")
def complete(gds):
    """One complete run, made through the stand-in with no deck to damage (so the stand-in
    itself is shown to change nothing), kept as the template of the damaged copies below."""
    run_dir = OUT / "complete"
    with pytest.MonkeyPatch.context() as mp:
        _with_standin(mp, OUT / "standin", "nokit.drc", "exit")
        r = drc.run(gds, "t", run_dir)
    return r, run_dir


def _with_standin(monkeypatch, tmp_path, deck: str, mode: str) -> None:
    real = shutil.which("klayout")
    assert real and Path(real).parent != tmp_path / "bin", "klayout is not on PATH"
    bindir = tmp_path / "bin"
    bindir.mkdir(parents=True, exist_ok=True)
    wrapper = bindir / "klayout"
    shutil.copy(STANDIN, wrapper)
    wrapper.chmod(wrapper.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("STANDIN_REAL", real)
    monkeypatch.setenv("STANDIN_DECK", deck)
    monkeypatch.setenv("STANDIN_MODE", mode)


def test_a_complete_run_with_violations_is_judged(complete):
    r, _ = complete
    assert r["exit"] == 1 and {"LU.b", "M1.b", "Cnt.g"} <= set(r["counts"]), r["counts"]


@pytest.mark.parametrize("deck,mode", [("ihp-sg13g2.drc", "exit"), ("sg13g2_maximal.drc", "exit"),
                                       ("sg13g2_maximal.drc", "cut")])
def test_a_damaged_deck_run_is_a_failed_run(gds, monkeypatch, tmp_path, deck, mode):
    _with_standin(monkeypatch, tmp_path, deck, mode)
    with pytest.raises(drc.DrcRunError, match="not a complete run"):
        drc.run(gds, "t", tmp_path / "run")


def test_an_empty_cell_is_a_failed_run(tmp_path):
    ly = common.new_layout()
    top = ly.create_cell("t")
    path = common.write(ly, top, tmp_path / "empty.gds")
    with pytest.raises(drc.DrcRunError, match="no shapes"):
        drc.run(path, "t", tmp_path / "run")


def test_a_missing_or_garbled_gds_or_cell_is_a_failed_run(gds, tmp_path):
    with pytest.raises(drc.DrcRunError, match="no such GDS"):
        drc.run(tmp_path / "none.gds", "t", tmp_path / "run")
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbled" * 10)
    with pytest.raises(drc.DrcRunError, match="not a readable layout"):
        drc.run(bad, "t", tmp_path / "run")
    with pytest.raises(drc.DrcRunError, match="no cell 'nokit'"):
        drc.run(gds, "nokit", tmp_path / "run")


def _copy(complete, tmp_path) -> tuple[Path, str]:
    _, run_dir = complete
    dst = tmp_path / "copy"
    shutil.copytree(run_dir, dst)
    return dst, (dst / "drc_run.txt").read_text()


def test_the_copied_complete_run_is_judged_as_the_run(complete, tmp_path):
    dst, out = _copy(complete, tmp_path)
    assert drc.judge(dst, "t", "t", 1, out)["counts"] == complete[0]["counts"]


@pytest.mark.parametrize("damage,why", [
    ("garble_report", "does not parse"),
    ("cut_report", "does not parse"),
    ("delete_report", "no merged report"),
    ("delete_main_log", "deck main: its log"),
    ("cut_main_log", "does not end with completed in"),
    ("drop_one_maximal_item", "count differs from the report"),
    ("drop_main_categories", "without a category"),
    ("exit_0", "exit 0 without its verdict"),
    ("exit_139", "exit 139"),
    ("parse_error_line", "Error parsing"),
    ("no_maximal_start", "deck sg13g2_maximal was not started"),
])
def test_a_damaged_copy_of_a_complete_run_fails(complete, tmp_path, damage, why):
    dst, out = _copy(complete, tmp_path)
    rep, main_log = dst / "t_t_full.lyrdb", dst / "t_t_main.log"
    code = 1
    if damage == "garble_report":
        rep.write_text("<report-database><categories><cat")
    elif damage == "cut_report":
        rep.write_bytes(rep.read_bytes()[: rep.stat().st_size // 2])
    elif damage == "delete_report":
        rep.unlink()
    elif damage == "delete_main_log":
        main_log.unlink()
    elif damage == "cut_main_log":
        main_log.write_text("\n".join(main_log.read_text().splitlines()[:-1]))
    elif damage == "drop_one_maximal_item":
        # the maximal deck printed one more Cnt.g violation than the report holds
        n = complete[0]["counts"]["Cnt.g"]
        assert f"Rule Cnt.g: {n} error(s)" in out
        out = out.replace(f"Rule Cnt.g: {n} error(s)", f"Rule Cnt.g: {n + 1} error(s)")
    elif damage == "drop_main_categories":
        text = rep.read_text()
        a = text.index("<category>", text.index("<categories>"))
        b = text.index("</category>", a) + len("</category>")
        rep.write_text(text[:a] + text[b:])
    elif damage == "exit_0":
        code = 0
    elif damage == "exit_139":
        code = 139
    elif damage == "parse_error_line":
        out += "\n17-Dec-2026 | ERROR   | Error parsing 't_t_sg13g2_maximal.lyrdb': no element found. Skipping.\n"
    elif damage == "no_maximal_start":
        out = out.replace("Running IHP-SG13G2 sg13g2_maximal checks", "Running IHP-SG13G2 nokit checks")
    with pytest.raises(drc.DrcRunError, match=why):
        drc.judge(dst, "t", "t", code, out)


def test_a_clean_report_with_exit_1_is_a_failed_run(complete, tmp_path):
    """Exit 1 and "Violations were detected", but no item in the report: undecided."""
    dst, out = _copy(complete, tmp_path)
    rep = dst / "t_t_full.lyrdb"
    text = rep.read_text()
    a, b = text.index("<items>"), text.index("</items>")
    rep.write_text(text[:a] + "<items>" + text[b:])
    with pytest.raises(drc.DrcRunError):
        drc.judge(dst, "t", "t", 1, out)
