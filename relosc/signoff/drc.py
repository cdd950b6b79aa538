"""DRC with the kit's full KLayout deck (run_drc.py), judged only on a complete run.

run_drc.py runs two decks one after another (no density: a cell is not a finished tile):
`main` (the rule tables) and `sg13g2_maximal` (about 270 rules the tables do not hold:
Cnt.f/g, M1.c/d, MIM.*, NW.*, pSD.*, Rppd.* ...), then merges their reports into
`<gds>_<top>_full.lyrdb` and deletes the parts. Its own verdict cannot be trusted: a
KLayout that crashes after a deck leaves a part report and a traceback; a report cut short
is skipped by the merge ("Error parsing ... Skipping") and the run says "DRC Check Passed".

A run counts only when all of this holds (`judge`), otherwise it is a `DrcRunError`
naming every reason:
- the cell exists in the GDS and has shapes (an empty cell is not "0 violations");
- each deck was started and its own KLayout log ends with "completed in";
- the run's output holds no traceback, exception, parse error or skip;
- the exit code agrees with the run's verdict line: 0 with "Check Passed", 1 with
  "Violations were detected", and with the count in the merged report (0 or not);
- the merged report, found by its name, parses, and it is complete: every rule the main
  deck logged as executed has its category (but the two the kit writes only in a condition,
  `CONDITIONAL`), and every maximal rule's
  "Rule X: n error(s)" line has its category holding exactly n items.

The deck runs 8 threads of its own: run DRC jobs one after another.
`python -m relosc.signoff.drc build/layout/opamp.gds [...]` prints each cell's counts and
exits 1 on any violation or failed run.
"""
import os
import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as kdb

from relosc.layout.common import KLAYOUT_TECH

DECK = KLAYOUT_TECH / "tech" / "drc" / "run_drc.py"
DECKS = ("main", "sg13g2_maximal")       # what run_drc.py runs with --no_density
# main-deck rules that write their category only in a condition (lower case): MIM.gR when the
# total MIM area passes its limit (rule_decks/beol/6_11_mim.drc), Seal.l when the cell holds
# a seal ring (rule_decks/beol/6_10_sealring.drc)
CONDITIONAL = {"mim.gr", "seal.l"}
# what run_drc.py prints when a deck crashed, a report did not parse (it then skips it and
# may still say "Passed") or no report was written
BROKEN = ("Traceback", "generated an exception", "Error parsing", "did not generate")
PASSED, FAILED = "DRC Check Passed", "Violations were detected"


class DrcRunError(RuntimeError):
    """The deck did not run to a complete, parsed result: no verdict can be given."""


def python_exe() -> str:
    """The Python with the klayout module the kit's scripts need ($PYTHON_EXE)."""
    exe = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    if not Path(exe).is_file():
        raise DrcRunError(f"{exe}: no Python for the kit's run_drc.py / run_lvs.py (set PYTHON_EXE)")
    return exe


def read_cell(gds: Path, top: str, error: type) -> "kdb.Cell":
    """Cell `top` of `gds`; `error` (the gate's run error) when the file is missing, does not
    read as a layout, or lacks the cell."""
    if not Path(gds).is_file():
        raise error(f"{gds}: no such GDS")
    ly = kdb.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise error(f"{gds}: not a readable layout: {e}") from None
    cell = ly.cell(top)
    if cell is None:
        raise error(f"{gds}: no cell {top!r}")
    cell._layout = ly       # keep the layout alive with its cell
    return cell


def check_cell(gds: Path, top: str) -> None:
    """Raise DrcRunError unless `gds` reads and holds cell `top` with shapes."""
    cell = read_cell(gds, top, DrcRunError)
    if cell.bbox().empty():
        raise DrcRunError(f"{gds}: cell {top!r} has no shapes")


def count_lyrdb(path: Path) -> dict:
    """{rule: violations} from a KLayout report database; DrcRunError if it does not parse."""
    try:
        ET.parse(path)                     # KLayout's own reader accepts some cut files
    except (ET.ParseError, OSError) as e:
        raise DrcRunError(f"{path}: report does not parse: {e}") from None
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("drc")
    try:
        db.load(str(path))
    except RuntimeError as e:
        raise DrcRunError(f"{path}: KLayout cannot load the report: {e}") from None
    out: dict = {c.name(): 0 for c in db.each_category()}
    for item in db.each_item():
        name = db.category_by_id(item.category_id()).name()
        out[name] = out.get(name, 0) + 1
    return out


def _deck_log(run_dir: Path, stem: str, top: str, deck: str) -> Path:
    return run_dir / f"{stem}_{top}_{deck}.log"


