"""Look-up of the mirror table (relosc/data/mirror_sg13_lv.csv, from relosc.char.mirror_bench):
copy/diode current ratio of a same-size sg13_lv copy versus its drain voltage."""
import csv
import math
from pathlib import Path

import numpy as np

DEFAULT_CSV = Path(__file__).resolve().parent / "data" / "mirror_sg13_lv.csv"
HEADER = ["device", "l_um", "density_a_per_um", "vds_v", "ratio"]
_CACHE: dict = {}


def load(path: Path = DEFAULT_CSV) -> dict:
    """{(device, l_um): (densities, vds list, ratio[density, vds])}."""
    path = Path(path)
    if path not in _CACHE:
        if not path.is_file():
            raise ValueError(f"{path}: mirror table not found (run python -m relosc.char.mirror_bench)")
        rows: dict = {}
        with open(path, newline="") as fh:
            reader = csv.reader(fh)
            if next(reader, None) != HEADER:
                raise ValueError(f"{path}: header must be {','.join(HEADER)}")
            for n, r in enumerate(reader, start=2):
                try:
                    dev, l_um, dens, vds, ratio = r[0], *map(float, r[1:])
                except (ValueError, IndexError):
                    raise ValueError(f"{path}: line {n}: expected {len(HEADER)} fields, numbers after the device")
                if dev not in ("nmos", "pmos") or not all(map(math.isfinite, (l_um, dens, vds, ratio))):
                    raise ValueError(f"{path}: line {n}: bad row {r}")
                rows.setdefault((dev, l_um), []).append((dens, vds, ratio))
        table = {}
        for key, vals in rows.items():
            dens = sorted({v[0] for v in vals})
            vdss = sorted({v[1] for v in vals})
            grid = np.full((len(dens), len(vdss)), np.nan)
            for de, vd, ra in vals:
                grid[dens.index(de), vdss.index(vd)] = ra
            if np.isnan(grid).any():
                raise ValueError(f"{path}: {key} is not a full density x vds grid")
            table[key] = (np.log(dens), np.array(vdss), grid)
        _CACHE[path] = table
    return _CACHE[path]


def ratio(device: str, l_m: float, density_a_per_m: float, vds_v: float, path: Path = DEFAULT_CSV) -> float:
    """I(copy at vds_v)/I(diode) for a copy of the same W and L, diode at density_a_per_m."""
    table = load(path)
    key = (device, round(l_m * 1e6, 4))
    if key not in table:
        raise ValueError(f"mirror table has no {device} at L = {l_m*1e6:g} um (has {sorted(table)})")
    ld, vd, grid = table[key]
    x = float(np.clip(math.log(density_a_per_m * 1e-6), ld[0], ld[-1]))
    y = float(np.clip(vds_v, vd[0], vd[-1]))
    col = np.array([np.interp(x, ld, grid[:, j]) for j in range(len(vd))])
    return float(np.interp(y, vd, col))
