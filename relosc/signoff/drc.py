"""DRC with the kit's full KLayout deck (run_drc.py): violations counted per rule from the
.lyrdb. A run that wrote no .lyrdb is a failed run, never "0 violations" (KLayout crashed
on exit in 1 of 28 runs on this machine kind). The deck runs 8 threads of its own: run
DRC jobs one after another.

`python -m relosc.signoff.drc build/layout/opamp.gds [...]` prints each cell's counts and
exits 1 on any violation or failed run.
"""
import os
import subprocess
import sys
import time
from pathlib import Path

from relosc.layout.common import KLAYOUT_TECH

DECK = KLAYOUT_TECH / "tech" / "drc" / "run_drc.py"


class DrcRunError(RuntimeError):
    """The deck did not produce a result database."""


def python_exe() -> str:
    """The Python with the klayout module the kit's scripts need ($PYTHON_EXE)."""
    exe = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    if not Path(exe).is_file():
        raise DrcRunError(f"{exe}: no Python for the kit's run_drc.py / run_lvs.py (set PYTHON_EXE)")
    return exe


def count_lyrdb(path: Path) -> dict:
    """{rule: violations} from a KLayout report database."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("drc")
    db.load(str(path))
    out: dict = {}
    for item in db.each_item():
        name = db.category_by_id(item.category_id()).name()
        out[name] = out.get(name, 0) + 1
    return out


def run(gds: Path, top: str, run_dir: Path, density: bool = False) -> dict:
    """Full deck on one cell: {'counts': {rule: n}, 'total', 'seconds', 'lyrdb'}; raises
    DrcRunError when no .lyrdb was written (with the deck's last output lines)."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    cmd = [python_exe(), str(DECK), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}"]
    if not density:   # a cell is not a finished tile: density and fill only on one
        cmd.append("--no_density")
    env = {**os.environ, "KLAYOUT_PATH": str(KLAYOUT_TECH), "PDK": "ihp-sg13g2"}
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True, env=env, cwd=run_dir)
    dt = time.time() - t0
    (run_dir / "drc_run.txt").write_text(p.stdout + p.stderr)
    dbs = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not dbs:
        tail = "\n".join((p.stdout + p.stderr).strip().splitlines()[-8:])
        raise DrcRunError(f"DRC of {gds} ({top}) wrote no .lyrdb (exit {p.returncode}): {tail}")
    counts = count_lyrdb(dbs[0])
    return {"counts": counts, "total": sum(counts.values()), "seconds": dt, "lyrdb": dbs[0],
            "exit": p.returncode, "deck": f"{DECK.name} (full deck{'' if density else ', --no_density'})"}


def log_text(cell: str, r: dict) -> str:
    lines = [f"DRC {cell}: {r['total']} violation(s); deck {r['deck']}; {r['seconds']:.0f} s"]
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
            print(e)
            bad += 1
            continue
        print(log_text(gds.stem, r), end="")
        bad += r["total"] > 0
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