def judge(run_dir: Path, stem: str, top: str, exit_code: int, output: str) -> dict:
    """The verdict of one finished run_drc.py run in run_dir: {'counts', 'total', 'lyrdb',
    'exit'}, counts holding only rules with violations; DrcRunError naming every reason
    the run is not complete."""
    run_dir = Path(run_dir)
    why = []
    for deck in DECKS:
        if f"Running IHP-SG13G2 {deck} checks" not in output:
            why.append(f"deck {deck} was not started")
        log = _deck_log(run_dir, stem, top, deck)
        lines = log.read_text(errors="replace").strip().splitlines() if log.is_file() else []
        if not lines or "completed in" not in lines[-1]:
            why.append(f"deck {deck}: its log {log.name} {'is missing' if not log.is_file() else 'does not end with completed in'}")
    for word in BROKEN:
        if word in output:
            line = next(ln for ln in output.splitlines() if word in ln)
            why.append(f"run output holds {word!r}: {line.strip()[:200]}")
    verdict = {0: PASSED, 1: FAILED}.get(exit_code)
    if verdict is None or verdict not in output:
        why.append(f"exit {exit_code} without its verdict line ({verdict or 'no verdict for this exit'})")
    report = run_dir / f"{stem}_{top}_full.lyrdb"
    counts = None
    if not report.is_file():
        why.append(f"no merged report {report.name}")
    else:
        try:
            counts = count_lyrdb(report)
        except DrcRunError as e:
            why.append(str(e))
    if counts is not None:
        cats = {c.lower() for c in counts}
        main_log = _deck_log(run_dir, stem, top, "main")
        executed = set(re.findall(r"Executing rule (\S+)", main_log.read_text(errors="replace"))) if main_log.is_file() else set()
        lost = sorted(r for r in executed if r.lower() not in cats | CONDITIONAL)
        if not executed or lost:
            why.append(f"main deck: {len(lost)} executed rule(s) without a category in the report {lost[:5]}"
                       if executed else "main deck: no executed rule in its log")
        printed: dict = {}     # a rule may print several lines (one per output): their sum
        for r, n in re.findall(r"^Rule (\S+): (\d+) error\(s\)", output, flags=re.M):
            printed[r] = printed.get(r, 0) + int(n)
        off = sorted(r for r, n in printed.items() if counts.get(r) != n)
        if not printed or off:
            why.append(f"sg13g2_maximal deck: {len(off)} rule(s) whose count differs from the report {off[:5]}"
                       if printed else "sg13g2_maximal deck: no rule count printed")
        total = sum(counts.values())
        if exit_code in (0, 1) and (total > 0) != (exit_code == 1):
            why.append(f"exit {exit_code} but the report holds {total} violation(s)")
    if why:
        raise DrcRunError(f"DRC of {stem} ({top}) is not a complete run: " + "; ".join(why))
    hits = {r: n for r, n in counts.items() if n}
    return {"counts": hits, "total": sum(hits.values()), "lyrdb": report, "exit": exit_code}


def run(gds: Path, top: str, run_dir: Path) -> dict:
    """Full deck on one cell: {'counts': {rule: n}, 'total', 'seconds', 'lyrdb', 'exit',
    'deck'}; raises DrcRunError on anything but a complete run (see `judge`)."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    check_cell(gds, top)
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in [*run_dir.glob("*.lyrdb"), *run_dir.glob("*.log"), run_dir / "drc_run.txt"]:
        old.unlink(missing_ok=True)
    # --no_density: a cell is not a finished tile (density and fill only on one)
    cmd = [python_exe(), str(DECK), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}", "--no_density"]
    env = {**os.environ, "KLAYOUT_PATH": str(KLAYOUT_TECH), "PDK": "ihp-sg13g2"}
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=run_dir)
    dt = time.time() - t0
    out = p.stdout + p.stderr
    (run_dir / "drc_run.txt").write_text(out)
    r = judge(run_dir, gds.stem, top, p.returncode, out)
    return {**r, "seconds": dt, "deck": f"{DECK.name} (decks {', '.join(DECKS)}; --no_density)"}


def log_text(cell: str, r: dict) -> str:
    lines = [f"DRC {cell}: {r['total']} violation(s); {r['deck']}; every deck complete; {r['seconds']:.0f} s"]
    lines += [f"  {rule}: {n}" for rule, n in sorted(r["counts"].items())]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    bad = 0
    for g in argv:
        gds = Path(g)
        try:
            r = run(gds, gds.stem, gds.parent.parent / "drc" / gds.stem)
        except DrcRunError as e:
            print(f"DRC {gds.stem}: FAILED RUN: {e}")
            bad += 1
            continue
        print(log_text(gds.stem, r), end="")
        bad += r["total"] > 0
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
