"""The deliberate test bugs of tests/faults/ and how each is run on a copy of the tree.

Every fault is a file in tests/faults/: a source fault is a unified diff (`<name>.patch`,
paths a/relosc/... b/relosc/...), a view fault a script (`<name>.py`) whose `apply(path)`
edits a copy of a generated view in place. Nothing here touches the working tree: each fault
gets a fresh copy of what the flow needs (relosc/ and spec/, and .venv-pex linked for the
extraction) under build/faults/<fault>/tree, the patch is applied there with
`patch -p1 --forward --batch`, and the flow runs on the copy in a subprocess whose cwd and
PYTHONPATH are the copy. A patch that does not apply cleanly (a failed hunk, fuzz, a reversed
or already applied patch), a flow that exits non-zero or writes no result, a check that ran
on the working tree instead of the copy: each is a FaultRunError naming the fault and the
output, never a caught fault.

Run as a script (`python tests/faultlib.py check <step> <cell> <gds> <cdl> <json>`, with
PYTHONPATH the copy) it is the copy's check driver: DRC, LVS or the ring check of the given
views, written as JSON.
"""
import importlib.util
import json
import os
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FAULT_DIR = ROOT / "tests" / "faults"
WORK = ROOT / "build" / "faults"
COPIED = ("relosc", "spec")            # what the flow reads from the tree
LINKED = (".venv-pex",)                # kpex's venv (relosc.signoff.pex looks for it in the tree)
PATCH = ["patch", "-p1", "--forward", "--batch"]

# the source faults (tests/faults/<name>.patch) and the view faults (<name>.py)
PATCHES = ("c2_half", "phi2_quarter", "poly_spacing", "ring_deleted", "rppd_open", "o1_out_short", "o1_route")
VIEWS = ("lvs_w_past", "lvs_ports_swapped")
# the spec faults' benches (relosc.benches.run names, each its own subprocess with one job):
# C2 at half size is caught by its frequency at the mid code (the trim's reach is the trim
# model's); the quarter PHI2 bias by settling and the supply steps, the supply figure held to
# static points. Longest first (in CLK50 periods simulated), so that the runs end together.
SPEC_BENCHES = {"c2_half": ["fixed_code7"],
                "phi2_quarter": ["supply_freqs", "fixed_code7", "static_vdd1.08", "static_vdd1.32", "t_settle"]}
BENCH_COST = {"supply_freqs": 12, "fixed_code7": 5, "static_vdd1.08": 5, "static_vdd1.32": 5, "t_settle": 1}


class FaultRunError(AssertionError):
    """A fault could not be applied or its flow could not run: a failure, never a catch."""


def files() -> dict:
    """{fault name: its file} of everything in tests/faults/."""
    return {p.stem: p for p in sorted(FAULT_DIR.iterdir()) if p.suffix in (".patch", ".py")}


def header(path: Path) -> str:
    """What a fault file says about itself: a patch's comment block before its first `---`
    line, a script's module docstring."""
    text = Path(path).read_text()
    if Path(path).suffix == ".patch":
        return text.split("\n--- ", 1)[0] if "\n--- " in text else ""
    import ast
    return ast.get_docstring(ast.parse(text)) or ""


def _env(tree: Path) -> dict:
    return {**os.environ, "PYTHONPATH": str(tree), "PDK": "ihp-sg13g2"}


