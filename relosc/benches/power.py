"""Where the supply current goes (`make power`): the steady bench's power split by branch.

One metric: the branch breakdown. The bench runs the steady bench's deck (common.deck,
power-up, the mid trim code, the settled window of steady._settled) on a copy of the block's
SPICE netlist, flattened, in which every device connected to VDD (any terminal: the source
and bulk of a pmos, the VDD end of R or of a cmim) reaches VDD through a 0 V source of its
branch. The block itself is unchanged. BRANCHES is the grouping, as data: a branch is a list
of instance paths (every device under that instance) and device paths; a VDD-connected device
in no branch, or in two, is an error naming it, and so is an entry that names no such device.

Each branch's VDD current is averaged over the window steady.power_w averages (the settled
CLK50 periods, each from a quarter period after its rising edge) and split by phase: the
charge drawn while PHI2 is high and while it is low (PHI1, with the few ns of non-overlap),
each over the whole window, so the two add up to the branch's average. The branches must add
up to the steady bench's power of the same run (VDD's source current) within 0.5 %: in one run
they agree to the solver's KCL, so the check holds that no VDD current bypasses the branch
sources. The committed docs/reports/spec-full.json figure of the same part is printed beside
it. That
report measures power at the code a tester picks: where it is not the mid code, the part is
simulated once more at that code (fixed from power-up), for its total alone.

Parts: typical and the power row's worst part: the report's part of highest power among those
in the row's population (spec/relosc.toml). Writes docs/power.md; runs in build/power/.
"""
import argparse
import hashlib
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from relosc import reports, sim, spec
from relosc.benches import common as cm
from relosc.benches import steady
from relosc.blocks.top import DEVICE_PREFIX, _join_continuations
from relosc.sizing import Design

OUT = cm.BUILD / "power"
DOC = cm.BUILD.parent / "docs" / "power.md"
TOP = "relosc"
SUPPLY = "vdd"                       # the top cell's supply port
PRIMITIVES = frozenset(DEVICE_PREFIX)
SUM_TOL = 5e-3                       # branches against the VDD source: 0.5 %
FORM = "short"

# branch -> instance paths (all devices below) and device paths, in the flattened top cell
BRANCHES: dict[str, tuple[str, ...]] = {
    "amp_in": ("xamp.xmld1", "xamp.xmld2"),
    "amp_out": ("xamp.xmo",),
    "amp_soft": ("xamp.xmsp",),
    "div": ("xdiv",),
    "bias_beta": ("xbias.xmp1", "xbias.xmp2"),
    "bias_n2": ("xbias.xmp_n2", "xbias.xmp_nc2"),
    "bias_pbc": ("xbias.xmp_pc",),
    "bias_su": ("xbias.xmst_p", "xbias.xcsu"),
    "r": ("xtcore.xr0",),
    "core_sw": ("xtcore.xmxp",) + tuple(f"xtcore.{k}{i}" for k in ("xit", "xtt") for i in range(4)),
    "rcmp": ("xrcmp",),
    "os_src": ("xos.xmsw", "xos.xmch") + tuple(f"xos.{k}{i}" for k in ("xmchb", "xmtb") for i in range(4)),
    "pcmp": ("xos.xcmp",),
    "logic": ("xph",),
    "outs": ("xobuf",),
}
LABELS = {
    "amp_in": "op-amp input stage (tail current through the pmos loads)",
    "amp_out": "op-amp stage-2 pmos (C2 charged to VCM in PHI2)",
    "amp_soft": "op-amp PHI2 soft-edge driver",
    "div": "VCM/VTH divider",
    "bias_beta": "bias: beta multiplier",
    "bias_n2": "bias: nbias2 and ncas2 legs",
    "bias_pbc": "bias: pbc line",
    "bias_su": "bias: start-up",
    "r": "R (Iref)",
    "core_sw": "core: C2 pmos switch, trim inverters and gates (leakage)",
    "rcmp": "ramp comparator",
    "os_src": "one-shot charging source",
    "pcmp": "pulse comparator",
    "logic": "phase logic (dynamic + leakage)",
    "outs": "toggle and output buffers (with the bench's 100 fF loads)",
}


