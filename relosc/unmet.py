"""The unmet list (`make unmet`, the last step of `make test`): every spec row not met at a
part the checker ran, and every deliverable of the brief not built yet.

spec/unmet.toml holds the list; this module prints it in full beside what the last
`make spec` measured (build/spec_report.json) and fails both ways: on a row that fails
at a part the list does not hold (a regression) and on an entry that now passes or is
built (a stale list). The list is empty only when everything is built and met.
"""
import json
import sys
import tomllib
from pathlib import Path

from relosc import spec

ROOT = Path(__file__).resolve().parent.parent
UNMET_PATH = ROOT / "spec" / "unmet.toml"
REPORT = ROOT / "build" / "spec_report.json"


class UnmetError(ValueError):
    """The unmet file or the spec report is missing or malformed."""


def load(path: Path = UNMET_PATH) -> dict:
    """{'rows': {(row id, part): entry}, 'items': {id: entry}, 'targets': [entry]}. A target is
    a benchmark figure an issue asked for (speed, wall time): printed with its best measured
    value; CI cannot hold it (tests do not time), `make bench-speed` measures it."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise UnmetError(f"{path}: unmet list not found") from None
    except tomllib.TOMLDecodeError as e:
        raise UnmetError(f"{path}: not valid TOML ({e})") from None
    rows, items = {}, {}
    for e in data.get("row", []):
        if not {"id", "part", "best"} <= set(e):
            raise UnmetError(f"{path}: a [[row]] entry needs id, part and best: {e}")
        if (e["id"], e["part"]) in rows:
            raise UnmetError(f"{path}: row {e['id']} at {e['part']} listed twice")
        rows[(e["id"], e["part"])] = e
    for e in data.get("item", []):
        if "id" not in e or e["id"] in items:
            raise UnmetError(f"{path}: an [[item]] entry without id or listed twice: {e}")
        items[e["id"]] = e
    targets = data.get("target", [])
    for e in targets:
        if not {"id", "what", "best", "limit"} <= set(e):
            raise UnmetError(f"{path}: a [[target]] entry needs id, what, best and limit: {e}")
    return {"rows": rows, "items": items, "targets": targets}


def load_report(path: Path = REPORT) -> dict:
    """The spec report: {'rows', 'unmeasured': {'reports', 'parts'}}."""
    try:
        rep = json.loads(Path(path).read_text())
        return {"rows": rep["rows"], "unmeasured": rep["unmeasured"]}
    except FileNotFoundError:
        raise UnmetError(f"{path}: no spec report: run `make spec` first") from None
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise UnmetError(f"{path}: not a spec report ({e})") from None


def built(deliverable: dict, root: Path = ROOT) -> bool:
    """Every built_when entry exists: a path, or path::name (a `def name` in that file)."""
    for w in deliverable["built_when"]:
        path, _, name = w.partition("::")
        f = root / path
        if not f.is_file() or (name and f"def {name}(" not in f.read_text()):
            return False
    return True


def failing(report_rows: list[dict]) -> dict:
    """{(row id, part): the measured figure or message} of the parts the check found unmet."""
    out = {}
    for r in report_rows:
        if r["status"] == "not measured":
            out[(r["id"], "not measured")] = r.get("note") or "not measured"
        for p in r["parts"]:
            if not p["passes"]:
                out[(r["id"], p["part"])] = p["value"] if p["value"] is not None else p.get("message", "failed")
    return out


def not_measured(unmeasured: dict | None) -> set:
    """Parts of the checker's population this run did not measure because a full report is of
    another netlist (or missing): their rows are 'not measured on this design', neither a
    regression nor a stale entry (printed, not failing; no release while they stand). With
    such a report, a row left without any measured part is 'not measured' alike."""
    u = unmeasured or {}
    return set(u.get("parts", [])) | ({"not measured"} if u.get("reports") else set())


def problems(report_rows: list[dict], listed: dict, deliverables: list[dict], root: Path = ROOT,
             unmeasured: dict | None = None) -> list[str]:
    """What makes the list wrong: regressions, stale entries, unknown ids, missing documents."""
    out = []
    fails = failing(report_rows)
    skip = not_measured(unmeasured)
    for key in fails.keys() - listed["rows"].keys():
        if key[1] not in skip:
            out.append(f"regression: {key[0]} fails at {key[1]} ({fails[key]}), which spec/unmet.toml does not hold")
    for key in listed["rows"].keys() - fails.keys():
        if key[1] not in skip:
            out.append(f"stale: spec/unmet.toml holds {key[0]} at {key[1]}, which the check now meets or did not run")
    for e in listed["rows"].values():
        if "doc" in e and not (root / e["doc"]).is_file():
            out.append(f"missing document {e['doc']} for {e['id']}")
    known = {dl["id"]: dl for dl in deliverables}
    not_built = {i for i, dl in known.items() if not built(dl, root)}
    for i in sorted(not_built - listed["items"].keys()):
        out.append(f"regression: {i} ({known[i]['what']}) is not built and not on spec/unmet.toml")
    for i in sorted(listed["items"].keys() - known.keys()):
        out.append(f"unknown item {i} on spec/unmet.toml (not a [[deliverable]] of spec/relosc.toml)")
    for i in sorted((listed["items"].keys() & known.keys()) - not_built):
        out.append(f"stale: {i} is built ({', '.join(known[i]['built_when'])}) but still on spec/unmet.toml")
    return out


def _fig(v) -> str:
    return f"{v:.4g}" if isinstance(v, (int, float)) else str(v)


def render(report_rows: list[dict], listed: dict, s: dict, unmeasured: dict | None = None) -> str:
    fails = failing(report_rows)
    skip = not_measured(unmeasured)
    lines = [f"UNMET LIST (spec/unmet.toml): {len(listed['rows'])} row entries, {len(listed['items'])} items not built, "
             f"{len(listed.get('targets', []))} targets not reached"]
    for (rid, part), e in listed["rows"].items():
        row = s["rows"].get(rid, {})
        now = (_fig(fails[(rid, part)]) if (rid, part) in fails else
               "not measured on this design" if part in skip else "met")
        lines.append(f"  row {rid}: at {part}: best so far {_fig(e['best'])}, this run {now}; limit "
                     f"{spec.limit_text(row) if row else '?'}; brief: {row.get('brief', '?')}"
                     + (f" ({e['note']})" if "note" in e else "") + (f"; see {e['doc']}" if "doc" in e else ""))
    known = {dl["id"]: dl["what"] for dl in s["deliverables"]}
    for i in listed["items"]:
        lines.append(f"  not built: {i}: {known.get(i, '?')}")
    for t in listed.get("targets", []):
        lines.append(f"  target not reached: {t['id']}: {t['what']}: best {t['best']}, asked {t['limit']}")
    for r in (unmeasured or {}).get("reports", []):
        lines.append(f"  not measured on this design: the {r['report']} report's rows ({r['why']})")
    parts = (unmeasured or {}).get("parts", [])
    if parts:
        lines.append(f"  not measured on this design: {len(parts)} part(s) of the checker's population: "
                     + "; ".join(parts))
    return "\n".join(lines)


def main(argv=None) -> int:
    try:
        s = spec.load_all()
        listed = load()
        rep = load_report()
    except (UnmetError, spec.SpecError) as e:
        print(f"unmet: {e}", file=sys.stderr)
        return 2
    rows, um = rep["rows"], rep["unmeasured"]
    print(render(rows, listed, s, um))
    bad = problems(rows, listed, s["deliverables"], unmeasured=um)
    for p in bad:
        print(f"UNMET LIST WRONG: {p}")
    print("unmet list: " + ("does not match the check (see above)" if bad else "matches the check"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
