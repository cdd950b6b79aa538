"""The specification table (spec/relosc.toml), read by benches, checker, unmet list and datasheet.

Each row's conditions are data (`[row.where]`): the population of parts it holds over.
`[corners]` gives the kit sections and the temperature/supply points the sweeps sample,
`[checker]` the checker's population and CI's sample, `[[deliverable]]` what the request asks
to be built. A row's `brief` field is the request's figure, verbatim (printed beside the
specification's limit, labelled as the request's).
"""
import tomllib
from pathlib import Path

SPEC_PATH = Path(__file__).resolve().parent.parent / "spec" / "relosc.toml"
BRIEF_ROWS = ("f_trimmed", "f_untrimmed", "drift", "supply_sens", "duty", "pulse_width", "power",
              "jitter", "startup", "area")
REQUIRED = ("id", "name", "brief", "quantity", "unit")
WHERE_KEYS = ("mos", "res", "cap", "temp_c", "vdd_v", "code", "mc")
PART_KEYS = ("mos", "res", "cap", "temp_c", "vdd_v")
CODES = ("mid", "picked")


class SpecError(ValueError):
    """The spec file is missing, unreadable or lacks a field."""


def _read(path: Path) -> dict:
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: spec file not found") from None
    except tomllib.TOMLDecodeError as exc:
        raise SpecError(f"{path}: not valid TOML ({exc})") from None


def _check_row(row: dict, corners: dict, path: Path) -> None:
    gone = [k for k in REQUIRED if k not in row]
    if gone:
        raise SpecError(f"{path}: row {row.get('id', '?')} lacks {', '.join(gone)}")
    if "min" not in row and "max" not in row:
        raise SpecError(f"{path}: row {row['id']} has neither min nor max")
    if "min" in row and "max" in row and row["min"] > row["max"]:
        raise SpecError(f"{path}: row {row['id']} has min {row['min']} > max {row['max']}")
    if row.get("layout"):
        return
    w = row.get("where")
    if not isinstance(w, dict):
        raise SpecError(f"{path}: row {row['id']} has no [row.where] conditions")
    gone = [k for k in WHERE_KEYS if k not in w]
    if gone:
        raise SpecError(f"{path}: row {row['id']}: [row.where] lacks {', '.join(gone)}")
    for k in ("mos", "res", "cap"):
        if w[k] != "all" and (not isinstance(w[k], list) or not set(w[k]) <= set(corners[k])):
            raise SpecError(f"{path}: row {row['id']}: {k} = {w[k]!r} is not 'all' or a list of "
                            f"[corners] sections {corners[k]}")
    for k in ("temp_c", "vdd_v"):
        if not (isinstance(w[k], list) and len(w[k]) == 2 and w[k][0] <= w[k][1]):
            raise SpecError(f"{path}: row {row['id']}: {k} must be a range [lo, hi], got {w[k]!r}")
    if w["code"] not in CODES:
        raise SpecError(f"{path}: row {row['id']}: code must be one of {CODES}, got {w['code']!r}")


def _check_corners(corners, path: Path) -> None:
    if not isinstance(corners, dict):
        raise SpecError(f"{path}: no [corners] table")
    gone = [k for k in ("mos", "res", "cap", "temps_c", "vdds_v") if k not in corners]
    if gone:
        raise SpecError(f"{path}: [corners] lacks {', '.join(gone)}")


def load_all(path: Path = SPEC_PATH) -> dict:
    """The whole file, checked: {'meta', 'corners', 'checker', 'rows': {id: row}, 'deliverables'}."""
    path = Path(path)
    data = _read(path)
    rows = data.get("row")
    if not rows:
        raise SpecError(f"{path}: no [[row]] entries")
    corners = data.get("corners")
    _check_corners(corners, path)
    for row in rows:
        _check_row(row, corners, path)
    table = {row["id"]: row for row in rows}
    lost = [r for r in BRIEF_ROWS if r not in table]
    if lost:
        raise SpecError(f"{path}: brief rows missing: {', '.join(lost)}")
    checker = data.get("checker")
    if not isinstance(checker, dict) or "parts" not in checker:
        raise SpecError(f"{path}: no [checker] table with parts")
    for p in checker["parts"]:
        if set(p) != set(PART_KEYS) or any(p[k] not in corners[k] for k in ("mos", "res", "cap")):
            raise SpecError(f"{path}: [checker] part {p} needs exactly {PART_KEYS} with [corners] sections")
    for k in ("sample_parts", "sample_mc_seeds", "mc_seeds"):
        if not isinstance(checker.get(k), list) or not checker[k]:
            raise SpecError(f"{path}: [checker] needs a non-empty list {k}")
    for p in checker["sample_parts"]:
        if p not in checker["parts"]:
            raise SpecError(f"{path}: [checker] sample part {p} is not one of its parts")
    for k in checker["sample_mc_seeds"]:
        if k not in checker["mc_seeds"]:
            raise SpecError(f"{path}: [checker] sample Monte Carlo seed {k} is not one of its mc_seeds")
    return {"meta": data.get("meta", {}), "corners": corners, "checker": checker, "rows": table,
            "deliverables": data.get("deliverable", [])}


def load(path: Path = SPEC_PATH) -> dict:
    """{row id: row dict}, in file order; checks every brief row is present."""
    return load_all(path)["rows"]


def sections(row: dict, corners: dict, kind: str) -> list[str]:
    w = row["where"][kind]
    return list(corners[kind]) if w == "all" else list(w)


def in_population(row: dict, corners: dict, part) -> bool:
    """Whether a part (anything with mos, res, cap, temp_c, vdd_v and mc_seed) lies in the
    population the row's conditions name."""
    if row.get("layout"):
        return False
    w = row["where"]
    if part.mc_seed and not w["mc"]:
        return False
    return (part.mos in sections(row, corners, "mos") and part.res in sections(row, corners, "res")
            and part.cap in sections(row, corners, "cap")
            and w["temp_c"][0] <= part.temp_c <= w["temp_c"][1] and w["vdd_v"][0] <= part.vdd_v <= w["vdd_v"][1])


def population(row: dict, corners: dict) -> list[dict]:
    """The row's population at the sweep's points: one dict of PART_KEYS per part."""
    if row.get("layout"):
        return []
    w = row["where"]
    temps = [t for t in corners["temps_c"] if w["temp_c"][0] <= t <= w["temp_c"][1]]
    vdds = [v for v in corners["vdds_v"] if w["vdd_v"][0] <= v <= w["vdd_v"][1]]
    return [dict(mos=m, res=r, cap=c, temp_c=t, vdd_v=v)
            for m in sections(row, corners, "mos") for r in sections(row, corners, "res")
            for c in sections(row, corners, "cap") for t in temps for v in vdds]


def limit_text(row: dict) -> str:
    lo, hi = row.get("min"), row.get("max")
    if lo is not None and hi is not None:
        return f"{lo:g} .. {hi:g} {row['unit']}"
    return f">= {lo:g} {row['unit']}" if lo is not None else f"<= {hi:g} {row['unit']}"


def passes(row: dict, value: float) -> bool:
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def margin(row: dict, value: float) -> float:
    """Distance to the nearest limit, in the row's unit (negative = failing)."""
    return min(value - row.get("min", -float("inf")), row.get("max", float("inf")) - value)
