"""Run an ngspice deck on the SG13G2 kit through spicelib and read its vectors.

A deck is plain SPICE text with a `.control` block that ends in
`write <name>.raw <vectors>`; `run_deck` copies the kit's .spiceinit beside it,
runs ngspice in batch mode through spicelib, and returns the written vectors.
A failed run raises SimulationError carrying ngspice's own error lines: a
failed simulation is never read as a number.
"""
import os
import re
import shutil
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from relosc import env

BUILD = Path(__file__).resolve().parent.parent / "build"
ERROR_PAT = re.compile(r"(error|could not find|no such|singular|timestep too small|aborted|fatal)",
                       re.IGNORECASE)
# ngspice still runs the rest of the control block (and `write`s a partial raw file)
# after an analysis aborts, with exit code 0: these lines make the run a failure.
ABORT_PAT = re.compile(r"(simulation\(s\) aborted|timestep too small|run simulation\(s\) aborted)",
                       re.IGNORECASE)


class SimulationError(RuntimeError):
    """ngspice did not finish the deck; the message holds its error lines."""


def _prepare_dir(run_dir: Path) -> None:
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(env.spiceinit_path(), run_dir / ".spiceinit")


def _error_lines(log_text: str) -> list[str]:
    return [ln.strip() for ln in log_text.splitlines() if ERROR_PAT.search(ln)]


def run_deck(deck: str, name: str, run_dir: Path | None = None) -> dict:
    """Run `deck` (text) as `<run_dir>/<name>.cir`; return {vector name: numpy array}.

    The deck must `write <name>_data.raw ...` in its control block (spicelib owns
    `<name>.raw` and `<name>.log`). The first deck line is the title. A run is bounded by
    its deck (the transient's stop time, a count of periods), never by wall time: on a
    loaded 2-core runner a 30-minute timeout killed a cold, slow part's 20-period run and
    with it the whole spec check.
    """
    env.require(("ngspice",))
    run_dir = Path(run_dir or BUILD / "sim" / name)
    _prepare_dir(run_dir)
    cir = run_dir / f"{name}.cir"
    raw = run_dir / f"{name}_data.raw"
    log = run_dir / f"{name}.log"
    out = run_dir / f"{name}.out"
    cir.write_text(deck)
    if raw.exists():
        raw.unlink()
    os.environ["PDK"] = env.KIT
    # one thread per ngspice run, also for a deck without `num_threads=1`: ngspice's OpenMP
    # otherwise starts one thread per core, and several such runs on a 2-core runner spun
    # against each other (a 5 s static check took 186 s in CI)
    os.environ["OMP_NUM_THREADS"] = "1"
    NGspiceSimulator.set_compatibility_mode(None)
    with open(out, "w") as of:
        rc = NGspiceSimulator.run(cir.name, timeout=None, stdout=of, stderr=of, cwd=run_dir)
    log_text = out.read_text(errors="replace") + (log.read_text(errors="replace") if log.exists() else "")
    check_run(rc, raw.exists(), log_text, cir)
    return read_raw(raw)


def check_run(rc: int, raw_written: bool, log_text: str, cir: Path) -> None:
    """Raise SimulationError unless ngspice exited 0, wrote its raw file and aborted no analysis."""
    if rc != 0 or not raw_written or ABORT_PAT.search(log_text):
        msg = "\n    ".join(_error_lines(log_text)[:12]) or log_text[-1500:]
        raise SimulationError(f"ngspice failed on {cir} (exit {rc}):\n    {msg}")


def read_raw(raw: Path) -> dict:
    """All traces of a raw file as numpy arrays (real part where complex)."""
    rr = RawRead(str(raw), verbose=False)
    names = rr.get_trace_names()
    out = {n.lower(): np.real(np.asarray(rr.get_trace(n).get_wave(0))) for n in names}
    return out


def lib_lines(mos="mos_tt", res="res_typ", cap="cap_typ") -> str:
    """The kit's corner library includes."""
    return (f".lib cornerMOSlv.lib {mos}\n.lib cornerRES.lib {res}\n.lib cornerCAP.lib {cap}\n")
