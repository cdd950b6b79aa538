"""What the supply sensitivity is made of (`make supply-terms`): a diagnostic for the
design, not a spec figure.

While OUT ramps, stage 1 must feed Cc*dVout/dt = Cc*Iref/C1 into the Miller cap, so X sits
Cc*Iref/(C1*gm1) above VCM (about 16 mV, 3.5 % of VDD - VCM: the series term R_ramp of the
period model). gm1 is set by the PHI1 tail, a bias mirror whose current rises with VDD (the
beta multiplier and the copy's drain voltage VCM - VGS both do): R_ramp falls as VDD rises,
and f rises with it. How much of the measured sensitivity is this term shows when the tail
is changed and nothing else: the sizing re-derives C2 (the period model holds R_ramp), the
benches measure S at typical and on a few Monte Carlo parts.

At PHI2's edges the op-amp changes its bias (tail 40 nA <-> 1 uA) and X steps; through the
input pair's gate capacitance VCM is kicked by a few mV and recovers through the diode
divider. Its diodes sit at VSG = VDD/5 in weak inversion, so their current, and the speed
of that recovery, changes several times over 1.08 .. 1.32 V: what is left of the kick when
C2 is sampled at the end of PHI2 depends on VDD. The second sweep changes VCM's decoupling.

The third table takes the block apart: the bias generator, the VCM/VTH divider and the
op-amp's PHI1 tail are replaced, in the bench's copy of the netlist only, by ideal sources
of their nominal values (currents that do not move with VDD; VCM = k_cm*VDD exactly), one
set at a time; what S moves by is that part's share.

The last table is the period's charge budget, T = C2*VX(end of PHI2)*R/mean(VDD - VX).
Wherever X sits above k_cm*VDD charge is missing from Iref*T: the time integral of
X - k_cm*VDD over PHI2, the first 2 us of PHI1 (the op-amp leaving its fast bias) and the rest
of the ramp, as a share of (1 - k_cm)*VDD*T; and C2 takes X - k_cm*VDD more than C2*k_cm*VDD
when PHI2 ends, a share of k_cm*VDD. Each share lengthens the period by itself, at 1.08 and
1.32 V: a share that changes with VDD moves f by that change, -(change)/0.24 V of supply
sensitivity.

Writes docs/supply-terms.md.
"""
import argparse
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
import numpy as np

from relosc import reports, sizing
from relosc.benches import common as cm
from relosc.benches import supply, sweep
from relosc.blocks.top import _join_continuations
from relosc.sizing import Design

SEEDS = (0, 1, 2)
# (Design field, values, unit scale, label); the first value of each is the design's own
SWEEPS = (("i_tail_phi1_a", (40e-9, 60e-9, 80e-9), 1e9, "PHI1 tail (nA)", SEEDS),
          ("c_vcm_f", (1e-12, 0.25e-12, 4e-12), 1e12, "VCM decoupling (pF)", (0,)))
DOC = cm.BUILD.parent / "docs" / "supply-terms.md"
IDEAL = {"bias": "bias generator", "vcm": "VCM/VTH divider", "tail": "PHI1 tail"}
SUBSTITUTIONS = (("bias",), ("vcm",), ("bias", "vcm"), ("bias", "vcm", "tail"))
# the bias generator's diodes that stay, fed by ideal currents (I_b multiples) where a source
# is named (a stacked diode is fed through the cascode diode above it): the rest of the
# generator (the beta multiplier's other branch, its start-up, the mirrors) goes
KEEP_BIAS = {"xmn1": None, "xmnc1": ("vdd", "ncas", 1.0), "xmp2": ("pbias", "vss", 1.0),
             "xmn_n2": ("vdd", "nbias2", sizing.I_NBIAS2_A_FRAC),
             "xmnc_n2b": None, "xmnc_n2": ("vdd", "ncas2", 1.0 / sizing.NC2_SHARE),
             "xmp_pc": ("pbc", "vss", 1.0 / sizing.PBC_SHARE), "xrb0": ("vdd", "vrb", 1.0)}


def tasks() -> list[tuple]:
    """(field, value, Design, Cond) of every simulation; a design point shared by two sweeps
    (the nominal Design) is simulated once."""
    out = []
    for field, values, _, _, seeds in SWEEPS:
        out += [(field, v, replace(Design(), **{field: v}), cm.Cond(mc_seed=s)) for v in values for s in seeds]
    return out