class BranchError(ValueError):
    """A VDD-connected device in no branch or in two, or a branch entry that names none."""


class SumMismatch(AssertionError):
    """The branches do not add up to the VDD source's power."""


# ------------------------------------------------------------ the netlist copy
@dataclass(frozen=True)
class Device:
    path: str                 # instance path in the top cell, e.g. 'xos.xcmp.xmt'
    nodes: tuple[str, ...]    # the top cell's nets (internal ones by path, e.g. 'xos.xcmp.o1')
    model: str
    params: tuple[str, ...]

    def line(self) -> str:
        return " ".join((self.path, *self.nodes, self.model, *self.params))


def parse_subckts(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """{name: (ports, body lines as tokens)} of a SPICE netlist's subcircuits."""
    subs: dict = {}
    name = None
    for ln in _join_continuations(text):
        toks = ln.split()
        if not toks or toks[0].startswith("*"):
            continue
        if toks[0].lower() == ".subckt":
            name = toks[1]
            subs[name] = (toks[2:], [])
        elif toks[0].lower() == ".ends":
            name = None
        elif name is None:
            raise BranchError(f"netlist line outside a subcircuit: {ln}")
        else:
            subs[name][1].append(toks)
    return subs


def flatten(subs: dict, cell: str, path: str = "", nets: dict | None = None) -> list[Device]:
    """The kit devices of `cell`, instance paths and internal nets joined by '.' (the names
    ngspice gives them when it expands the hierarchy)."""
    nets = nets or {}
    out = []
    for toks in subs[cell][1]:
        words = [t for t in toks[1:] if "=" not in t]
        model, nodes = words[-1], words[:-1]
        mapped = tuple(nets.get(n, f"{path}.{n}" if path and n != "0" else n) for n in nodes)
        inst = f"{path}.{toks[0]}" if path else toks[0]
        if model in PRIMITIVES:
            out.append(Device(inst, mapped, model, tuple(t for t in toks[1:] if "=" in t)))
        elif model in subs:
            out += flatten(subs, model, inst, dict(zip(subs[model][0], mapped)))
        else:
            raise BranchError(f"{inst}: model {model!r} is neither a kit device nor a subcircuit")
    return out


def _covers(entry: str, path: str) -> bool:
    return path == entry or path.startswith(entry + ".")


def assign(devices: list[Device], groups: dict = BRANCHES) -> dict[str, str]:
    """{device path: branch} for every device with a terminal on VDD, each in exactly one."""
    out, used = {}, set()
    for dev in devices:
        if SUPPLY not in dev.nodes:
            continue
        hits = [(b, e) for b, entries in groups.items() for e in entries if _covers(e, dev.path)]
        if not hits:
            raise BranchError(f"{dev.path} ({dev.model}) is connected to {SUPPLY} and in no branch")
        if len(hits) > 1:
            raise BranchError(f"{dev.path} is in more than one branch: "
                              f"{', '.join(f'{b} ({e})' for b, e in hits)}")
        out[dev.path] = hits[0][0]
        used.add(hits[0])
    stale = [f"{b}: {e}" for b, entries in groups.items() for e in entries if (b, e) not in used]
    if stale:
        raise BranchError(f"branch entries that name no device connected to {SUPPLY}: {', '.join(stale)}")
    return out


def branch_netlist_text(text: str, groups: dict = BRANCHES, top: str = TOP) -> str:
    """The top cell flattened, with each VDD connection on its branch's node vdd_<branch>,
    tied to VDD by a 0 V source vbr_<branch> (same ports, so the decks instantiate it as before)."""
    subs = parse_subckts(text)
    if top not in subs or SUPPLY not in subs[top][0]:
        raise BranchError(f"no subcircuit {top} with a {SUPPLY} port in the netlist")
    devices = flatten(subs, top)
    where = assign(devices, groups)
    lines = [f"* {top} flattened, VDD split by branch (relosc.benches.power)",
             f".SUBCKT {top} {' '.join(subs[top][0])}"]
    lines += [f"vbr_{b} {SUPPLY} {SUPPLY}_{b} 0" for b in groups]
    for dev in devices:
        b = where.get(dev.path)
        lines.append(dev.line() if b is None else
                     replace(dev, nodes=tuple(f"{SUPPLY}_{b}" if n == SUPPLY else n for n in dev.nodes)).line())
    return "\n".join(lines + [".ENDS"]) + "\n"


def branch_vector(b: str) -> str:
    """The 0 V source's current (positive: drawn from VDD) as the deck writes it."""
    return f"i(v.xdut.vbr_{b})"


# ------------------------------------------------------------ the deck and its window
def netlist_copy(d: Design) -> Path:
    """build/power/relosc-<hash>.spice: the branch netlist of design d (named by its text)."""
    text = branch_netlist_text(cm.netlist_path(d).read_text())
    path = OUT / f"relosc-{hashlib.sha1(text.encode()).hexdigest()[:12]}.spice"
    if not path.is_file():
        OUT.mkdir(parents=True, exist_ok=True)
        tmp = path.with_name(f".{path.name}.tmp")
        tmp.write_text(text)
        tmp.replace(path)
    return path


def power_deck(d: Design, c: cm.Cond, n_periods: int) -> str:
    """The steady bench's deck (steady.steady_deck) on the branch netlist, saving the branch
    currents beside its own vectors."""
    text = steady.steady_deck(d, c, FORM, n_periods)
    saves = " ".join(steady.SAVES)
    more = saves + " " + " ".join(branch_vector(b) for b in BRANCHES)
    net = str(cm.netlist_path(d))
    if text.count(net) != 1 or text.count(saves) != 2:
        raise RuntimeError("the steady deck no longer has one netlist include and its save/write lines")
    return text.replace(net, str(netlist_copy(d))).replace(saves, more)


def run(deck_text: str) -> dict:
    """Run a deck in build/power/steady-<hash> (a failed run raises sim.SimulationError)."""
    return sim.run_deck(deck_text, "steady", OUT / f"steady-{hashlib.sha1(deck_text.encode()).hexdigest()[:12]}")


def window(d: Design, c: cm.Cond) -> dict:
    """{'w', 'edges', 'n_periods'}: the settled window as steady.window finds it (the shortest
    of steady.N_TRY whose end has settled, steady._settled)."""
    last = None
    for n in steady.N_TRY[FORM]:
        w = run(power_deck(d, c, n))
        try:
            return {"w": w, "edges": steady._settled(w, d, c, FORM), "n_periods": n}
        except cm.NotSettled as e:
            last = e
    raise cm.MeasureError(f"{c}: not settled within {steady.N_TRY[FORM][-1]} CLK50 periods ({last})")


def window_s(edges: np.ndarray) -> tuple[float, float]:
    """steady.power_w's window: whole CLK50 periods from a quarter period after a rising edge."""
    q = cm.mean_period_s(edges) / 4
    return edges[0] + q, edges[-2] + q


def phi2_intervals_s(t: np.ndarray, phi2_v: np.ndarray, vdd_v: float, t0: float, t1: float) -> list:
    """[(start, end)] where PHI2 is high inside [t0, t1]."""
    up = cm.crossings_s(t, phi2_v, vdd_v / 2, rising=True)
    dn = cm.crossings_s(t, phi2_v, vdd_v / 2, rising=False)
    starts = ([t0] if np.interp(t0, t, phi2_v) > vdd_v / 2 else []) + [a for a in up if t0 <= a < t1]
    out = []
    for a in starts:
        b = min(dn[dn > a][0] if np.any(dn > a) else t1, t1)
        if b > a:
            out.append((a, b))
    return out


def charge_c(t: np.ndarray, i_a: np.ndarray, t0: float, t1: float) -> float:
    return cm.avg_over_s(t, i_a, t0, t1) * (t1 - t0)


def branch_currents(win: dict, c: cm.Cond) -> dict:
    """{branch: {'i_avg_a', 'i_phi1_a', 'i_phi2_a'}}: the average over the window and the
    shares drawn in PHI1 and in PHI2 (each over the whole window: they add up to the average)."""
    w = win["w"]
    t0, t1 = window_s(win["edges"])
    spans = phi2_intervals_s(w["time"], w["v(xdut.phi2)"], c.vdd_v, t0, t1)
    out = {}
    for b in BRANCHES:
        i = w[branch_vector(b)]
        q_all = charge_c(w["time"], i, t0, t1)
        q2 = sum(charge_c(w["time"], i, a, e) for a, e in spans)
        out[b] = {"i_avg_a": q_all / (t1 - t0), "i_phi1_a": (q_all - q2) / (t1 - t0), "i_phi2_a": q2 / (t1 - t0)}
    return out


# ------------------------------------------------------------ checks
def sum_dev(sum_w: float, total_w: float) -> float:
    """Relative difference of the branches' sum from the total."""
    return sum_w / total_w - 1.0


def check_sum(sum_w: float, total_w: float, what: str = "", tol: float = SUM_TOL) -> float:
    """The relative difference, or SumMismatch when it exceeds tol (a NaN fails)."""
    dev = sum_dev(sum_w, total_w)
    if not abs(dev) <= tol:
        raise SumMismatch(f"{what}: the branches add up to {sum_w * 1e9:.3f} nW, the VDD source gives "
                          f"{total_w * 1e9:.3f} nW ({100 * dev:+.3f} %, more than {100 * tol:g} %)")
    return dev


def measure(d: Design, c: cm.Cond, total_only: bool = False) -> dict:
    """One part at its code: the branches (unless total_only), their sum and the steady bench's
    power of the same run (steady.power_w), checked to SUM_TOL."""
    win = window(d, c)
    total_w = steady.power_w(win, c)
    t0, t1 = window_s(win["edges"])
    mine_w = -c.vdd_v * cm.avg_over_s(win["w"]["time"], win["w"]["i(vdd)"], t0, t1)
    if not abs(mine_w / total_w - 1.0) <= 1e-12:
        raise RuntimeError(f"{c}: the window is no longer steady.power_w's ({mine_w} W against {total_w} W)")
    br = branch_currents(win, c)
    sum_w = c.vdd_v * sum(v["i_avg_a"] for v in br.values())
    spans = phi2_intervals_s(win["w"]["time"], win["w"]["v(xdut.phi2)"], c.vdd_v, t0, t1)
    out = {"part": str(c), "code": c.code, "total_w": total_w, "sum_w": sum_w,
           "sum_dev": check_sum(sum_w, total_w, str(c)), "n_periods": win["n_periods"],
           "window_s": [t0, t1], "period_s": cm.mean_period_s(win["edges"]),
           "phi2_frac": sum(b - a for a, b in spans) / (t1 - t0)}
    if not total_only:
        out["branches"] = br
    return out


# ------------------------------------------------------------ the parts
def hottest_part(parts: dict, row: dict, corners: dict) -> tuple[cm.Cond, float]:
    """(part, power in uW) of highest power among a report's parts ({Cond text: figures})
    in the row's population; a part without a power figure is skipped."""
    cands = []
    for text, g in parts.items():
        c = cm.Cond.parse(text)
        if spec.in_population(row, corners, c) and isinstance(g.get("power"), (int, float)):
            cands.append((g["power"], text, c))
    if not cands:
        raise ValueError("no part of the report lies in the power row's population")
    p, _, c = max(cands, key=lambda x: x[0])
    return c, p


def plan(d: Design) -> dict:
    """The parts to run and the report's figures for them: {'typ', 'hot': Cond (mid code),
    'report': {'typ'|'hot': (power_uw, code)}, 'status', 'why': the report's status}."""
    s = spec.load_all()
    st, rep, why = reports.status("spec-full", _netlist_sha1(d))
    if rep is None:
        raise reports.ReportError(why)
    hot, _ = hottest_part(rep["parts"], s["rows"]["power"], s["corners"])
    hot = replace(hot, code=d.trim_mid)
    typ = replace(cm.TYP, code=d.trim_mid)
    g = rep["parts"][str(hot)]
    return {"typ": typ, "hot": hot, "status": st, "why": why, "report_commit": rep["commit"],
            "report": {"typ": (rep["typical"]["power"], rep["typical"]["trim_code"]),
                       "hot": (g["power"], g["trim_code"])}}


def _netlist_sha1(d: Design) -> str:
    return hashlib.sha1(cm.netlist_path(d).read_bytes()).hexdigest()


def _task(args) -> dict:
    d, c, total_only = args
    t0 = time.time()
    try:
        return {**measure(d, c, total_only), "wall_s": time.time() - t0}
    except (cm.MeasureError, RuntimeError, AssertionError) as e:
        return {"part": str(c), "failed": f"{type(e).__name__}: {e}"}


def run_parts(d: Design, pl: dict, jobs: int | None = None) -> dict:
    """{'typ', 'hot'}: each part at the mid code; {'typ_picked', 'hot_picked'}: at the report's
    code, where that is not the mid code (total only)."""
    netlist_copy(d)                                   # written once, before the workers read it
    tasks = {k: (d, pl[k], False) for k in ("typ", "hot")}
    for k in ("typ", "hot"):
        code = pl["report"][k][1]
        if code != d.trim_mid:
            tasks[f"{k}_picked"] = (d, replace(pl[k], code=code), True)
    with ProcessPoolExecutor(min(len(tasks), jobs or cm.n_jobs())) as ex:
        return dict(zip(tasks, ex.map(_task, tasks.values())))


# ------------------------------------------------------------ the document
def _row(label: str, v: dict, vdd_v: float, total_w: float, typ: dict | None) -> str:
    p_w = v["i_avg_a"] * vdd_v
    cells = [label, f"{v['i_avg_a'] * 1e9:.2f}", f"{p_w * 1e9:.2f}", f"{100 * p_w / total_w:.1f}",
             f"{v['i_phi1_a'] * 1e9:.2f}", f"{v['i_phi2_a'] * 1e9:.2f}"]
    if typ is not None:
        cells.append(f"{v['i_avg_a'] / typ['i_avg_a']:.2f}" if typ["i_avg_a"] > 0 else "-")
    return "| " + " | ".join(cells) + " |"


def part_table(r: dict, c: cm.Cond, typ: dict | None = None) -> list[str]:
    """The branch table of one part (with the growth column against `typ`'s branches)."""
    head = "| branch | I (nA) | P (nW) | share (%) | in PHI1 (nA) | in PHI2 (nA) |"
    rule = "|---|---|---|---|---|---|"
    if typ is not None:
        head, rule = head + " hot/typ (I) |", rule + "---|"
    lines = [head, rule]
    for b in BRANCHES:
        lines.append(_row(LABELS[b], r["branches"][b], c.vdd_v, r["total_w"], typ and typ["branches"][b]))
    tot = {k: sum(v[k] for v in r["branches"].values()) for k in ("i_avg_a", "i_phi1_a", "i_phi2_a")}
    ttot = None if typ is None else {"i_avg_a": sum(v["i_avg_a"] for v in typ["branches"].values())}
    lines.append(_row("**sum of the branches**", tot, c.vdd_v, r["total_w"], ttot))
    return lines


def totals(r: dict, rep: tuple, picked: dict | None, c: cm.Cond) -> list[str]:
    """The sum against the steady bench's power and the committed report's figure."""
    p_rep_w, code = rep[0] * 1e-6, rep[1]
    lines = [f"- sum of the branches {r['sum_w'] * 1e9:.2f} nW; the steady bench's power of the same run (the VDD "
             f"source) {r['total_w'] * 1e9:.2f} nW: {100 * r['sum_dev']:+.4f} % (limit +-{100 * SUM_TOL:g} %)"]
    if picked is None:
        lines.append(f"- docs/reports/spec-full.json: {p_rep_w * 1e9:.2f} nW at code {code}, the same code: this run "
                     f"{100 * (r['total_w'] / p_rep_w - 1):+.3f} % from it")
    elif "failed" in picked:
        lines.append(f"- at the report's code {code}: FAILED: {picked['failed']}")
    else:
        lines.append(f"- docs/reports/spec-full.json: {p_rep_w * 1e9:.2f} nW at the code a tester picks, {code}; this "
                     f"part simulated at code {code} (fixed from power-up): VDD source {picked['total_w'] * 1e9:.2f} nW, "
                     f"{100 * (picked['total_w'] / p_rep_w - 1):+.3f} % from the report (branches "
                     f"{100 * picked['sum_dev']:+.4f} % from it); at the mid code this run is "
                     f"{100 * (r['total_w'] / p_rep_w - 1):+.2f} % from the report")
    return lines


def report_md(pl: dict, res: dict, wall_s: float) -> str:
    lines = ["# Power breakdown (generated by `python -m relosc.benches.power`, `make power`)", "",
             reports.made_by("make power"), ""]
    lines += [para.replace("\n", " ") + "\n" for para in __doc__.split("\n\n")[1:4]]
    lines += ["I: the branch's VDD current averaged over the window; in PHI1, in PHI2: the charge it draws in "
              "that phase over the whole window (they add up to I; divided by the phase's share of the time "
              "they give the mean current while in it); share: of the VDD source's power.", ""]
    if pl["status"] != "current":
        lines += [f"The report is {pl['status']}: {pl['why']}.", ""]
    typ = res["typ"]
    for k, name in (("typ", "Typical"), ("hot", "The power row's worst part")):
        c, r = pl[k], res[k]
        lines += [f"## {name}: {c}", ""]
        if "failed" in r:
            lines += [f"FAILED: {r['failed']}", ""]
            continue
        period_us = r["period_s"] * 1e6
        lines += [f"Window {r['window_s'][0] * 1e6:.2f} .. {r['window_s'][1] * 1e6:.2f} us (CLK50 period "
                  f"{period_us:.3f} us, {r['n_periods']} periods simulated); PHI2 high "
                  f"{100 * r['phi2_frac']:.2f} % of it.", ""]
        lines += part_table(r, c, typ if k == "hot" and "failed" not in typ else None)
        lines += [""] + totals(r, pl["report"][k], res.get(f"{k}_picked"), c) + [""]
    lines += [f"{wall_s / 60:.1f} min on this machine ({cm.n_jobs()} cores allowed, one simulation per part and code)."]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=None)
    a = ap.parse_args(argv)
    t0 = time.time()
    d = Design()
    pl = plan(d)
    print(f"parts: {pl['typ']}, {pl['hot']} (report {pl['status']})", flush=True)
    res = run_parts(d, pl, a.jobs)
    bad = [f"{k} ({r['part']}): {r['failed']}" for k, r in res.items() if "failed" in r]
    if bad:
        print("FAILED:\n  " + "\n  ".join(bad), file=sys.stderr)
        return 1
    md = report_md(pl, res, time.time() - t0)
    DOC.write_text(md)
    print(md)
    return 0


if __name__ == "__main__":
    sys.exit(main())
