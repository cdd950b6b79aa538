"""The specification table (spec/relosc.toml), read by benches, checker and datasheet."""
import tomllib
from pathlib import Path

SPEC_PATH = Path(__file__).resolve().parent.parent / "spec" / "relosc.toml"
BRIEF_ROWS = ("f_trimmed", "f_untrimmed", "drift", "supply_sens", "duty", "pulse_width", "power",
              "jitter", "startup", "area")
REQUIRED = ("id", "name", "brief", "quantity", "unit", "conditions")


class SpecError(ValueError):
    """The spec file is missing, unreadable or lacks a field."""


def _check_row(row: dict, path: Path) -> None:
    gone = [k for k in REQUIRED if k not in row]
    if gone:
        raise SpecError(f"{path}: row {row.get('id', '?')} lacks {', '.join(gone)}")
    if "min" not in row and "max" not in row:
        raise SpecError(f"{path}: row {row['id']} has neither min nor max")
    if "min" in row and "max" in row and row["min"] > row["max"]:
        raise SpecError(f"{path}: row {row['id']} has min {row['min']} > max {row['max']}")


def load(path: Path = SPEC_PATH) -> dict:
    """{row id: row dict}, in file order; checks every brief row is present."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: spec file not found") from None
    except tomllib.TOMLDecodeError as exc:
        raise SpecError(f"{path}: not valid TOML ({exc})") from None
    rows = data.get("row")
    if not rows:
        raise SpecError(f"{path}: no [[row]] entries")
    for row in rows:
        _check_row(row, path)
    table = {row["id"]: row for row in rows}
    lost = [r for r in BRIEF_ROWS if r not in table]
    if lost:
        raise SpecError(f"{path}: brief rows missing: {', '.join(lost)}")
    return table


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
