"""One process pool for simulations of different kinds: each task is a module-level function
and its arguments, with an expected cost; the costliest start first, so the pool's cores end
together. A task that raises is a result 'FAILED: <its message>', never a number.
"""
import resource
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait

from relosc.benches import common as cm


def _cpu_s() -> float:
    """CPU seconds of this worker and its finished children (the ngspice runs)."""
    a, b = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


def _call(fn, args):
    t0, c0 = time.time(), _cpu_s()
    try:
        out = fn(*args)
    except (cm.MeasureError, RuntimeError, ValueError) as e:
        out = f"FAILED: {e}"
    return out, time.time() - t0, _cpu_s() - c0


def run(tasks: dict, jobs: int | None = None, label: str = "", seconds: dict | None = None) -> dict:
    """{key: result} of tasks {key: (fn, args, cost)}, at most `jobs` at a time; each task's
    wall and CPU time in its worker (s, [wall, cpu]) into `seconds` when given."""
    jobs = jobs or cm.n_jobs()
    order = sorted(tasks, key=lambda k: -tasks[k][2])
    out, t_start = {}, time.time()
    with ProcessPoolExecutor(max_workers=jobs) as ex:
        pending = {ex.submit(_call, tasks[k][0], tasks[k][1]): k for k in order}
        while pending:
            finished, _ = wait(pending, return_when=FIRST_COMPLETED)
            for f in finished:
                k = pending.pop(f)
                out[k], dt, cpu = f.result()
                if seconds is not None:
                    seconds[k] = [round(dt, 1), round(cpu, 1)]
                state = out[k] if isinstance(out[k], str) else "done"
                print(f"  {label}[{len(out)}/{len(tasks)}] {k}  {state} ({dt:.0f} s, {cpu:.0f} s CPU, "
                      f"{time.time() - t_start:.0f} s elapsed)", flush=True)
    return out
