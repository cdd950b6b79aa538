"""Current-mirror characterisation: copy/diode current ratio versus the copy's drain voltage.

In weak inversion an L = 2 um sg13_lv_nmos copy with its drain at 0.9 V carries
about 1.75x the current of its diode (drain-induced barrier lowering); the gm/ID
table, taken at one VDS, cannot show that. One deck per device: a diode of W_UM fed
by an ideal current per reference density, and one copy of the same W and L per
drain voltage. `.op` gives every ratio.

Regenerate the committed table:  python -m relosc.char.mirror_bench
"""
import argparse
import csv
import time
from pathlib import Path

from relosc.mirror import DEFAULT_CSV, HEADER
from relosc.sim import lib_lines, run_deck

L_UM = (0.5, 1.0, 2.0)
W_UM = 4.0
VDD_V = 1.2
DENSITIES_A_PER_UM = (2.5e-9, 5e-9, 10e-9, 20e-9, 40e-9, 80e-9)
VDS_V = (0.2, 0.35, 0.5, 0.65, 0.8, 1.0)


def build_deck(device: str, name: str) -> str:
    lines = [f"mirror bench {device}", lib_lines().rstrip(), f"Vdd vdd 0 {VDD_V}"]
    probes = []
    for il, l_um in enumerate(L_UM):
        for idn, dens in enumerate(DENSITIES_A_PER_UM):
            g = f"g{il}_{idn}"
            i_ref = dens * W_UM
            if device == "nmos":
                lines += [f"I{g} vdd {g} {i_ref:g}", f"X{g} {g} {g} 0 0 sg13_lv_nmos w={W_UM}u l={l_um}u"]
            else:
                lines += [f"I{g} {g} 0 {i_ref:g}", f"X{g} {g} {g} vdd vdd sg13_lv_pmos w={W_UM}u l={l_um}u"]
            for iv, vds in enumerate(VDS_V):
                dn = f"d{il}_{idn}_{iv}"
                if device == "nmos":
                    lines += [f"V{dn} {dn} 0 {vds}", f"X{dn} {dn} {g} 0 0 sg13_lv_nmos w={W_UM}u l={l_um}u"]
                else:
                    lines += [f"V{dn} {dn} 0 {VDD_V - vds}",
                              f"X{dn} {dn} {g} vdd vdd sg13_lv_pmos w={W_UM}u l={l_um}u"]
                probes.append(f"i(v{dn})")
    lines += [".control", "op", f"write {name}_data.raw " + " ".join(probes), ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(device: str, run_dir=None) -> list[dict]:
    name = f"mirror_{device}"
    res = run_deck(build_deck(device, name), name, run_dir=Path(run_dir) / name if run_dir else None)
    rows = []
    for il, l_um in enumerate(L_UM):
        for idn, dens in enumerate(DENSITIES_A_PER_UM):
            for iv, vds in enumerate(VDS_V):
                i_copy = abs(float(res[f"i(vd{il}_{idn}_{iv})"][0]))
                rows.append({"device": device, "l_um": l_um, "density_a_per_um": dens, "vds_v": vds,
                             "ratio": i_copy / (dens * W_UM)})
    return rows


def write_csv(rows: list[dict], path: Path) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh, lineterminator="\n")
        w.writerow(HEADER)
        for r in rows:
            w.writerow([r["device"]] + [f"{float(r[h]):.5g}" for h in HEADER[1:]])


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=DEFAULT_CSV)
    a = ap.parse_args(argv)
    t0 = time.perf_counter()
    rows = simulate("nmos") + simulate("pmos")
    write_csv(rows, a.out)
    print(f"wrote {len(rows)} rows to {a.out} in {time.perf_counter() - t0:.1f} s")


if __name__ == "__main__":
    main()
