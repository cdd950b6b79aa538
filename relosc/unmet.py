"""The unmet list (`make unmet`, the last step of `make test`): every spec row not met at a
part of its population, and every deliverable of the request not built yet.

spec/unmet.toml holds the list; this module prints it in full beside what the last
`make spec` measured (build/spec_report.json) and fails both ways: on a row that fails at a
part the list does not hold (a regression) and on an entry that now passes or is built (a
stale list). The list is empty only when everything is built and met.

It trusts no verdict of the report: every row's verdict is recomputed from the report's
values and spec/relosc.toml's limits (a `passes` flag is never read); every row of the spec
must be in the report with exactly the parts of its population the checker plans (typical,
[checker]'s parts and Monte Carlo seeds); a report of another netlist is no measurement of
this design (a failure: run `make spec`); parts the report says were not measured on this
design are accepted only while a full report (docs/reports/) is in fact stale or missing.
"""
import json
import math
import sys
import tomllib
from pathlib import Path

from relosc import reports, spec

ROOT = Path(__file__).resolve().parent.parent
UNMET_PATH = ROOT / "spec" / "unmet.toml"
REPORT = ROOT / "build" / "spec_report.json"
REPORT_KEYS = ("rows", "unmeasured", "netlist_sha1")


class UnmetError(ValueError):
    """The unmet file or the spec report is missing or malformed."""


def load(path: Path = UNMET_PATH) -> dict:
    """{'rows': {(row id, part): entry}, 'items': {id: entry}, 'targets': [entry]}. A target is
    a benchmark figure an issue asked for (speed, wall time): printed with its best measured
    value; CI cannot hold it (tests do not time)."""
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
    """The spec report (rows, unmeasured, netlist_sha1), checked for its fields."""
    try:
        rep = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise UnmetError(f"{path}: no spec report: run `make spec` first") from None
    except (OSError, json.JSONDecodeError) as e:
        raise UnmetError(f"{path}: not a spec report ({e})") from None
    gone = [k for k in REPORT_KEYS if k not in rep] if isinstance(rep, dict) else list(REPORT_KEYS)
    if gone or not isinstance(rep["rows"], list):
        raise UnmetError(f"{path}: not a spec report (lacks {', '.join(gone) or 'a list of rows'})")
    return rep


def built(deliverable: dict, root: Path = ROOT) -> bool:
    """Every built_when entry exists: a path, or path::name (a `def name` in that file)."""
    for w in deliverable["built_when"]:
        path, _, name = w.partition("::")
        f = root / path
        if not f.is_file() or (name and f"def {name}(" not in f.read_text()):
            return False
    return True


def population(s: dict) -> dict:
    """{row id: the parts (part text) of its population the checker plans: typical, the
    [checker] parts, the Monte Carlo seeds}; layout rows: None."""
    from relosc.benches import common as cm
    ck = s["checker"]
    planned = [cm.TYP] + [cm.Cond(**p) for p in ck["parts"]] + [cm.Cond(mc_seed=k) for k in ck["mc_seeds"]]
    return {rid: None if row.get("layout") else
            {c.part() for c in planned if spec.in_population(row, s["corners"], c)}
            for rid, row in s["rows"].items()}


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def verdicts(rep: dict, s: dict, stale_reports: set) -> tuple[dict, set, list[str]]:
    """(failing {(row, part): value or message}, not measured {(row, part)}, problems) from the
    report's values and the spec's limits alone. A (row, part) the report calls not measured
    counts so only while a full report is stale (`stale_reports`); a row missing from the
    report, a planned part missing from a row, a part outside the row's population, are
    problems."""
    fails, skip, out = {}, set(), []
    claimed = {tuple(p) for p in rep["unmeasured"].get("pairs", [])}
    if claimed and not stale_reports:
        out.append(f"the report leaves {len(claimed)} (row, part) pair(s) not measured, but every full report "
                   f"is current: run `make spec`")
    skip = claimed if stale_reports else set()
    by_id = {r.get("id"): r for r in rep["rows"]}
    for rid, want in population(s).items():
        r = by_id.get(rid)
        if r is None:
            out.append(f"row {rid} is missing from the spec report")
            continue
        row = s["rows"][rid]
        parts = r.get("parts") or []
        got = {p.get("part") for p in parts}
        if want is not None:
            for part in sorted(want - got - {q for (i, q) in skip if i == rid}):
                out.append(f"row {rid}: its planned part {part} is missing from the spec report")
            for part in sorted(got - want):
                out.append(f"row {rid}: part {part} is not in its population")
        for p in parts:
            v = p.get("value")
            if not _number(v):
                fails[(rid, p.get("part"))] = p.get("message") or f"{v!r} is not a number"
            elif not spec.passes(row, v):
                fails[(rid, p.get("part"))] = v
        if not parts:
            key = (rid, "not measured")
            if stale_reports and want is not None:
                skip.add(key)
            else:
                fails[key] = r.get("note") or "not measured"
    return fails, skip, out


