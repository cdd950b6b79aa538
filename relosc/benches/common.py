"""Shared test-bench pieces: the deck around the DUT, runs, and waveform measures.

A bench builds one deck (ideal sources and loads live here, never in the block),
runs it with relosc.sim.run_deck, and measures one figure from the written
vectors. Identical decks are run once per process (a bench reading the same
steady-state run as another does not simulate it again).
"""
import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from relosc import sim
from relosc.sizing import Design

BUILD = Path(__file__).resolve().parents[2] / "build"
LOAD_F = 100e-15          # CLK50 and PULSE loads
T_SETTLE_S = 80e-6        # start-up is over by then (start-up bench: about 45 us)
# Integration: Gear at tight tolerances (nA currents, fF nodes). With the trapezoidal rule
# (which milestone 1 used on short decks, 1.2x faster here) one 7.6 ns step flipped the SR
# latch and the toggle flip-flop into their other stable states while nothing drove them
# (the ramp comparator's output was still low): a doubled or missed CLK50 edge, in about
# one deck in five at some corners. Gear, at the same tolerances, integrated every such deck
# correctly (period within 0.002 % of the trapezoidal runs that did not race).
# Why a step can skip an event (issue 15): ngspice accepts a step by its truncation error,
# whose tolerance it scales with the step itself and the two before it; a full-rail jump of
# the latch or the flip-flop in one step h is accepted when roughly
# del^2 = 6.75*trtol*reltol*(h1+h2)(h1+h2+h3) exceeds the step (at reltol 1e-3 a 4.2 ns step
# flipped both with cmp and done at 0 V). In the circuit the phases stay 20.9 ns apart at the
# flip-flop and no keeper overpowers a driver: a solver artefact, not a silicon race. The
# benches catch one anyway (cm.settled_edges: a missed or doubled edge is an error) and the
# step check halves the time step. reltol 2e-4 keeps the test well inside that limit and
# gives the reference deck's figures (tests/test_reference_deck.py); reltol 1e-3 also
# aborts at the ramp comparator's trip ("timestep too small" at nbias). docs/speed.md.
# One thread per ngspice: the benches run one simulation per core.
OPTIONS = ".options method=gear reltol=2e-4 abstol=1e-14 chgtol=1e-16 num_threads=1"
TSTEP_S = 1e-6            # the transient's maximum step: events set the steps, not this cap


def n_jobs() -> int:
    """Parallel simulations: the cores this process may run on (a CI runner or `taskset`
    may allow fewer than the machine has)."""
    return len(os.sched_getaffinity(0)) or 1


MOS_CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
RES_CORNERS = ("res_typ", "res_bcs", "res_wcs")
CAP_CORNERS = ("cap_typ", "cap_bcs", "cap_wcs")


@dataclass(frozen=True)
class Cond:
    """Simulation conditions: kit corner sections, temperature, supply, trim code, and a
    Monte Carlo seed (0: no mismatch; n > 0: the corners' _mismatch sections, drawn
    with `setseed n` and `mc_source`, so one seed gives one part, every time)."""
    mos: str = "mos_tt"
    res: str = "res_typ"
    cap: str = "cap_typ"
    temp_c: float = 27.0
    vdd_v: float = 1.2
    code: int = 7
    mc_seed: int = 0

    def __post_init__(self):
        if self.mos not in MOS_CORNERS or self.res not in RES_CORNERS or self.cap not in CAP_CORNERS:
            raise ValueError(f"unknown corner section in {self} (MOS {MOS_CORNERS}, RES {RES_CORNERS}, "
                             f"CAP {CAP_CORNERS})")
        if not 0 <= self.code <= 15 or self.mc_seed < 0:
            raise ValueError(f"{self}: trim code must be 0..15 and mc_seed >= 0")

    def libs(self) -> str:
        sfx = "_mismatch" if self.mc_seed else ""
        return sim.lib_lines(self.mos + sfx, self.res + sfx, self.cap + sfx)

    def mc_lines(self) -> str:
        """Control lines that draw this part's mismatch (empty without a seed)."""
        return f"setseed {self.mc_seed}\nmc_source\n" if self.mc_seed else ""

    def part(self) -> str:
        """The part's name without its trim code (a part is one die at one condition)."""
        mc = f" mc{self.mc_seed}" if self.mc_seed else ""
        return f"{self.mos}/{self.res}/{self.cap} {self.temp_c:g}C {self.vdd_v:g}V{mc}"

    def __str__(self) -> str:
        mc = f" mc{self.mc_seed}" if self.mc_seed else ""
        return f"{self.mos}/{self.res}/{self.cap} {self.temp_c:g}C {self.vdd_v:g}V code{self.code}{mc}"

    @classmethod
    def parse(cls, text: str) -> "Cond":
        """The Cond whose str() is `text` (report files key their parts by it)."""
        m = re.fullmatch(r"(\w+)/(\w+)/(\w+) (-?[\d.]+)C ([\d.]+)V code(\d+)(?: mc(\d+))?", text.strip())
        if not m:
            raise ValueError(f"not a part's conditions: {text!r}")
        mos, res, cap, t, v, code, seed = m.groups()
        return cls(mos, res, cap, float(t), float(v), int(code), int(seed or 0))


TYP = Cond()


def netlist_path(d: Design) -> Path:
    """Write the SPICE netlist of design `d` (from the generators) and return its path."""
    from relosc.blocks import regen
    return regen.spice_for(d)