def measure(jobs: int | None = None) -> dict:
    """{(field, value, seed): (S in %/V, f(1.08 V) after/before the steps - 1 in %) or 'FAILED: ...'}."""
    todo = {}
    for field, v, d, c in tasks():
        todo.setdefault((d, c), []).append((field, v, c.mc_seed))
    for d, _ in todo:
        cm.netlist_path(d)      # written once, before the workers read them
    out = {}
    jobs_ = [(d, "supply", c, "short", None) for d, c in todo]
    with ProcessPoolExecutor(jobs or cm.n_jobs()) as ex:
        ideal = {parts: ex.submit(ideal_sens, parts) for parts in SUBSTITUTIONS}
        budgets = {v: ex.submit(budget, v) for v in BUDGET_VDD_V}
        for (d, _, c, _, _), (_, _, raw, wall) in zip(jobs_, ex.map(sweep._task, jobs_)):
            if isinstance(raw, str):
                val = raw
            else:
                f = raw["supply_freqs_hz"]
                val = (supply.sens_pct_per_v(f, d.divide * d.f_out_hz), 100.0 * (f[2] / f[0] - 1.0))
            for key in todo[(d, c)]:
                out[key] = val
            print(f"  {todo[(d, c)][0][:2]}, {c}: {val} ({wall:.0f} s)", flush=True)
        for parts, fut in ideal.items():
            out[("ideal", parts)] = fut.result()
            print(f"  ideal {parts}: {out[('ideal', parts)]}", flush=True)
        for v, fut in budgets.items():
            out[("budget", v)] = fut.result()
            print(f"  charge budget at {v} V: {out[('budget', v)]}", flush=True)
    return out


BUDGET_VDD_V = (1.08, 1.32)
BUDGET_AFTER_S = 2e-6
BUDGET_PARTS = ("Iref: PHI2", "Iref: first 2 us of PHI1", "Iref: rest of the ramp", "C2: X when PHI2 ends")


def budget_shares(w: dict, d: Design, vdd_v: float) -> list[float]:
    """Shares (%) of BUDGET_PARTS, mean of the two core periods of the first CLK50 period after
    start-up (vectors: time, v(xdut.phi2), v(xdut.x))."""
    t, x, p2 = w["time"], w["v(xdut.x)"] - d.k_cm * vdd_v, w["v(xdut.phi2)"]
    up = cm.edges_after(t, p2, vdd_v / 2, cm.T_SETTLE_S, True, 3, "PHI2")
    dn = cm.crossings_s(t, p2, vdd_v / 2, rising=False)
    shares = []
    for t0, t1 in zip(up[:2], up[1:3]):
        te = dn[dn > t0][0]
        bounds = (t0, te, te + BUDGET_AFTER_S, t1)
        shares.append([np.trapezoid(x[(t >= a) & (t <= b)], t[(t >= a) & (t <= b)]) / ((1 - d.k_cm) * vdd_v * (t1 - t0))
                       * 100.0 for a, b in zip(bounds[:-1], bounds[1:])]
                      + [float(np.interp(te - 5e-9, t, x)) / (d.k_cm * vdd_v) * 100.0])
    return [float(v) for v in np.mean(shares, axis=0)]


def budget(vdd_v: float):
    """budget_shares of the design at typical and vdd_v, or 'FAILED: ...'."""
    d, c = Design(), replace(cm.TYP, vdd_v=vdd_v)
    t_stop = cm.T_SETTLE_S + 2.6 / (d.divide * d.f_out_hz)   # three PHI2 edges after start-up
    deck = cm.deck(f"relosc charge budget, {c}", d, c, f"pwl(0 0 10u {vdd_v})", f"tran 50n {t_stop:g}",
                   ["v(xdut.phi2)", "v(xdut.x)"], "budget")
    try:
        return budget_shares(cm.run(deck, "budget"), d, vdd_v)
    except (cm.MeasureError, RuntimeError) as e:
        return f"FAILED: {e}"


def _subckt_span(lines: list[str], name: str) -> tuple[int, int]:
    i0 = next(i for i, ln in enumerate(lines) if ln.lower().startswith(f".subckt {name} "))
    return i0, next(i for i in range(i0, len(lines)) if lines[i].lower().startswith(".ends"))


def ideal_netlist_text(d: Design, parts: tuple[str, ...]) -> str:
    """The design's SPICE netlist with `parts` (keys of IDEAL) replaced by ideal sources."""
    lines = _join_continuations(cm.netlist_path(d).read_text())
    if "bias" in parts:
        i0, i1 = _subckt_span(lines, "bias")
        body = [ln for ln in lines[i0 + 1:i1] if ln.split() and (ln.split()[0] in KEEP_BIAS or ln.startswith("xrb"))]
        src = [f"Iid_{k} {v[0]} {v[1]} {d.i_bias_a * v[2]:.6g}" for k, v in KEEP_BIAS.items() if v]
        lines = lines[:i0 + 1] + body + src + lines[i1:]
    if "vcm" in parts:
        i0, i1 = _subckt_span(lines, "divider")
        lines = lines[:i0 + 1] + [f"Eid_vcm vcm vss vdd vss {d.k_cm:g}", f"Eid_vth vth vss vdd vss {d.k_th:g}"] + lines[i1:]
    if "tail" in parts:
        i0, i1 = _subckt_span(lines, "opamp")
        # the cascoded PHI1 tail (mtc1 on ncas over mt1 on nbias) becomes one ideal source
        k = next(i for i in range(i0, i1) if lines[i].startswith("xmtc1 "))
        k1 = next(i for i in range(i0, i1) if lines[i].startswith("xmt1 "))
        if lines[k].split()[1:4] != ["tail", "ncas", "tc1"] or lines[k1].split()[1:4] != ["tc1", "nbias", "vss"]:
            raise ValueError(f"opamp: xmtc1/xmt1 are not the PHI1 tail (tail, ncas, tc1 / tc1, nbias, vss): "
                             f"{lines[k]} / {lines[k1]}")
        lines[k] = f"Iid_tail tail vss {d.i_tail_phi1_a:.6g}"
        del lines[k1]
    return "\n".join(lines) + "\n"