def make_tree(fault: str, patch_text: str | None = None, tag: str = "") -> Path:
    """A fresh copy of the tree under build/faults/<fault>[-tag]/tree with the fault's patch
    applied (`patch_text`: another text for it, e.g. a variant; view faults: no patch)."""
    base = WORK / (fault + (f"-{tag}" if tag else ""))
    if base.exists():
        shutil.rmtree(base)
    tree = base / "tree"
    for d in COPIED:
        shutil.copytree(ROOT / d, tree / d, ignore=shutil.ignore_patterns("__pycache__", "*.pyc"))
    for d in LINKED:
        if (ROOT / d).exists():
            (tree / d).symlink_to((ROOT / d).resolve())
    if fault in PATCHES:
        src = FAULT_DIR / f"{fault}.patch"
        if not src.is_file():
            raise FaultRunError(f"{fault}: {src} not found")
        patch = base / src.name
        patch.write_text(src.read_text() if patch_text is None else patch_text)
        p = subprocess.run(PATCH + ["-i", str(patch)], cwd=tree, capture_output=True, text=True)
        out = p.stdout + p.stderr
        (base / "patch.log").write_text(out)
        if p.returncode != 0 or "FAILED" in out or "fuzz" in out or "Reversed" in out:
            raise FaultRunError(f"{fault}: {src.name} does not apply cleanly to a copy of the tree "
                                f"(patch exit {p.returncode}):\n{out}")
    elif fault not in VIEWS:
        raise FaultRunError(f"unknown fault {fault!r}")
    return tree


def run(tree: Path, args: list[str], log: str) -> subprocess.CompletedProcess:
    """`python <args>` in the copy (cwd and PYTHONPATH the copy); its output to <log>.log beside it."""
    p = subprocess.run([sys.executable, *args], cwd=tree, env=_env(tree), capture_output=True, text=True)
    (tree.parent / f"{log}.log").write_text(f"$ python {' '.join(args)}\nexit {p.returncode}\n{p.stdout}{p.stderr}")
    return p


def _tail(p: subprocess.CompletedProcess, n: int = 25) -> str:
    return "\n".join((p.stdout + p.stderr).strip().splitlines()[-n:])


def _must(fault: str, p: subprocess.CompletedProcess, what: str) -> None:
    if p.returncode != 0:
        raise FaultRunError(f"{fault}: {what} failed on the copy (exit {p.returncode}):\n{_tail(p)}")


def layout(fault: str, tree: Path, cell: str) -> tuple[Path, Path]:
    """`python -m relosc.signoff.flow layout <cell>` on the copy: its GDS and CDL."""
    _must(fault, run(tree, ["-m", "relosc.signoff.flow", "layout", cell], f"layout-{cell}"), f"layout of {cell}")
    gds, cdl = tree / "build" / "layout" / f"{cell}.gds", tree / "build" / "layout" / f"{cell}.cdl"
    for f in (gds, cdl):
        if not f.is_file():
            raise FaultRunError(f"{fault}: the layout flow wrote no {f}")
    return gds, cdl


def check(fault: str, tree: Path, step: str, cell: str, gds: Path, cdl: Path) -> dict:
    """One sign-off check (drc, lvs, ring) of the given views, run on the copy by this file's
    driver: its result as JSON."""
    out = tree.parent / f"{step}-{cell}.json"
    if out.exists():
        out.unlink()
    p = run(tree, [__file__, "check", step, cell, str(gds), str(cdl), str(out)], f"{step}-{cell}")
    _must(fault, p, f"{step} of {cell}")
    if not out.is_file():
        raise FaultRunError(f"{fault}: {step} of {cell} wrote no result:\n{_tail(p)}")
    r = json.loads(out.read_text())
    if not Path(r["relosc"]).resolve().is_relative_to(tree.resolve()):
        raise FaultRunError(f"{fault}: {step} ran on {r['relosc']}, not on the copy {tree}")
    return r