def problems(rep: dict, listed: dict, s: dict, root: Path = ROOT, stale_reports: set = frozenset(),
             netlist_sha1: str | None = None, char: tuple | None = None) -> list[str]:
    """What makes the list wrong: a report of another netlist, a report that lacks rows or
    planned parts, regressions, stale entries, unknown ids, missing documents. `char`
    (characterization_fails' answer) adds the figures the characterization reports hold
    outside their rows' limits."""
    out = []
    if netlist_sha1 is not None and rep["netlist_sha1"] != netlist_sha1:
        return [f"the spec report measured netlist {str(rep['netlist_sha1'])[:12]}, this design's is "
                f"{netlist_sha1[:12]}: no measurement of this design (run `make spec`)"]
    fails, skip, out = with_characterization(verdicts(rep, s, set(stale_reports)), listed, s, char)
    for key in sorted(fails.keys() - listed["rows"].keys()):
        out.append(f"regression: {key[0]} fails at {key[1]} ({fails[key]}), which spec/unmet.toml does not hold")
    for key in sorted(listed["rows"].keys() - fails.keys()):
        if key not in skip:
            out.append(f"stale: spec/unmet.toml holds {key[0]} at {key[1]}, which the check now meets or did not run")
    for e in listed["rows"].values():
        if "doc" in e and not (root / e["doc"]).is_file():
            out.append(f"missing document {e['doc']} for {e['id']}")
    known = {dl["id"]: dl for dl in s["deliverables"]}
    not_built = {i for i, dl in known.items() if not built(dl, root)}
    for i in sorted(not_built - listed["items"].keys()):
        out.append(f"regression: {i} ({known[i]['what']}) is not built and not on spec/unmet.toml")
    for i in sorted(listed["items"].keys() - known.keys()):
        out.append(f"unknown item {i} on spec/unmet.toml (not a [[deliverable]] of spec/relosc.toml)")
    for i in sorted((listed["items"].keys() & known.keys()) - not_built):
        out.append(f"stale: {i} is built ({', '.join(known[i]['built_when'])}) but still on spec/unmet.toml")
    return out


def _fig(v) -> str:
    return f"{v:.4g}" if _number(v) else str(v)


def render(rep: dict, listed: dict, s: dict, stale_reports: set = frozenset(), char: tuple | None = None) -> str:
    fails, skip, _ = with_characterization(verdicts(rep, s, set(stale_reports)), listed, s, char)
    lines = [f"UNMET LIST (spec/unmet.toml): {len(listed['rows'])} row entries, {len(listed['items'])} items not built, "
             f"{len(listed.get('targets', []))} targets not reached"]
    for (rid, part), e in listed["rows"].items():
        row = s["rows"].get(rid, {})
        now = (_fig(fails[(rid, part)]) if (rid, part) in fails else
               "not measured on this design" if (rid, part) in skip else "met")
        lines.append(f"  row {rid}: at {part}: best so far {_fig(e['best'])}, this run {now}; limit "
                     f"(spec/relosc.toml) {spec.limit_text(row) if row else '?'}; the request's figure: "
                     f"{row.get('brief', '?')}" + (f" ({e['note']})" if "note" in e else "")
                     + (f"; see {e['doc']}" if "doc" in e else ""))
    known = {dl["id"]: dl["what"] for dl in s["deliverables"]}
    for i in listed["items"]:
        lines.append(f"  not built: {i}: {known.get(i, '?')}")
    for t in listed.get("targets", []):
        lines.append(f"  target not reached: {t['id']}: {t['what']}: best {t['best']}, asked {t['limit']}")
    for r in rep["unmeasured"].get("reports", []):
        lines.append(f"  not measured on this design: the {r['report']} report's rows ({r['why']})")
    rest = sorted(skip - listed["rows"].keys())
    if rest:
        lines.append(f"  not measured on this design: {len(rest)} (row, part) pair(s): "
                     + "; ".join(f"{r} at {p}" for r, p in rest))
    return "\n".join(lines)


