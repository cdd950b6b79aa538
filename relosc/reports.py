"""Committed full reports: the long runs' figures (`make spec-full`, `make corners`, `make mc`,
`make jitter`), each a short JSON file under docs/reports/ keyed by the netlist it measured
(the SHA-1 of the block's SPICE netlist from the generators), with the command that made it
and the commit it was made on.

The specification check judges each row over its population from these reports, and CI
re-measures a fixed sample against them (relosc.benches.spec_check). A report of another
netlist is stale: its rows are "not measured on this design" until its command is run
again; a missing or garbled report is the same, never a pass.
"""
import json
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DIR = ROOT / "docs" / "reports"
# the command that re-measures each report
COMMANDS = {"spec-full": "make spec-full", "corners": "make corners", "mc-40": "make mc", "mc-500": "make mc500",
            "jitter": "make jitter"}
KEYS = ("report", "netlist_sha1", "command", "commit", "date")


class ReportError(ValueError):
    """A report is missing, not JSON, or lacks its key fields."""


def commit() -> str:
    """The commit the tree is at, '+changes' when it differs from it (or 'no git')."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "no git"
    return head + ("+changes" if dirty else "")


def path(name: str) -> Path:
    if name not in COMMANDS:
        raise ReportError(f"unknown report {name!r} (have {sorted(COMMANDS)})")
    return DIR / f"{name}.json"


def write(name: str, payload: dict, netlist_sha1: str, where: Path | None = None) -> Path:
    """docs/reports/<name>.json: the payload under its keys (report, netlist, command, commit,
    date)."""
    out = Path(where) if where else path(name)
    out.parent.mkdir(parents=True, exist_ok=True)
    head = {"report": name, "netlist_sha1": netlist_sha1, "command": COMMANDS[name], "commit": commit(),
            "date": time.strftime("%Y-%m-%d")}
    out.write_text(json.dumps({**head, **payload}, indent=1, default=float) + "\n")
    return out


def _shown(p: Path) -> str:
    """A report's path as printed: inside the repository, relative to it."""
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def load(name: str, where: Path | None = None) -> dict:
    """The report, checked for its key fields; ReportError when missing, not JSON or incomplete."""
    p = _shown(Path(where) if where else path(name))
    try:
        rep = json.loads((Path(where) if where else path(name)).read_text())
    except FileNotFoundError:
        raise ReportError(f"{p}: no report (run `{COMMANDS.get(name, '?')}`)") from None
    except (OSError, json.JSONDecodeError) as e:
        raise ReportError(f"{p}: not a JSON report ({e})") from None
    gone = [k for k in KEYS if k not in rep] if isinstance(rep, dict) else list(KEYS)
    if gone:
        raise ReportError(f"{p}: lacks {', '.join(gone)}")
    if rep["report"] != name:
        raise ReportError(f"{p}: is the {rep['report']!r} report, not {name!r}")
    return rep


def status(name: str, netlist_sha1: str, where: Path | None = None) -> tuple[str, dict | None, str]:
    """('current' | 'stale' | 'missing', report or None, why): current when it measured this
    netlist."""
    try:
        rep = load(name, where)
    except ReportError as e:
        return "missing", None, str(e)
    if rep["netlist_sha1"] != netlist_sha1:
        return "stale", rep, (f"{name} measured netlist {rep['netlist_sha1'][:12]} (commit {rep['commit']}), "
                              f"this design's is {netlist_sha1[:12]}: run `{rep['command']}`")
    return "current", rep, f"{name}: measured this netlist (commit {rep['commit']}, {rep['date']})"


def made_by(command: str, rep: dict | None = None) -> str:
    """The line a generated document opens with: the command and the commit that made it
    (a report's own, when the document renders a committed report)."""
    if rep is not None:
        return f"Made by `{rep['command']}` on commit {rep['commit']} ({rep['date']})."
    return f"Made by `{command}` on commit {commit()} ({time.strftime('%Y-%m-%d')})."
