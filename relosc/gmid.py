"""Look-up of the gm/ID characterisation table (relosc/data/gmid_sg13_lv.csv).

The table is written by `python -m relosc.char.gmid_bench`. `point()` returns
the operating point of a device at a given length, temperature and gm/ID by
interpolating along the monotonic (falling) part of gm/ID versus VGS.
"""
import csv
import math
from pathlib import Path

import numpy as np

DEFAULT_CSV = Path(__file__).resolve().parent / "data" / "gmid_sg13_lv.csv"
HEADER = ("device,l_um,temp_c,vgs_v,vds_v,w_um,id_a,gm_s,gds_s,ft_hz,vth_v,"
          "gm_id,id_w_a_per_um,gm_gds").split(",")
NUMERIC = HEADER[1:]
L_TOL_M = 1e-9
_CACHE: dict = {}


def _parse_row(row: list[str], line_no: int, path: Path) -> tuple:
    if len(row) != len(HEADER):
        raise ValueError(f"{path}: line {line_no} has {len(row)} fields, expected {len(HEADER)}")
    if row[0] not in ("nmos", "pmos"):
        raise ValueError(f"{path}: line {line_no}: device {row[0]!r} is not nmos or pmos")
    try:
        values = [float(v) for v in row[1:]]
    except ValueError as exc:
        raise ValueError(f"{path}: line {line_no}: non-numeric value ({exc})") from None
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"{path}: line {line_no}: non-finite value")
    return (row[0], *values)


def _read_rows(path: Path) -> list[tuple]:
    if not path.is_file():
        raise ValueError(f"{path}: gm/ID table not found (run python -m relosc.char.gmid_bench)")
    with open(path, newline="") as fh:
        reader = csv.reader(fh)
        header = next(reader, None)
        if header != HEADER:
            raise ValueError(f"{path}: header is {header}, expected {','.join(HEADER)}")
        rows = [_parse_row(r, n, path) for n, r in enumerate(reader, start=2) if r]
    if not rows:
        raise ValueError(f"{path}: no data rows")
    return rows


def _group(rows: list[tuple], path: Path) -> dict:
    """{(device, l_um, temp_c): structured array sorted by vgs_v}."""
    dtype = [("device", "U4")] + [(h, "f8") for h in NUMERIC]
    arr = np.array(rows, dtype=dtype)
    table = {}
    for key in sorted({(r[0], r[1], r[2]) for r in rows}):
        sel = arr[(arr["device"] == key[0]) & (arr["l_um"] == key[1]) & (arr["temp_c"] == key[2])]
        if len(sel) < 3:
            raise ValueError(f"{path}: curve {key} has only {len(sel)} points")
        table[key] = np.sort(sel, order="vgs_v")
    return table


def load(path=DEFAULT_CSV) -> dict:
    """Table as {(device, l_um, temp_c): structured array}; cached per file version."""
    path = Path(path).resolve()
    stamp = (str(path), path.stat().st_mtime_ns if path.is_file() else None)
    if stamp not in _CACHE:
        _CACHE[stamp] = _group(_read_rows(path), path)
    return _CACHE[stamp]


def _check_device(table: dict, device: str) -> None:
    devices = sorted({k[0] for k in table})
    if device not in devices:
        raise ValueError(f"unknown device {device!r}; table has {devices}")


def lengths_um(device: str, path=DEFAULT_CSV) -> list[float]:
    """Sorted channel lengths (um) available for `device`."""
    table = load(path)
    _check_device(table, device)
    return sorted({k[1] for k in table if k[0] == device})


def _curve(table: dict, device: str, l_m: float, temp_c: float) -> np.ndarray:
    _check_device(table, device)
    avail_um = sorted({k[1] for k in table if k[0] == device})
    match = [l for l in avail_um if abs(l * 1e-6 - l_m) <= L_TOL_M]
    if not match:
        raise ValueError(f"L = {l_m:g} m not in table for {device}; available L (um): {avail_um}")
    temps = sorted({k[2] for k in table if k[0] == device and k[1] == match[0]})
    if temp_c not in temps:
        raise ValueError(f"temperature {temp_c} C not in table for {device}; available: {temps}")
    return table[(device, match[0], temp_c)]


def monotonic_part(curve: np.ndarray) -> np.ndarray:
    """Points from the gm/ID maximum on, as long as gm/ID keeps falling with VGS."""
    gm_id = curve["gm_id"]
    start = int(np.argmax(gm_id))
    stop = start + 1
    while stop < len(gm_id) and gm_id[stop] < gm_id[stop - 1]:
        stop += 1
    return curve[start:stop]


def _interp(x_new: float, x: np.ndarray, y: np.ndarray, log: bool = False) -> float:
    if log:
        return float(np.exp(np.interp(x_new, x, np.log(y))))
    return float(np.interp(x_new, x, y))


def point(device: str, l_m: float, gm_id: float, temp_c: float = 27.0, path=DEFAULT_CSV) -> dict:
    """Operating point at gm/ID (1/V) for length l_m (m) and temp_c (C).

    Returns vgs_v, id_w_a_per_m, gm_gds, ft_hz, vth_v, gm_id (magnitudes).
    """
    part = monotonic_part(_curve(load(path), device, l_m, float(temp_c)))
    x = part["gm_id"][::-1]  # ascending for np.interp
    lo, hi = float(x[0]), float(x[-1])
    if not lo <= gm_id <= hi:
        raise ValueError(f"gm/ID {gm_id} /V outside table range [{lo:.4g}, {hi:.4g}] /V "
                         f"for {device} L={l_m:g} m at {temp_c} C")
    rev = part[::-1]
    return {"vgs_v": _interp(gm_id, x, rev["vgs_v"]),
            "id_w_a_per_m": _interp(gm_id, x, rev["id_w_a_per_um"], log=True) * 1e6,
            "gm_gds": _interp(gm_id, x, rev["gm_gds"]),
            "ft_hz": _interp(gm_id, x, rev["ft_hz"], log=True),
            "vth_v": _interp(gm_id, x, rev["vth_v"]),
            "gm_id": float(gm_id)}


def vgs_at_density_v(device: str, l_m: float, id_w_a_per_m: float, temp_c: float = 27.0,
                     path=DEFAULT_CSV) -> float:
    """|VGS| at which the device carries id_w_a_per_m (A per m of width)."""
    c = _curve(load(path), device, l_m, float(temp_c))
    return float(np.interp(np.log(id_w_a_per_m * 1e-6), np.log(c["id_w_a_per_um"]), c["vgs_v"]))


def density_at_vgs_a_per_m(device: str, l_m: float, vgs_v: float, temp_c: float = 27.0,
                           path=DEFAULT_CSV) -> float:
    """Drain current per m of width at |VGS| = vgs_v."""
    c = _curve(load(path), device, l_m, float(temp_c))
    return _interp(vgs_v, c["vgs_v"], c["id_w_a_per_um"], log=True) * 1e6


def gm_id_at_density(device: str, l_m: float, id_w_a_per_m: float, temp_c: float = 27.0,
                     path=DEFAULT_CSV) -> float:
    """gm/ID (1/V) of a device carrying id_w_a_per_m (A per m of width)."""
    c = _curve(load(path), device, l_m, float(temp_c))
    return float(np.interp(np.log(id_w_a_per_m * 1e-6), np.log(c["id_w_a_per_um"]), c["gm_id"]))