def stale_full_reports(netlist_sha1: str) -> set:
    """The full reports (docs/reports/) the spec check reads that did not measure this netlist."""
    return {name for name in ("spec-full", "jitter") if reports.status(name, netlist_sha1)[0] != "current"}


CHARACTERIZATION = ("corners", "mc-40")     # committed reports the rows are not judged on


def characterization_fails(s: dict, netlist_sha1: str, where: dict | None = None) -> tuple[dict, bool]:
    """({(row, part): value or message} of every figure a current characterization report
    (make corners, make mc) holds outside its row's limit, or not a number, at a part of the
    row's population; whether every characterization report is current). The rows are judged
    on the checker's population; these are figures not met all the same, so the list holds
    them. `where` {report name: path} reads other files (tests)."""
    from relosc.benches import common as cm
    fails, current = {}, True
    for name in CHARACTERIZATION:
        st, rep, _ = reports.status(name, netlist_sha1, (where or {}).get(name))
        if st != "current":
            current = False
            continue
        for text, figs in rep["parts"].items():
            c = cm.Cond.parse(text)
            for rid, row in s["rows"].items():
                if rid not in figs or not spec.in_population(row, s["corners"], c):
                    continue
                v = figs[rid]
                if not _number(v):
                    fails.setdefault((rid, c.part()), f"{v!r} is not a number ({name})")
                elif not spec.passes(row, v):
                    fails.setdefault((rid, c.part()), v)
    return fails, current


def with_characterization(judged: tuple, listed: dict, s: dict, char: tuple | None) -> tuple:
    """verdicts' (fails, skip, problems) with the characterization reports' figures not met
    added (a part the spec report judged keeps its verdict). While a characterization report
    is not current, a listed entry at a part outside the checker's population is not
    measured on this design (skipped), not stale."""
    fails, skip, out = judged
    if char is None:
        return fails, skip, out
    cfails, current = char
    pop = population(s)
    fails = {**{(rid, part): v for (rid, part), v in cfails.items()
                if pop.get(rid) is not None and part not in pop[rid]}, **fails}
    if not current:
        skip = skip | {(rid, part) for rid, part in listed["rows"]
                       if (rid, part) not in fails and pop.get(rid) is not None and part not in pop[rid]}
    return fails, skip, out


def stale_characterization(netlist_sha1: str) -> list[str]:
    """Why each characterization report (make corners, make mc) is not of this netlist."""
    out = []
    for name in CHARACTERIZATION:
        st, _, why = reports.status(name, netlist_sha1)
        if st != "current":
            out.append(why)
    return out


def main(argv=None) -> int:
    from relosc.benches import run
    from relosc.sizing import Design
    try:
        s = spec.load_all()
        listed = load()
        rep = load_report()
    except (UnmetError, spec.SpecError) as e:
        print(f"unmet: {e}", file=sys.stderr)
        return 2
    sha = run.netlist_sha1(Design())
    stale = stale_full_reports(sha)
    char = characterization_fails(s, sha)
    print(render(rep, listed, s, stale, char))
    for why in stale_characterization(sha):
        print(f"  not measured on this design (characterization): {why}")
    bad = problems(rep, listed, s, stale_reports=stale, netlist_sha1=sha, char=char)
    for p in bad:
        print(f"UNMET LIST WRONG: {p}")
    print("unmet list: " + ("does not match the check (see above)" if bad else "matches the check"))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
