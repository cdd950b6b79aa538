"""Post-extraction benches of the spine cells (`make pex`): the op-amp and R laid out,
extracted with kpex (R and C, MIM kept as devices) and simulated in place of their
schematics, each figure beside its schematic value:
  - PHI2 settling (relosc.benches.settling) with the extracted op-amp: the design check
    t_settle_us (it must end within the shortest pulse);
  - the op-amp's PHI1 operating point (relosc.benches.opamp_dc): the input error holding
    OUT at the ramp's bottom, middle and top while it sinks Iref; the extraction must not
    move it (MAX_ERR_SHIFT_V), and OUT must reach both ends of the ramp;
  - R (relosc.benches.rref_dc): extracted within R_TOL of the designed R.
Writes build/pex/post_pex.json and the parasitics table docs/signoff/pex.md; exit 1 when a
gate fails. `--settling` extracts the op-amp alone and runs its settling bench only
(build/pex/settling.json, exit 1 when it fails the gate).
"""
import argparse
import json
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from relosc import reports, sizing
from relosc.benches import common as cm
from relosc.benches import opamp_dc, report, rref_dc, settling
from relosc.layout import common as lc
from relosc.signoff import flow, pex
from relosc.sizing import Design

OUT = pex.OUT
DOC = Path(__file__).resolve().parents[2] / "docs" / "signoff" / "pex.md"
R_TOL = 0.01                 # extracted R within 1 % of the designed R
MAX_ERR_SHIFT_V = 0.1e-3     # extraction moves the op-amp's input error by less than 0.1 mV
LEVELS = ("bottom", "middle", "top")
T_SETTLE_MAX_US = report.DESIGN_CHECKS["t_settle_us"][1]


def extract_all(d: Design, cells: tuple = ("opamp", "rref")) -> dict:
    """Layouts (from the generators) and their extractions: {cell: extracted netlist}."""
    nets = {}
    for cell in cells:
        gds, cdl = flow.build(cell, d, lc.BUILD)
        nets[cell] = pex.extract(cell, gds, cdl, OUT)
    return nets


def o1_cap_f(net: Path, d: Design) -> dict:
    """Extracted wiring capacitance of X (inm), OUT and o1 (the net on the stage-2 pmos's gate)."""
    o = sizing.devices(d)["opamp"]
    o1 = pex.device_net(net, "sg13_lv_pmos", o["mo"]["w"], o["mo"]["l"], 1)
    c = pex.wiring_cap_f(net, ["inm", "out", o1])
    return {"X (inm)": c["inm"], "OUT": c["out"], "o1": c[o1]}


def _job(args):
    kind, sub, level = args
    d, c = Design(), cm.TYP
    try:
        if kind == "settling":
            return settling.t_settle_s(d, c, amp=sub)
        if kind == "input_error":
            return opamp_dc.input_error_v(d, c, level, amp=sub)
        return rref_dc.r_ohm(d, c, sub=sub)
    except (cm.MeasureError, RuntimeError) as e:
        return f"FAILED: {e}"


def measure(d: Design = Design(), jobs: int | None = None) -> dict:
    t0 = time.time()
    nets = extract_all(d)
    amp, r_sub = (pex.for_bench(nets[c], c) for c in ("opamp", "rref"))
    jobs_ = {"t_settle_sch": ("settling", None, None), "t_settle_pex": ("settling", amp, None),
             "r_sch": ("r", None, None), "r_pex": ("r", r_sub, None)}
    jobs_.update({f"err_{lv}_{k}": ("input_error", a, lv) for lv in LEVELS for k, a in (("sch", None), ("pex", amp))})
    with ProcessPoolExecutor(max_workers=jobs or cm.n_jobs()) as ex:
        res = dict(zip(jobs_, ex.map(_job, jobs_.values())))
    return {"raw": res, "caps_f": {"opamp": o1_cap_f(nets["opamp"], d)}, "r_design_ohm": d.r_ohm,
            "wall_s": time.time() - t0, "netlists": {k: str(v) for k, v in nets.items()}}


def settling_gate(t_s) -> tuple[bool, str]:
    """(passes, text) of PHI2 settling with an extracted op-amp: within T_SETTLE_MAX_US."""
    return (isinstance(t_s, float) and t_s * 1e6 <= T_SETTLE_MAX_US,
            f"PHI2 settling, extracted op-amp: {_f(t_s, 1e6)} us (limit {T_SETTLE_MAX_US:g} us)")


def measure_settling(d: Design = Design()) -> dict:
    """The op-amp alone: laid out, extracted and its PHI2 settling simulated (one simulation,
    in this process): {'t_settle_pex', 'caps_f', 'gate', 'netlist'}."""
    net = extract_all(d, ("opamp",))["opamp"]
    t = _job(("settling", pex.for_bench(net, "opamp"), None))
    ok, text = settling_gate(t)
    return {"t_settle_pex": t, "caps_f": o1_cap_f(net, d), "gate": {"pass": ok, "text": text}, "netlist": str(net)}


def _f(x, scale=1.0, fmt=".4g"):
    return format(x * scale, fmt) if isinstance(x, float) else str(x)