def ideal_sens(parts: tuple[str, ...], form: str = "short"):
    """S (%/V) and the 1.08 V repeatability of the typical part with `parts` ideal."""
    d, c = Design(), cm.TYP
    net = cm.BUILD / "supply_terms" / f"ideal-{'-'.join(parts)}.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(ideal_netlist_text(d, parts))
    deck = supply.supply_deck(d, c, form).replace(str(cm.netlist_path(d)), str(net))
    try:
        wv = cm.run(deck, "supply")
        f = supply.freqs_hz(wv, d, c, supply.TRIES[form][0])
    except (cm.MeasureError, RuntimeError) as e:
        return f"FAILED: {e}"
    return supply.sens_pct_per_v(f, d.divide * d.f_out_hz), 100.0 * (f[2] / f[0] - 1.0)


def _cell(v) -> str:
    return v if isinstance(v, str) else f"{v[0]:+.3f} ({v[1]:+.4f})"


def report_md(res: dict, wall_s: float) -> str:
    lines = ["# What the supply sensitivity is made of (generated by `make supply-terms`)", "",
             reports.made_by("make supply-terms"), ""]
    lines += [para.replace("\n", " ") + "\n" for para in __doc__.split("\n\n")[1:5]]
    lines += ["Supply sensitivity in %/V from the supply-step bench (short form, tt, 27 C); in brackets",
              "f at 1.08 V after the steps against before them, in % (VCM not yet settled when it is not 0).", ""]
    for field, values, scale, label, seeds in SWEEPS:
        lines += [f"| {label} | " + " | ".join("typical" if s == 0 else f"MC seed {s}" for s in seeds) + " |",
                  "|" + "---|" * (len(seeds) + 1)]
        for v in values:
            mark = " (design)" if v == getattr(Design(), field) else ""
            lines.append(f"| {v * scale:g}{mark} | " + " | ".join(_cell(res[(field, v, s)]) for s in seeds) + " |")
        lines.append("")
    lines += ["| ideal (bench-only what-if, typical) | S (%/V) | share of the real part |", "|---|---|---|",
              f"| none (the design) | {_cell(res[('i_tail_phi1_a', SWEEPS[0][1][0], 0)])} | |"]
    s0 = res[("i_tail_phi1_a", SWEEPS[0][1][0], 0)]
    for parts in SUBSTITUTIONS:
        v = res[("ideal", parts)]
        share = "" if isinstance(v, str) or isinstance(s0, str) else f"{s0[0] - v[0]:+.3f}"
        lines.append(f"| {' + '.join(IDEAL[p] for p in parts)} | {_cell(v)} | {share} |")
    lines += ["", "| part of the core period (typical) | " + " | ".join(f"missing at {v} V (%)" for v in BUDGET_VDD_V)
              + " | supply sensitivity from it (%/V) |", "|---|---|---|---|"]
    b = [res[("budget", v)] for v in BUDGET_VDD_V]
    for i, name in enumerate(BUDGET_PARTS + ("whole period",)):
        if any(isinstance(x, str) for x in b):
            lines.append(f"| {name} | {' | '.join(x if isinstance(x, str) else '' for x in b)} | |")
            continue
        lo, hi = (sum(x) if i == len(BUDGET_PARTS) else x[i] for x in b)
        lines.append(f"| {name} | {lo:.3f} | {hi:.3f} | {-(hi - lo) / (BUDGET_VDD_V[1] - BUDGET_VDD_V[0]):+.2f} |")
    if not (isinstance(s0, str) or any(isinstance(x, str) for x in b)):
        whole = -(sum(b[1]) - sum(b[0])) / (BUDGET_VDD_V[1] - BUDGET_VDD_V[0])
        lines += ["", f"The budget is first order (T = C2*VX*R/mean(VDD - VX), one CLK50 period after start-up): "
                      f"its whole period gives {whole:+.2f} %/V where the supply-step bench measures {s0[0]:+.2f} %/V."]
    lines += ["", f"{wall_s / 60:.1f} min on this machine."]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    t0 = time.time()
    res = measure(a.jobs)
    md = report_md(res, time.time() - t0)
    DOC.write_text(md)
    print(md)
    return 1 if any(isinstance(v, str) for v in res.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