def trim_sources(code: int, vdd: str = "vdd") -> str:
    if not 0 <= code <= 15:
        raise ValueError(f"trim code must be 0..15, got {code}")
    lines = []
    for i in range(4):
        lines.append(f"Vt{i} t{i} 0 dc 0" if not (code >> i) & 1 else f"Et{i} t{i} 0 {vdd} 0 1")
    return "\n".join(lines)


def deck(title: str, d: Design, c: Cond, vdd_src: str, tran: str, saves: list[str], name: str,
         extra: str = "", form: str = "short", after: str = "", options: str = OPTIONS,
         trim: str | None = None) -> str:
    """A full transient deck around the top cell; `after`: control lines run after the
    transient (meas statements); `trim`: the trim inputs' sources (default: c.code, fixed)."""
    net = netlist_path(d)
    vec = " ".join(saves)
    return f"""* {title}
{c.libs()}.include {net}
.temp {c.temp_c}
{options}
Vdd vdd 0 {vdd_src}
{trim_sources(c.code) if trim is None else trim}
Xdut vdd 0 t0 t1 t2 t3 clk50 pulse relosc
Cl1 clk50 0 {LOAD_F}
Cl2 pulse 0 {LOAD_F}
{extra}
.control
{c.mc_lines()}set wr_singlescale
save {vec}
{tran}
{after}write {name}_data.raw {vec}
.endc
.end
"""


_CACHE: dict = {}


def run_dir(deck_text: str, name: str) -> Path:
    return BUILD / "sim" / f"{name}-{hashlib.sha1(deck_text.encode()).hexdigest()[:12]}"


def run(deck_text: str, name: str) -> dict:
    """Run a deck (once per identical text) in build/sim/<name>-<hash>."""
    key = hashlib.sha1(deck_text.encode()).hexdigest()[:12]
    if key not in _CACHE:
        _CACHE[key] = sim.run_deck(deck_text, name, run_dir(deck_text, name))
    return _CACHE[key]


# ------------------------------------------------------------------ measures
class MeasureError(RuntimeError):
    """A waveform does not contain what the measure needs (e.g. too few edges)."""


def crossings_s(t: np.ndarray, v: np.ndarray, level: float, rising: bool = True) -> np.ndarray:
    """Interpolated times where v crosses level (rising or falling)."""
    a, b = v[:-1] - level, v[1:] - level
    idx = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
    frac = a[idx] / (a[idx] - b[idx])
    return t[idx] + frac * (t[idx + 1] - t[idx])


STEADY_TOL = 0.01   # every period of a steady window within 1 % of their mean
SETTLE_TOL = 2e-4   # a settled window: consecutive periods within 0.02 % of each other
RACE_TOL = 0.25     # a period 25 % off the settled one is a missed or doubled edge, not settling


class NotSettled(MeasureError):
    """The part's periods are still moving at the end of the simulated time."""


def settled_edges(edges: np.ndarray, n_min: int, what: str, tol: float = SETTLE_TOL, skip: int = 2,
                  race_check: bool = True) -> np.ndarray:
    """The edges from the first one after which every period is within `tol` of the one
    before it (the part's own settling, not a fixed time), with at least n_min periods;
    NotSettled otherwise. With race_check, a period (after the first `skip`, start-up) more
    than RACE_TOL off the last one is a missed or doubled edge: a MeasureError, never a
    settling transient."""
    per = np.diff(edges)
    if len(per) < n_min:
        raise NotSettled(f"{what}: {len(per)} periods simulated, need {n_min}")
    odd = np.nonzero(np.abs(per[skip:] / per[-1] - 1.0) > RACE_TOL)[0] if race_check else []
    if len(odd):
        i = odd[0] + skip
        raise MeasureError(f"{what}: period {i} is {per[i] * 1e6:.3f} us against {per[-1] * 1e6:.3f} us: "
                           f"a missed or doubled edge")
    moving = np.nonzero(np.abs(per[1:] / per[:-1] - 1.0) > tol)[0]
    start = 0 if len(moving) == 0 else moving[-1] + 1
    if len(per) - start < n_min:
        raise NotSettled(f"{what}: not settled to {tol:.0e}: last periods "
                         f"{', '.join(f'{p * 1e6:.4f}' for p in per[-4:])} us")
    return edges[start:]


def check_steady(edges: np.ndarray, what: str) -> np.ndarray:
    """The edges of a steady window, or a MeasureError naming the periods (a part still
    starting, a missed or doubled PHI2 or CLK50 toggle)."""
    per = np.diff(edges)
    if len(per) and float(np.max(np.abs(per / per.mean() - 1.0))) > STEADY_TOL:
        raise MeasureError(f"{what} not steady: periods {', '.join(f'{p * 1e6:.2f}' for p in per)} us")
    return edges


def edges_after(t, v, level, t_from_s, rising=True, need=2, what="signal") -> np.ndarray:
    e = crossings_s(t, v, level, rising)
    e = e[e >= t_from_s]
    if len(e) < need:
        raise MeasureError(f"{what}: {len(e)} {'rising' if rising else 'falling'} edges after "
                           f"{t_from_s*1e6:.1f} us, need {need} (no steady oscillation?)")
    return e


def mean_period_s(edges: np.ndarray) -> float:
    return float((edges[-1] - edges[0]) / (len(edges) - 1))


def avg_over_s(t: np.ndarray, y: np.ndarray, t0: float, t1: float) -> float:
    """Time average of y over exactly [t0, t1] (trapezoids on the simulator's own steps, the
    ends interpolated: with microsecond steps a window cut to whole samples is short by up to
    two steps)."""
    m = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]])
    return float(np.trapezoid(yy, tt) / (t1 - t0))