def gates(m: dict) -> dict:
    """{gate: (passes, text)}: the extracted cells meet what the schematic met."""
    r = m["raw"]
    out = {}
    ts = r["t_settle_pex"]
    out["t_settle_pex"] = (settling_gate(ts)[0],
                           f"PHI2 settling, extracted op-amp: {_f(ts, 1e6)} us (schematic {_f(r['t_settle_sch'], 1e6)} "
                           f"us; limit {T_SETTLE_MAX_US:g} us)")
    rp = r["r_pex"]
    ok = isinstance(rp, float) and abs(rp / m["r_design_ohm"] - 1.0) <= R_TOL
    out["r_pex"] = (ok, f"R extracted {_f(rp, 1e-6)} MOhm against designed {m['r_design_ohm'] * 1e-6:g} MOhm "
                        f"(+-{100 * R_TOL:g} %); schematic {_f(r['r_sch'], 1e-6)} MOhm")
    for lv in LEVELS:
        a, b = r[f"err_{lv}_sch"], r[f"err_{lv}_pex"]
        ok = isinstance(a, float) and isinstance(b, float) and abs(b - a) <= MAX_ERR_SHIFT_V
        out[f"input_error_{lv}"] = (ok, f"op-amp input error holding OUT at the ramp's {lv}: extracted {_f(b, 1e3)} mV, "
                                        f"schematic {_f(a, 1e3)} mV (shift <= {MAX_ERR_SHIFT_V * 1e3:g} mV)")
    return out


def report_md(m: dict) -> str:
    r, c = m["raw"], m["caps_f"]
    lines = ["# Post-extraction figures of the spine cells (generated by `make pex`)", "",
             reports.made_by("make pex"), "",
             "The op-amp and R laid out (`relosc/layout/`), extracted by klayout-pex (2.5D engine, R and C, MIM",
             "caps kept as devices, TICER reduction at 1 ps) and simulated in place of their schematics",
             "(`relosc/benches/post_pex.py`). tt, 27 C, 1.2 V.", "",
             "| figure | schematic | extracted | change |", "|---|---|---|---|"]

    def row(name, a, b, scale, unit):
        ch = f"{100 * (b / a - 1):+.2f} %" if isinstance(a, float) and isinstance(b, float) else "-"
        lines.append(f"| {name} ({unit}) | {_f(a, scale)} | {_f(b, scale)} | {ch} |")

    row("PHI2 settling to 1e-3", r["t_settle_sch"], r["t_settle_pex"], 1e6, "us")
    for lv in LEVELS:
        row(f"op-amp input error, OUT at the ramp's {lv}", r[f"err_{lv}_sch"], r[f"err_{lv}_pex"], 1e3, "mV")
    row("R (VDD to X)", r["r_sch"], r["r_pex"], 1e-6, "MOhm")
    lines += ["", "The schematic's MOS junctions are the kit model's estimate from w and ng (as = ad = 0 in the",
              "netlist); the extracted fingers carry their drawn areas and perimeters, and the extracted nets",
              "their wiring capacitance (below): both move the settling time.", "",
              f"Designed R {m['r_design_ohm'] * 1e-6:g} MOhm; the kit's rppd model gives the schematic chain "
                  f"{_f(r['r_sch'], 1e-6)} MOhm ({_f(r['r_sch'] / m['r_design_ohm'] - 1, 100, '+.2f')} %).", "",
              "Extracted wiring capacitance of the op-amp's nets (to every other net, kpex):", "",
              "| net | wiring capacitance (fF) |", "|---|---|"]
    for net in c["opamp"]:
        lines.append(f"| {net} | {c['opamp'][net] * 1e15:.1f} |")
    lines += ["", "C2's plate is in the timing core, not laid out yet (issue 18).", "", "Gates:", ""]
    lines += [f"- {'pass' if ok else 'FAIL'}: {text}" for ok, text in gates(m).values()]
    return "\n".join(lines) + "\n"


def save(m: dict, d: Design = Design()) -> Path:
    """build/pex/post_pex.json with the gates and the netlist it was measured on (the spec
    check carries it into its report as the extracted column)."""
    from relosc.benches import run
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "post_pex.json"
    g = {k: {"pass": ok, "text": text} for k, (ok, text) in gates(m).items()}
    path.write_text(json.dumps({**m, "gates": g, "netlist_sha1": run.netlist_sha1(d)}, indent=1, default=str))
    return path


def main(argv=None) -> int:
    """Extract, measure, write DOC; an extraction or bench that cannot run writes DOC too,
    with the reason, and fails. With --settling: the op-amp's settling alone, to
    build/pex/settling.json (DOC untouched)."""
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--settling", action="store_true",
                    help="extract the op-amp only and run its PHI2 settling bench -> build/pex/settling.json")
    a = ap.parse_args(argv)
    if a.settling:
        m = measure_settling()
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / "settling.json").write_text(json.dumps(m, indent=1, default=str))
        print(f"{'pass' if m['gate']['pass'] else 'FAIL'}: {m['gate']['text']}; o1 wiring capacitance "
              f"{m['caps_f']['o1'] * 1e15:.1f} fF")
        return 0 if m["gate"]["pass"] else 1
    DOC.parent.mkdir(parents=True, exist_ok=True)
    try:
        m = measure()
    except Exception as e:   # noqa: BLE001: any failure is written down, named, and fails
        DOC.write_text(f"# Post-extraction figures of the spine cells (generated by `make pex`)\n\nFAILED RUN: {type(e).__name__}: {e}\n")
        print(DOC.read_text())
        return 1
    save(m)
    DOC.write_text(report_md(m))
    print(DOC.read_text())
    return 0 if all(ok for ok, _ in gates(m).values()) else 1


if __name__ == "__main__":
    sys.exit(main())