def view_fault(fault: str):
    """The module of a view fault (tests/faults/<fault>.py)."""
    path = FAULT_DIR / f"{fault}.py"
    spec = importlib.util.spec_from_file_location(f"fault_{fault}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    if not callable(getattr(mod, "apply", None)):
        raise FaultRunError(f"{fault}: {path} has no apply(path)")
    return mod


def bench(fault: str, tree: Path, name: str) -> dict:
    """One bench of relosc.benches.run on the copy (one simulation, one job): its raw values
    and the SHA-1 of the netlist it simulated."""
    p = run(tree, ["-m", "relosc.benches.run", "--form", "short", "--design", "nominal", "--benches", name,
                   "--jobs", "1"], f"bench-{name}")
    out = tree / "build" / "bench" / f"nominal-short-{name}.json"
    _must(fault, p, f"bench {name}")
    if not out.is_file():
        raise FaultRunError(f"{fault}: bench {name} wrote no {out}:\n{_tail(p)}")
    res = json.loads(out.read_text())
    return {"raw": res["raw"], "netlist_sha1": res["netlist_sha1"]}


def post_pex_settling(fault: str, tree: Path) -> dict:
    """`python -m relosc.benches.post_pex --settling` on the copy: its op-amp laid out from the
    copy's generators, extracted from the copy's GDS and CDL, PHI2 settling simulated."""
    out = tree / "build" / "pex" / "settling.json"
    p = run(tree, ["-m", "relosc.benches.post_pex", "--settling"], "post_pex-settling")
    if not out.is_file():     # exit 1 alone is the gate failing; no result is a run that failed
        raise FaultRunError(f"{fault}: post-extraction settling wrote no {out} (exit {p.returncode}):\n{_tail(p)}")
    return json.loads(out.read_text())


def sizes(fault: str, tree: Path) -> dict:
    """relosc.sizing.devices(Design()) of the copy, as JSON."""
    p = run(tree, ["-c", "import json; from relosc import sizing; print(json.dumps(sizing.devices()))"], "sizes")
    _must(fault, p, "relosc.sizing.devices")
    return json.loads(p.stdout)


class SpecFaultRuns:
    """The spec faults' benches in the background: each fault's copy made once, each bench a
    subprocess of its own (one simulation, --jobs 1), `jobs` at a time, longest first."""

    def __init__(self, jobs: int | None = None):
        self._pool = ThreadPoolExecutor(jobs or len(os.sched_getaffinity(0)) or 1)
        self._lock = {f: threading.Lock() for f in SPEC_BENCHES}
        self._trees: dict = {}
        order = sorted(((f, b) for f, bs in SPEC_BENCHES.items() for b in bs), key=lambda fb: -BENCH_COST[fb[1]])
        self._runs = {fb: self._pool.submit(self._bench, *fb) for fb in order}

    def tree(self, fault: str) -> Path:
        """The fault's patched copy (made by the first caller; its error raised to every caller)."""
        with self._lock[fault]:
            if fault not in self._trees:
                try:
                    self._trees[fault] = make_tree(fault)
                except FaultRunError as e:
                    self._trees[fault] = e
        t = self._trees[fault]
        if isinstance(t, Exception):
            raise t
        return t

    def _bench(self, fault: str, name: str) -> dict:
        return bench(fault, self.tree(fault), name)

    def raw(self, fault: str) -> dict:
        """The fault's benches merged (waits for them): {'raw': {...}, 'netlist_sha1': {bench: sha}}."""
        raw, sha = {}, {}
        for b in SPEC_BENCHES[fault]:
            r = self._runs[(fault, b)].result()
            raw.update(r["raw"])
            sha[b] = r["netlist_sha1"]
        raw.pop("_sim_time_s", None)
        return {"raw": raw, "netlist_sha1": sha}


def _check_main(argv: list[str]) -> int:
    """The copy's check driver: DRC, LVS or the ring check of the given views -> JSON."""
    step, cell, gds, cdl, out = argv
    import relosc
    from relosc.signoff import flow, rings
    gds, cdl = Path(gds), Path(cdl)
    res = {"relosc": relosc.__file__}
    if step == "drc":
        r = flow.run_drc(cell, gds, "fault")
        res.update(total=r["total"], counts=r["counts"])
    elif step == "lvs":
        r = flow.run_lvs(cell, gds, cdl, "fault")
        res.update(match=r["match"], ok=r["ok"], ports_ok=r["ports"]["ok"], log=flow.lvs_log_text(cell, r))
    elif step == "ring":
        r = rings.check(gds, cell)
        res.update(ok=r["ok"], why=r["why"])
    else:
        raise SystemExit(f"unknown check {step!r}")
    Path(out).write_text(json.dumps(res, indent=1, default=str))
    return 0


if __name__ == "__main__":
    if sys.argv[1:2] != ["check"]:
        raise SystemExit("usage: python tests/faultlib.py check drc|lvs|ring <cell> <gds> <cdl> <json>")
    sys.exit(_check_main(sys.argv[2:]))
