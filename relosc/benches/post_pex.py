"""Post-extraction benches of the spine cells (`make pex`): the op-amp and R laid out,
extracted with kpex (R and C, MIM kept as devices) and simulated in place of their
schematics, each figure beside its schematic value:
  - PHI2 settling (relosc.benches.settling) with the extracted op-amp: the design check
    t_settle_us (it must end within the shortest pulse);
  - the op-amp's PHI1 operating point (relosc.benches.opamp_dc): the input error holding
    OUT at the ramp's bottom, middle and top while it sinks Iref; the extraction must not
    move it (MAX_ERR_SHIFT_V), and OUT must reach both ends of the ramp;
  - R (relosc.benches.rref_dc): extracted within R_TOL of the designed R.
A planted parasitic (the op-amp's o1 route drawn long and wide, a layout generator
parameter) must fail the settling gate. Writes build/pex/post_pex.json and the parasitics
table docs/signoff/pex.md; exit 1 when a gate fails.
"""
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
O1_ROUTE_UM = 800.0          # the planted parasitic: o1's route 800 um long, 10 um wide
LEVELS = ("bottom", "middle", "top")
T_SETTLE_MAX_US = report.DESIGN_CHECKS["t_settle_us"][1]


def extract_all(d: Design) -> dict:
    """Layouts and extractions: op-amp, R, and the op-amp with the planted o1 route."""
    nets = {}
    for key, cell, faults in (("opamp", "opamp", {}), ("rref", "rref", {}),
                              ("opamp_o1route", "opamp", {"o1_route_um": O1_ROUTE_UM})):
        gds, cdl = flow.build(cell, d, lc.BUILD, tag="" if not faults else key.split("_", 1)[1], **faults)
        nets[key] = pex.extract(cell, gds, cdl, OUT, tag="" if not faults else key.split("_", 1)[1])
    return nets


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
    amp, r_sub, amp_bad = (pex.for_bench(nets[k], c) for k, c in
                           (("opamp", "opamp"), ("rref", "rref"), ("opamp_o1route", "opamp")))
    jobs_ = {"t_settle_sch": ("settling", None, None), "t_settle_pex": ("settling", amp, None),
             "t_settle_o1route": ("settling", amp_bad, None), "r_sch": ("r", None, None), "r_pex": ("r", r_sub, None)}
    jobs_.update({f"err_{lv}_{k}": ("input_error", a, lv) for lv in LEVELS for k, a in (("sch", None), ("pex", amp))})
    with ProcessPoolExecutor(max_workers=jobs or cm.n_jobs()) as ex:
        res = dict(zip(jobs_, ex.map(_job, jobs_.values())))
    o = sizing.devices(d)["opamp"]
    caps = {}
    for key in ("opamp", "opamp_o1route"):
        o1 = pex.device_net(nets[key], "sg13_lv_pmos", o["mo"]["w"], o["mo"]["l"], 1)
        c = pex.wiring_cap_f(nets[key], ["inm", "out", o1])
        caps[key] = {"X (inm)": c["inm"], "OUT": c["out"], "o1": c[o1]}
    return {"raw": res, "caps_f": caps, "r_design_ohm": d.r_ohm, "wall_s": time.time() - t0,
            "netlists": {k: str(v) for k, v in nets.items()}}


def _f(x, scale=1.0, fmt=".4g"):
    return format(x * scale, fmt) if isinstance(x, float) else str(x)


def gates(m: dict) -> dict:
    """{gate: (passes, text)}: the extracted cells meet what the schematic met; the planted
    parasitic fails settling."""
    r = m["raw"]
    out = {}
    ts, tb = r["t_settle_pex"], r["t_settle_o1route"]
    out["t_settle_pex"] = (isinstance(ts, float) and ts * 1e6 <= T_SETTLE_MAX_US,
                           f"PHI2 settling, extracted op-amp: {_f(ts, 1e6)} us (schematic {_f(r['t_settle_sch'], 1e6)} "
                           f"us; limit {T_SETTLE_MAX_US:g} us)")
    out["planted_o1_route_fails"] = (not (isinstance(tb, float) and tb * 1e6 <= T_SETTLE_MAX_US),
                                     f"planted o1 route ({O1_ROUTE_UM:g} um): settling {_f(tb, 1e6)} us, must exceed "
                                     f"{T_SETTLE_MAX_US:g} us")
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
              "netlist); the extracted fingers carry their drawn areas and perimeters: that, more than the",
              "wiring, moves the settling time.", "",
              f"Designed R {m['r_design_ohm'] * 1e-6:g} MOhm; the kit's rppd model gives the schematic chain "
                  f"{_f(r['r_sch'], 1e-6)} MOhm ({_f(r['r_sch'] / m['r_design_ohm'] - 1, 100, '+.2f')} %).", "",
              "Extracted wiring capacitance of the op-amp's nets (to every other net, kpex):", "",
              "| net | good layout (fF) | planted o1 route (fF) |", "|---|---|---|"]
    for net in c["opamp"]:
        lines.append(f"| {net} | {c['opamp'][net] * 1e15:.1f} | {c['opamp_o1route'][net] * 1e15:.1f} |")
    lines += ["", f"C2's plate is in the timing core, not laid out yet (issue 18). With the planted route "
                  f"({O1_ROUTE_UM:g} um of 10 um Metal2 between vss plates on o1) PHI2 settling is "
                  f"{_f(r['t_settle_o1route'], 1e6)} us against the {T_SETTLE_MAX_US:g} us limit.", "",
              "Gates:", ""]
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
    with the reason, and fails."""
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
