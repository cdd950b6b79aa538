"""gm/ID characterisation bench for the SG13G2 low-voltage MOS devices.

One ngspice deck per device and temperature holds one transistor per channel
length, all sharing gate and drain; a single `dc` sweep of |VGS| gives every
operating point. PMOS: source and bulk at VDD, gate swept downward; all values
are reported as magnitudes.

Regenerate the committed table:  python -m relosc.char.gmid_bench
"""
import argparse
import csv
import math
import time
from pathlib import Path

import numpy as np

from relosc.gmid import DEFAULT_CSV, HEADER
from relosc.sim import lib_lines, run_deck

DEVICES = ("nmos", "pmos")
L_UM = (0.13, 0.5, 1.0, 2.0, 4.0)
TEMPS_C = (0.0, 27.0, 85.0)
W_UM = 5.0
VDD_V = 1.2
VDS_V = 0.6
VGS_START_V, VGS_STOP_V, VGS_STEP_V = 0.05, 1.2, 0.025
PARAMS = ("ids", "gm", "gds", "cgg", "vth")

def _model(device: str) -> str:
    return f"sg13_lv_{device}"


def _probe(device: str, idx: int, param: str) -> str:
    return f"@n.xm{idx}.n{_model(device)}[{param}]"


def _instance_lines(device: str, l_um_list) -> list[str]:
    """One transistor per length; gate g, drain d, source/bulk s."""
    return [f"xm{i} d g s s {_model(device)} w={W_UM}u l={l_um}u ng=1 m=1"
            for i, l_um in enumerate(l_um_list)]


def _source_lines(device: str) -> list[str]:
    if device == "nmos":
        return ["vs s 0 0", f"vd d 0 {VDS_V}", "vg g s 0"]
    return [f"vs s 0 {VDD_V}", f"vd d 0 {VDD_V - VDS_V}", "vg g s 0"]


def _sweep_line(device: str) -> str:
    sign = 1 if device == "nmos" else -1
    return f"dc vg {sign * VGS_START_V} {sign * VGS_STOP_V} {sign * VGS_STEP_V}"


def build_deck(device: str, temp_c: float, l_um_list, name: str) -> str:
    """Deck text: title line first, kit libraries, devices, control block."""
    probes = [_probe(device, i, p) for i in range(len(l_um_list)) for p in PARAMS]
    lines = [f"gm/ID bench {device} T={temp_c}C", lib_lines().rstrip(),
             f".temp {temp_c}", f".options temp={temp_c} tnom=27",
             *_source_lines(device), *_instance_lines(device, l_um_list),
             ".control", "save " + " ".join(probes), _sweep_line(device),
             f"write {name}_data.raw all", ".endc", ".end", ""]
    return "\n".join(lines)


def _vector(result: dict, probe: str) -> np.ndarray:
    """Find a probe among ngspice's names, which may wrap it in i(...) / v(...)."""
    key = probe.lower()
    for name, values in result.items():
        if name == key or name[2:-1] == key:
            return values
    raise KeyError(f"vector {probe} not in simulation output ({sorted(result)[:6]} ...)")


def _rows_for_length(device, temp_c, l_um, idx, result) -> list[dict]:
    vgs_v = np.abs(result["v(v-sweep)"])
    vals = {p: np.abs(_vector(result, _probe(device, idx, p))) for p in PARAMS}
    rows = []
    for k, vgs in enumerate(vgs_v):
        id_a, gm_s, gds_s = vals["ids"][k], vals["gm"][k], vals["gds"][k]
        rows.append({
            "device": device, "l_um": l_um, "temp_c": temp_c, "vgs_v": round(float(vgs), 4),
            "vds_v": VDS_V, "w_um": W_UM, "id_a": id_a, "gm_s": gm_s, "gds_s": gds_s,
            "ft_hz": gm_s / (2 * math.pi * vals["cgg"][k]), "vth_v": vals["vth"][k],
            "gm_id": gm_s / id_a, "id_w_a_per_um": id_a / W_UM, "gm_gds": gm_s / gds_s})
    return rows


def simulate(device: str, temp_c: float, l_um_list=L_UM, run_dir=None) -> list[dict]:
    """Run one deck (device, temperature, all lengths) and return table rows."""
    name = f"gmid_{device}_{int(round(temp_c))}c"
    deck = build_deck(device, temp_c, l_um_list, name)
    rdir = Path(run_dir) / name if run_dir else None
    result = run_deck(deck, name, run_dir=rdir)
    rows = []
    for idx, l_um in enumerate(l_um_list):
        rows += _rows_for_length(device, temp_c, l_um, idx, result)
    return rows


def characterise(devices=DEVICES, l_um_list=L_UM, temps_c=TEMPS_C, run_dir=None) -> list[dict]:
    rows = []
    for device in devices:
        for temp_c in temps_c:
            rows += simulate(device, temp_c, l_um_list, run_dir)
    return rows


def quick_rows(run_dir=None) -> list[dict]:
    """Small subset for tests: nmos and pmos at L = 1 um, 27 C."""
    return characterise(DEVICES, (1.0,), (27.0,), run_dir)


def _fmt(value) -> str:
    if isinstance(value, str):
        return value
    return f"{float(value):.5g}"


def write_csv(rows: list[dict], path: Path) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as fh:
        writer = csv.writer(fh, lineterminator="\n")
        writer.writerow(HEADER)
        for row in rows:
            writer.writerow([_fmt(row[h]) for h in HEADER])


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=DEFAULT_CSV, help="CSV to write")
    ap.add_argument("--quick", action="store_true", help="nmos+pmos, L=1 um, 27 C only")
    args = ap.parse_args(argv)
    t0_s = time.perf_counter()
    rows = quick_rows() if args.quick else characterise()
    write_csv(rows, args.out)
    print(f"wrote {len(rows)} rows to {args.out} in {time.perf_counter() - t0_s:.1f} s")


if __name__ == "__main__":
    main()
