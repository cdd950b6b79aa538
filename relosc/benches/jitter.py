"""Period jitter from trnoise sources sized from `.noise`: at the op-amp's non-inverting input
(between the divider's VCM and the op-amp) one for each phase, since the op-amp runs at two
operating points, and one in series at the ramp comparator's input (between OUT and it).

1. `.noise` at the operating point of each block gives its input-referred noise density
   S(f) (V^2/Hz, one-sided) and its gain |H(f)| from that input to its output:
   - op-amp, PHI1: bias, divider, op-amp, core and ramp comparator in PHI1 (PHI1 high, PHI2
     low from ideal sources); OUT is held at VTH at DC by a servo that carries Iref as a
     constant current (`opamp_block`). The figure is the whole PHI1 loop's noise at the
     op-amp input (op-amp, its bias, the divider's VCM and R referred there); output OUT.
   - op-amp, PHI2: the same in PHI2 (C2 joined to X, fast bias), OUT held where the step
     puts it; output X, the node whose value C2 keeps when PHI2 ends.
   - comparator: bias, divider and the ramp comparator with its input held at its trip
     point (at VTH plus its offset) by a servo through 1 Gohm into 1 F; output at its
     preamp node o1.
2. `white_equivalent`: the block's bandwidth f_3dB is where |H| falls 3 dB below its value
   at its first flat point above F_LO_HZ (first local minimum of the log-log slope; the op-amp
   loop's |H| = 1 + 1/(j w R C1) only flattens near 50 kHz). The noise over the band is
   v_band^2 = integral of S(f) from F_LO_HZ to f_3dB, with F_LO_HZ = 1 / (jitter window):
   the transient cannot hold slower noise. Its average density is S_eq = v_band^2/(f_3dB - F_LO_HZ).
3. trnoise(sigma dt 0 0) draws an independent Gaussian sample of rms sigma every dt and joins
   the samples by straight lines (checked: rms sigma at the sample times, sqrt(2/3) sigma
   over all times). The sample sequence is a train of impulses of weight sigma*dt every dt,
   i.e. a white two-sided density sigma^2*dt; straight lines between samples are that train
   filtered by a triangle of half-width dt and height 1/dt (area 1), whose transfer is
   sinc^2(f*dt). So the two-sided density is sigma^2*dt*sinc^4(f*dt), one-sided
       S(f) = 2 * sigma^2 * dt * sinc^4(f*dt),   sinc(x) = sin(pi x)/(pi x).
   (The integral of S over 0..inf is 2/3 sigma^2, the interpolated waveform's variance.)
   At low frequency S = 2*sigma^2*dt, i.e. sigma^2 = S * f_nb with f_nb = 1/(2*dt): a white
   density S over the Nyquist band 0..f_nb carries the sample variance sigma^2.
   The source must stay flat across the block's band: dt = 1/(2*K_FLAT*f_3dB) gives
   sinc^4(1/(2*K_FLAT)) = 0.90 at f_3dB with K_FLAT = 4. So
       dt = 1/(2*f_nb), f_nb = K_FLAT*f_3dB,   sigma = sqrt(S_eq*f_nb) = sqrt(S_eq/(2*dt)).
4. Static checks: the comparator held at its trip point, and the op-amp held in PHI2, each with
   its trnoise source at its input (a transient: no device noise); the rms at the output (o1,
   X) against the `.noise` output density there integrated from 1/window up, weighted by the
   source's own roll-off sinc^4(f*dt) (sinc^2 for trrandom), within TOL_STATIC. (Cut off hard at f_nb instead, .noise counts the band f_3dB..f_nb at full
   density where the source has already rolled off: 15 % more.)
5. Jitter: the whole block (the top cell's own instance lines, the two inputs rewired through
   the noise sources) over N_PERIODS CLK50 periods after T_SETTLE_S, for several seeds
   (`setseed`), and once with zero-rms sources (the floor from time steps and edge
   interpolation); also with each source alone. rms period jitter = standard deviation of
   the CLK50 periods, each taken from the PHI2 rising edges CLK50 toggles on (see
   `period_jitter` for the divide-by-two flip-flop race this keeps out).

Seeds: ngspice 45 draws trnoise's white noise from a generator seeded with the process id
(measured: the same deck twice gives different noise, with `setseed`, `set rndseed` or
`.options seed`), so a trnoise run's seed is a label, not a way to repeat it. trrandom type 2
(held Gaussian samples, same low-frequency density, roll-off sinc^2) does repeat with
`setseed`, so every run here uses it (`source_text` default): a seed gives one figure, always.
"""
import hashlib
import json
import math
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from relosc import analysis as an
from relosc import confidence, hand, reports, sim, sizing, spec
from relosc.benches import common as cm
from relosc.benches.settling import _inst
from relosc.blocks import bias, comparator, core, opamp
from relosc.blocks.top import _join_continuations
from relosc.sizing import Design

DOC = Path(__file__).resolve().parents[2] / "docs" / "jitter.md"
OUT = cm.BUILD / "jitter"
N_PERIODS = 24                   # CLK50 periods measured after start-up
SEEDS = (1, 2, 3, 4)
K_FLAT = 4                       # f_nb = K_FLAT * f_3dB
TOL_STATIC = 0.20                # static check: transient rms within 20 % of .noise
TSTEP_S = 50e-9                  # as the steady-state benches
F_START_HZ, F_STOP_HZ, PTS_PER_DEC = 1.0, 100e6, 20
SOURCES = ("opamp", "opamp_phi2", "comparator")
G_SERVO_S = 1e-3
T_MATCH_S = 100e-9               # a CLK50 edge follows its PHI2 rising edge within this
T_DISCARD_S = 50e-6              # static check: start of its window
# static check: a smooth small circuit; gear at default tolerances is 10-30x faster than
# JITTER_OPTIONS there and gives the same rms within 2 % (measured on one seed)
STATIC_OPTIONS = ".options method=gear num_threads=1"


def window_s(d: Design) -> float:
    return N_PERIODS / d.f_out_hz


def f_lo_hz(d: Design) -> float:
    return 1.0 / window_s(d)


# ------------------------------------------------------------------ pure math
def trnoise_params(s_v2_per_hz: float, f_nb_hz: float) -> tuple[float, float]:
    """(v_rms_v, t_step_s) of trnoise giving the one-sided white density s_v2_per_hz up to f_nb_hz:
    t_step = 1/(2 f_nb), v_rms = sqrt(s * f_nb) (see the module docstring)."""
    if not (s_v2_per_hz >= 0 and math.isfinite(s_v2_per_hz)):
        raise ValueError(f"noise density must be finite and >= 0, got {s_v2_per_hz}")
    if not (f_nb_hz > 0 and math.isfinite(f_nb_hz)):
        raise ValueError(f"noise bandwidth must be > 0, got {f_nb_hz}")
    return math.sqrt(s_v2_per_hz * f_nb_hz), 1.0 / (2.0 * f_nb_hz)


def trnoise_density_v2_per_hz(v_rms_v: float, t_step_s: float, f_hz: float = 0.0) -> float:
    """One-sided density of trnoise(v_rms t_step 0 0): 2 v_rms^2 t_step sinc^4(f t_step)."""
    if v_rms_v < 0 or t_step_s <= 0:
        raise ValueError(f"need v_rms >= 0 and t_step > 0, got {v_rms_v}, {t_step_s}")
    return 2.0 * v_rms_v ** 2 * t_step_s * float(np.sinc(f_hz * t_step_s)) ** 4


def band_v2(f_hz: np.ndarray, s_v2_per_hz: np.ndarray, f1_hz: float, f2_hz: float, weight=None) -> float:
    """Integral of a density given on (log-spaced) points from f1 to f2, log-log interpolated,
    optionally times weight(f)."""
    f_hz, s = np.asarray(f_hz, float), np.asarray(s_v2_per_hz, float)
    if not f_hz[0] <= f1_hz < f2_hz <= f_hz[-1]:
        raise ValueError(f"band {f1_hz:.3g}..{f2_hz:.3g} Hz outside the data {f_hz[0]:.3g}..{f_hz[-1]:.3g} Hz")
    fg = np.geomspace(f1_hz, f2_hz, 4000)
    sg = np.exp(np.interp(np.log(fg), np.log(f_hz), np.log(s)))
    if weight is not None:
        sg = sg * weight(fg)
    return float(np.trapezoid(sg, fg))


def f_3db_hz(f_hz: np.ndarray, gain: np.ndarray, f_min_hz: float = 0.0) -> float:
    """Frequency where |H| first falls 3 dB below its value at its first flat point: the first
    local minimum of the log-log slope |d ln|H| / d ln f| at or above f_min_hz (below f_min_hz
    sits the bench's DC servo; far above the band, feed-through can flatten |H| again)."""
    lf, lg = np.log(np.asarray(f_hz, float)), np.log(np.asarray(gain, float))
    slope = np.abs(np.gradient(lg, lf))
    i0 = int(np.searchsorted(lf, math.log(f_min_hz))) if f_min_hz > 0 else 0
    while i0 + 1 < len(lf) and slope[i0 + 1] <= slope[i0]:
        i0 += 1
    ref = lg[i0] - 0.5 * math.log(2.0)
    below = np.nonzero((np.arange(len(lf)) > i0) & (lg < ref))[0]
    if len(below) == 0:
        raise ValueError("gain does not fall 3 dB below its flat value within the .noise range")
    j = int(below[0])
    return float(np.exp(np.interp(ref, [lg[j], lg[j - 1]], [lf[j], lf[j - 1]])))


def white_equivalent(f_hz, in_v2_per_hz, gain, f_low_hz: float) -> dict:
    """trnoise parameters for one input: band f_low_hz..f_3dB, source flat to K_FLAT * f_3dB."""
    f3 = f_3db_hz(f_hz, gain, f_low_hz)
    if not f_low_hz < f3:
        raise ValueError(f"lower band edge {f_low_hz:.3g} Hz is above the bandwidth {f3:.3g} Hz")
    v2 = band_v2(f_hz, in_v2_per_hz, f_low_hz, f3)
    s_eq = v2 / (f3 - f_low_hz)
    v_rms_v, t_step_s = trnoise_params(s_eq, K_FLAT * f3)
    return {"f_3db_hz": f3, "f_lo_hz": f_low_hz, "v_band_rms_v": math.sqrt(v2), "s_eq_v2_per_hz": s_eq,
            "f_nb_hz": K_FLAT * f3, "v_rms_v": v_rms_v, "t_step_s": t_step_s}


# ------------------------------------------------------------------ decks
def _head(title: str, d: Design, c: cm.Cond) -> str:
    return f"""* {title}, {c}
{sim.lib_lines(c.mos, c.res, c.cap)}.include {cm.netlist_path(d)}
.temp {c.temp_c}
Vdd vdd 0 {c.vdd_v}
"""


def _noise_control(out_node: str, src: str, name: str) -> str:
    return f""".control
noise v({out_node}) {src} dec {PTS_PER_DEC} {F_START_HZ:g} {F_STOP_HZ:g}
setplot noise1
write {name}_data.raw onoise_spectrum inoise_spectrum
.endc
.end
"""


def opamp_block(d: Design, c: cm.Cond, src: str, phase: str = "phi1") -> str:
    """Op-amp with its core and comparator load, held in one phase by ideal PHI sources.
    A servo sets OUT at DC: at VTH in PHI1 (where the ramp ends), at VTH + C2*VCM/C1 in PHI2
    (where the step puts it, with C2 joined to X). It draws G_SERVO_S * (OUT - target) out of
    X (fed into X: OUT up, X up, OUT down), i.e. Iref at the DC operating point (OUT within
    Iref/G_SERVO_S = 80 uV of the target);
    its control voltage sits on 1 F, so in .noise and in a transient it is a constant current
    (a 1 GH inductor did the same in .noise, but stopped tight-tolerance transients at their
    first step). `src` is the value of Vnop (in series from VCM to the op-amp's inp)."""
    if phase not in ("phi1", "phi2"):
        raise ValueError(f"phase must be phi1 or phi2, got {phase!r}")
    s = {"vss": "0"}
    v = c.vdd_v
    p2 = phase == "phi2"
    step_v = sizing.derive(d).dv_out_v * v / d.vdd_v if p2 else 0.0
    return f"""{cm.trim_sources(c.code)}
{_inst("Xb", bias.bias(d), **s)}
{_inst("Xd", bias.divider(d), **s)}
Vnop inp vcm {src}
{_inst("Xa", opamp.opamp(d), inp="inp", inm="x", **s)}
{_inst("Xc", core.core(d), trim0="t0", trim1="t1", trim2="t2", trim3="t3", **s)}
{_inst("Xr", comparator.ramp_comparator(d), inp="out", thr="vth", **s)}
Vp1 phi1 0 {0 if p2 else v}
Vp2 phi2 0 {v if p2 else 0}
Vp2b phi2b 0 {0 if p2 else v}
Bsv nsv 0 V=v(out)-v(vth)-{step_v:.6g}
Rsv nsv nhold 1 noisy=0
Csv nhold 0 1
Gsv 0 x nhold 0 {G_SERVO_S:g}
"""


def opamp_phi2_block(d: Design, c: cm.Cond, src: str) -> str:
    return opamp_block(d, c, src, "phi2")


def comparator_block(d: Design, c: cm.Cond, src: str) -> str:
    """Ramp comparator with its input at its trip point (servo on cmp to VDD/2 through
    1 Gohm into 1 F: a short at DC, the input held still above 1 nHz; an inductor there made
    the transient's first steps fail at pbias); `src` is Vn, in series at the comparator's input."""
    s = {"vss": "0"}
    return f"""{_inst("Xb", bias.bias(d), **s)}
{_inst("Xd", bias.divider(d), **s)}
Bsv nsv 0 V=v(vth)+0.01*(v(cmp)-{c.vdd_v / 2:g})
Rsv nsv nin 1e9
Csv nin 0 1
Vn inp nin {src}
{_inst("Xr", comparator.ramp_comparator(d), inp="inp", thr="vth", **s)}
"""


NOISE = {  # block, output node, input source
    "opamp": (opamp_block, "out", "Vnop"),
    # PHI2: what C2 holds when its switch opens is X, which follows the op-amp's inp
    "opamp_phi2": (opamp_phi2_block, "x", "Vnop"),
    "comparator": (comparator_block, "xr.o1", "Vn"),
}


def noise_deck(which: str, d: Design = Design(), c: cm.Cond = cm.TYP) -> str:
    if which not in NOISE:
        raise ValueError(f"noise source must be one of {SOURCES}, got {which!r}")
    block, out, src = NOISE[which]
    return (_head(f"relosc .noise, {which}", d, c) + block(d, c, "dc 0 ac 1")
            + _noise_control(out, src, f"noise_{which}"))


def input_noise(which: str, d: Design = Design(), c: cm.Cond = cm.TYP) -> dict:
    """.noise at the operating point: frequency, input-referred and output densities
    (V^2/Hz, one-sided; ngspice writes V/sqrt(Hz)) and the gain |H| input -> output."""
    w = cm.run(noise_deck(which, d, c), f"noise_{which}")
    f = w["frequency"]
    s_in = w["inoise_spectrum"] ** 2
    s_out = w["onoise_spectrum"] ** 2
    if not (np.all(np.isfinite(s_in)) and np.all(s_in > 0)):
        raise sim.SimulationError(f".noise {which}: input-referred density not positive and finite")
    return {"f_hz": f, "s_in_v2_per_hz": s_in, "s_out_v2_per_hz": s_out, "gain": np.sqrt(s_out / s_in)}


def derive(which: str, d: Design = Design(), c: cm.Cond = cm.TYP) -> dict:
    """Noise of one input and its trnoise parameters (nothing typed in: all from .noise)."""
    n = input_noise(which, d, c)
    return {**white_equivalent(n["f_hz"], n["s_in_v2_per_hz"], n["gain"], f_lo_hz(d)), "noise": n}


def source_text(p: dict, kind: str = "trrandom") -> str:
    """The noise source's value: trnoise (straight lines between samples; ngspice 45 seeds its
    white noise from the process id, so `setseed` does not repeat it) or trrandom type 2
    (Gaussian samples held for t_step; repeats with `setseed`). Both have the low-frequency
    density 2 v_rms^2 t_step; roll-off sinc^4 (trnoise) or sinc^2 (trrandom)."""
    if kind == "trnoise":
        return f"dc 0 trnoise({p['v_rms_v']:.6g} {p['t_step_s']:.6g} 0 0)"
    if kind == "trrandom":
        return f"dc 0 trrandom(2 {p['t_step_s']:.6g} 0 {p['v_rms_v']:.6g} 0)"
    raise ValueError(f"noise source kind must be trnoise or trrandom, got {kind!r}")


ROLL_OFF_POWER = {"trnoise": 4, "trrandom": 2}


# ------------------------------------------------------------------ static check
# which sources are checked statically: (output node, transient window, start of the window,
# options, source kind). The op-amp in PHI2 starts from its exact operating point (no servo to
# settle, unlike the comparator's), so its window opens at 5 us; its source steps every ~30 ns
# and the solver needs 1-3 min per 20 us there (a 10-30x spread between netlists that differ in
# one switch width: the run time is not a design figure), so its window is 50 us (band from
# 20 kHz; below that the PHI2 loop's noise at X is a few % of its power).
# Tolerances: the comparator's o1 moves by mV (gain 30), gear at default tolerances suffices;
# X moves by a few 100 uV around 0.72 V, below reltol=1e-3 of it: default tolerances added
# their own error there (transient 1.6x the .noise density), so X gets the settling bench's.
# Source kind: held samples (trrandom) jump every t_step, and at the PHI2 check's tolerances
# and 28 ns steps the solver crawled through each jump (over 20 min, against 97 s with the
# straight-line trnoise); that check uses trnoise (not repeatable: its rms moves by about 2 %).
STATIC = {"comparator": ("xr.o1", None, T_DISCARD_S, STATIC_OPTIONS, "trrandom"),
          "opamp_phi2": ("x", 50e-6, 5e-6, ".options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-15 num_threads=1", "trnoise")}


def static_window_s(which: str, d: Design) -> float:
    if which not in STATIC:
        raise ValueError(f"static check is for {sorted(STATIC)}, got {which!r}")
    return STATIC[which][1] or window_s(d)


def static_deck(which: str, p: dict, d: Design, c: cm.Cond, seed: int, kind: str = "trrandom",
                t_window_s: float | None = None) -> str:
    """t_window_s: a window of another length than the check's (a seed-repeat test)."""
    block, (node, _, t_discard_s, options, _) = NOISE[which][0], STATIC[which]
    t_stop = t_discard_s + (t_window_s or static_window_s(which, d))
    return (_head(f"relosc static {kind} check, {which}, seed {seed}", d, c) + options + "\n"
            + block(d, c, source_text(p, kind)) + f""".control
setseed {seed}
tran {p['t_step_s'] / 4:.6g} {t_stop:.6g}
write static_data.raw v({node})
.endc
.end
""")


def out_noise_rms_v(p: dict, which: str, d: Design = Design(), kind: str | None = None) -> float:
    """rms at the block's output (STATIC[which][0]) from .noise, over the static check's band,
    weighted by the source's roll-off: what the static transient must reproduce."""
    kind = kind or STATIC[which][4]
    n, dt = p["noise"], p["t_step_s"]
    f_lo = max(p["f_lo_hz"], 1.0 / static_window_s(which, d))
    return math.sqrt(band_v2(n["f_hz"], n["s_out_v2_per_hz"], f_lo, float(n["f_hz"][-1]),
                             lambda f: np.sinc(f * dt) ** ROLL_OFF_POWER[kind]))


def static_check(p: dict | None = None, d: Design = Design(), c: cm.Cond = cm.TYP, seed: int = 1,
                 kind: str | None = None, which: str = "comparator", t_window_s: float | None = None) -> dict:
    """A block held at its operating point with its derived trnoise at its input (comparator at
    its trip point, output o1; op-amp in PHI2, output X): rms at the output from the transient
    and from .noise (output density from 1/window up, weighted by the source's own roll-off
    sinc^4(f t_step), which the transient has too)."""
    p = p or derive(which, d, c)
    kind = kind or STATIC[which][4]
    v_noise = out_noise_rms_v(p, which, d, kind)
    w = cm.run(static_deck(which, p, d, c, seed, kind, t_window_s), "static")
    t, v = w["time"], w[f"v({STATIC[which][0]})"]
    tu = np.arange(STATIC[which][2], t[-1], p["t_step_s"] / 4)
    v_tran = float(np.std(np.interp(tu, t, v)))
    return {"which": which, "v_noise_rms_v": v_noise, "v_tran_rms_v": v_tran, "ratio": v_tran / v_noise,
            "seed": seed, "kind": kind, "tol": TOL_STATIC, "ok": abs(v_tran / v_noise - 1.0) <= TOL_STATIC}


# ------------------------------------------------------------------ jitter
def noisy_top(d: Design, p: dict) -> str:
    """The top cell's own SPICE subcircuit as `relosc_jit`, with the op-amp's inp and the
    ramp comparator's input rewired through the noise sources. `p` holds the parameters of
    "opamp" (PHI1), "opamp_phi2" (None: no PHI2 source, see run_all) and "comparator". The op-amp's source is the PHI1 one while
    PHI1 and the PHI2 one while PHI2: each is sized at the operating point of its phase, and
    a bench-only B source hands over with the DUT's own PHI2 (X, and with it what C2 keeps
    when its switch opens, follows the source through the PHI2 loop)."""
    lines = _join_continuations(cm.netlist_path(d).read_text())
    i0 = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt relosc "))
    i1 = next(i for i in range(i0, len(lines)) if lines[i].lower().startswith(".ends"))
    body = lines[i0 + 1:i1]
    rewire = {"xamp": ("vcm", "vcm_n", "opamp"), "xrcmp": ("out", "out_n", "ramp_comparator")}
    for k, ln in enumerate(body):
        toks = ln.split()
        if toks and toks[0].lower() in rewire:
            old, new, model = rewire.pop(toks[0].lower())
            if toks[1] != old or toks[-1] != model:
                raise ValueError(f"relosc netlist: {toks[0]} is not {model} with input {old}: {ln}")
            body[k] = " ".join([toks[0], new] + toks[2:])
    if rewire:
        raise ValueError(f"relosc netlist: instances {sorted(rewire)} not found")
    return "\n".join([lines[i0].replace("relosc", "relosc_jit", 1)] + body + [
        f"Vnop1 nop1 0 {source_text(p['opamp'])}",
        f"Vnop2 nop2 0 {source_text(p['opamp_phi2']) if p['opamp_phi2'] else 'dc 0'}",
        "Bnop vcm_n vcm V=v(nop1)+(v(nop2)-v(nop1))*min(max(v(phi2)/v(vdd),0),1)",
        f"Vncmp out_n out {source_text(p['comparator'])}",
        ".ends"])


# the jitter transient resolves ns in 50 us periods: it keeps the tight tolerance of before
# issue 15 (the benches' reltol 2e-4 is held to 0.001 % of the period, about 0.5 ns)
JITTER_OPTIONS = ".options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 num_threads=1"


def jitter_deck(d: Design, c: cm.Cond, p: dict, seed: int, n_periods: int = N_PERIODS,
                tstep_s: float = TSTEP_S) -> str:
    t_stop = cm.T_SETTLE_S + (n_periods + 1.3) / d.f_out_hz
    return f"""* relosc period jitter, seed {seed}, {c}
{sim.lib_lines(c.mos, c.res, c.cap)}.include {cm.netlist_path(d)}
{noisy_top(d, p)}
.temp {c.temp_c}
{JITTER_OPTIONS}
Vdd vdd 0 pwl(0 0 10u {c.vdd_v})
{cm.trim_sources(c.code)}
Xdut vdd 0 t0 t1 t2 t3 clk50 pulse relosc_jit
Cl1 clk50 0 {cm.LOAD_F}
Cl2 pulse 0 {cm.LOAD_F}
.control
setseed {seed}
save v(clk50) v(xdut.phi2)
tran {tstep_s:g} {t_stop:g}
write jitter_data.raw v(clk50) v(xdut.phi2)
.endc
.end
"""


def period_jitter(p: dict, seed: int, d: Design = Design(), c: cm.Cond = cm.TYP,
                  n_periods: int = N_PERIODS) -> dict:
    """CLK50 periods after start-up, each the time from a PHI2 rising edge to the second one
    after it (the edges CLK50 toggles on), and their standard deviation (s). The CLK50 edges
    themselves are checked too: an edge that follows no PHI2 rising edge within T_MATCH_S is
    the divide-by-two flip-flop racing when one simulator step spans a whole PHI2 -> PHI1
    change (seen with the noise sources: a 1.5 ns step took PHI2 1.2 -> 0 V, PHI1 0 -> 1.2 V
    and CLK50 at once); those runs' CLK50 periods are kept in the record, not in the figure."""
    w = cm.run(jitter_deck(d, c, p, seed, n_periods), "jitter")
    return {"seed": seed, **measure_periods(w, c.vdd_v / 2, n_periods)}


def measure_periods(w: dict, v_half: float, n_periods: int = N_PERIODS) -> dict:
    """The figures of `period_jitter` from a run's vectors (time, v(clk50), v(xdut.phi2))."""
    t = w["time"]
    phi2 = cm.edges_after(t, w["v(xdut.phi2)"], v_half, cm.T_SETTLE_S, True, 2 * n_periods + 2, "PHI2")
    clk = np.sort(np.concatenate([cm.crossings_s(t, w["v(clk50)"], v_half, r) for r in (True, False)]))
    clk = clk[clk >= phi2[0]]
    lag = clk[:, None] - phi2[None, :]
    matched = np.any((lag >= 0) & (lag <= T_MATCH_S), axis=1)
    up = cm.edges_after(t, w["v(clk50)"], v_half, phi2[0], True, 2, "CLK50")
    i0 = int(np.argmin(np.abs(phi2 - up[0])))       # the PHI2 edge CLK50 first rises on
    starts = phi2[i0::2]
    if len(starts) < n_periods + 1:
        raise cm.MeasureError(f"PHI2: {len(starts) - 1} CLK50 periods after start-up, need {n_periods}")
    per = np.diff(starts[:n_periods + 1])
    per_clk = np.diff(up[:n_periods + 1])
    return {"periods_s": per.tolist(), "mean_period_s": float(per.mean()),
            "rms_jitter_s": float(np.std(per, ddof=1)),
            "clk50_periods_s": per_clk.tolist(), "rms_jitter_clk50_s": float(np.std(per_clk, ddof=1)),
            "n_flipflop_races": int(np.sum(~matched)), "t_races_s": clk[~matched].tolist()}


def _strip(p: dict) -> dict:
    return {k: v for k, v in p.items() if k != "noise"}


def _job(kind: str, arg, d: Design = Design(), c: cm.Cond = cm.TYP):
    t0 = time.time()
    if kind == "derive":
        out = derive(arg, d, c)
    elif kind == "static":
        which, p = arg
        out = static_check(p, d, c, which=which)
    else:
        p, seed, n_periods = arg
        out = period_jitter(p, seed, d, c, n_periods)
    return out, time.time() - t0


def kept_on_c2_s(v_x_rms_v: float, vcm_v: float, t_core_s: float, divide: int) -> float:
    """rms period jitter from the noise at X that C2 keeps when PHI2 ends (relosc.analysis)."""
    return an.jitter_charge_s(v_x_rms_v, vcm_v, t_core_s, divide)


BREAKDOWN = {"op-amp PHI1 source only": ("opamp",), "op-amp PHI2 source only": ("opamp_phi2",),
             "comparator source only": ("comparator",), "floor (all sources 0 V rms)": ()}


def run_all(d: Design = Design(), c: cm.Cond = cm.TYP, seeds=SEEDS, jobs: int | None = None,
            n_periods: int = N_PERIODS, breakdown: bool = True, static: bool = True,
            phi2_in_transient: bool = True, alone: tuple = ()) -> dict:
    """The .noise runs, then (at most `jobs` processes) the static checks, the jitter runs per
    seed with every source, and (breakdown) one run with each source alone and the floor.

    phi2_in_transient=False (the short form the spec check runs in CI): the PHI2 source, whose
    ~30 ns steps make a run 3x slower, stays out of the transient; its term is added in
    quadrature from the rms at X as sqrt(2) T_core v_x / VCM (C2 keeps X when PHI2 ends):
    the PHI2 static check's transient rms, or without static checks (static=False; the
    tests run them) the .noise rms at X that check holds the transient to. The full run (`make jitter`) measures all three sources in one
    transient and each alone, which shows that the terms add in quadrature."""
    if not seeds:
        raise ValueError("need at least one seed")
    if n_periods < 4:
        raise ValueError(f"need at least 4 CLK50 periods for an rms, got {n_periods}")
    cm.netlist_path(d)   # written once here, before the workers read it
    with ProcessPoolExecutor(max_workers=jobs or cm.n_jobs()) as ex:
        futs = {w: ex.submit(_job, "derive", w, d, c) for w in SOURCES}
        p = {w: f.result()[0] for w, f in futs.items()}
        p_run = p if phi2_in_transient else {**p, "opamp_phi2": None}
        cases = {f"seed {s}": (p_run, s, n_periods) for s in seeds}
        if breakdown:
            cases.update({k: ({w: p[w] if w in on else {**p[w], "v_rms_v": 0.0} for w in SOURCES},
                              seeds[0], n_periods) for k, on in BREAKDOWN.items()})
        # `alone`: each named transient source by itself (the others at 0 V), first seed: the
        # sum in quadrature of these is the independent check of the all-sources figure
        cases.update({f"{w} alone": ({x: (p_run[x] if x == w or p_run[x] is None else {**p_run[x], "v_rms_v": 0.0})
                                      for x in SOURCES}, seeds[0], n_periods) for w in alone})
        jf = {k: ex.submit(_job, "jitter", v, d, c) for k, v in cases.items()}
        sf = {w: ex.submit(_job, "static", (w, p[w]), d, c) for w in (STATIC if static else ())}
        runs = {k: f.result() for k, f in jf.items()}
        statics = {w: f.result()[0] for w, f in sf.items()}
    both = [k for k in cases if k.startswith("seed ")]
    per_seed_ns = {k: 1e9 * runs[k][0]["rms_jitter_s"] for k in both}
    pooled_ns = 1e9 * float(np.std(np.concatenate([runs[k][0]["periods_s"] for k in both]), ddof=1))
    if phi2_in_transient:
        phi2_term_ns, total_ns = None, float(np.mean(list(per_seed_ns.values())))
    else:
        t_core_s = runs[both[0]][0]["mean_period_s"] / d.divide
        v_x = (statics["opamp_phi2"]["v_tran_rms_v"] if static
               else out_noise_rms_v(p["opamp_phi2"], "opamp_phi2", d))
        phi2_term_ns = 1e9 * kept_on_c2_s(v_x, d.k_cm * c.vdd_v, t_core_s, d.divide)
        total_ns = math.hypot(pooled_ns, phi2_term_ns)
    return {
        "sources": {w: _strip(v) for w, v in p.items()},
        "spectra": {w: {k: v.tolist() for k, v in p[w]["noise"].items()} for w in SOURCES},
        "static": statics,
        "runs": {k: {**r[0], "rms_jitter_ns": 1e9 * r[0]["rms_jitter_s"],
                     "rms_jitter_clk50_ns": 1e9 * r[0]["rms_jitter_clk50_s"], "run_time_s": r[1]}
                 for k, r in runs.items()},
        "rms_jitter_ns_per_seed": per_seed_ns,
        "alone_ns": {w: 1e9 * runs[f"{w} alone"][0]["rms_jitter_s"] for w in alone},
        "rms_jitter_ns_mean": float(np.mean(list(per_seed_ns.values()))),
        "rms_jitter_ns_pooled": pooled_ns,
        "phi2_in_transient": phi2_in_transient, "phi2_term_ns": phi2_term_ns, "rms_jitter_ns": total_ns,
        "n_flipflop_races": int(sum(r[0]["n_flipflop_races"] for r in runs.values())),
        "hand": hand.jitter_ns(d, sizing.derive(d)),
        "spec_max_ns": spec.load()["jitter"]["max"],
        "n_periods": n_periods, "tstep_s": TSTEP_S, "t_settle_s": cm.T_SETTLE_S, "vcm_v": d.k_cm * c.vdd_v,
        "netlist_sha1": hashlib.sha1(cm.netlist_path(d).read_bytes()).hexdigest(),
    }


SHORT_KEYS = ("rms_jitter_ns_pooled", "rms_jitter_ns_per_seed", "phi2_term_ns", "rms_jitter_ns", "n_periods",
              "n_flipflop_races", "netlist_sha1")


def short_form(d: Design = Design(), seeds: tuple = (1,), n_periods: int = 16, jobs: int | None = None) -> dict:
    """The short form the spec check's CI sample runs (the [checker]'s jitter seeds and periods;
    the PHI2 term from .noise, no static checks): `make jitter` runs it too and stores it, so
    the sample is held to the same draw."""
    return run_all(d, seeds=tuple(seeds), n_periods=n_periods, breakdown=False, static=False,
                   phi2_in_transient=False, jobs=jobs)


def short_form_score(r: dict, conf: float) -> dict:
    """A score, not a gate: whether the full estimate (bound_ns) lies inside the stored short
    form's two-sided interval at `conf` (its pooled rms over its degrees of freedom, the PHI2
    term in quadrature)."""
    sf = r["short_form"]
    dof = bound_ns(sf, conf)["dof"]
    lo, hi = confidence.rms_interval(sf["rms_jitter_ns_pooled"], dof, conf)
    lo, hi = math.hypot(lo, sf["phi2_term_ns"] or 0.0), math.hypot(hi, sf["phi2_term_ns"] or 0.0)
    est = bound_ns(r, conf)["estimate"]
    return {"lo_ns": lo, "hi_ns": hi, "estimate_ns": est, "inside": lo <= est <= hi, "dof": dof}


def _short_form_lines(r: dict) -> str:
    """docs/jitter.md's lines on the stored short form (the CI sample repeats it) and its score."""
    sf = r.get("short_form")
    if not isinstance(sf, dict):
        return "- short form: not run with this report"
    conf = float(spec.load_all()["checker"]["confidence"])
    sc = short_form_score(r, conf)
    return (f"- short form, as the CI sample runs it (seeds {sf['seeds']} x {sf['n_periods']} periods, PHI2 term "
            f"{sf['phi2_term_ns']:.4g} ns from .noise): pooled {sf['rms_jitter_ns_pooled']:.4g} ns; the CI sample "
            f"must repeat it within 1 %\n"
            f"- score (not a gate): the full estimate {sc['estimate_ns']:.4g} ns lies "
            f"{'inside' if sc['inside'] else 'outside'} the short form's {100 * conf:g} % interval "
            f"{sc['lo_ns']:.4g} .. {sc['hi_ns']:.4g} ns ({sc['dof']} degrees of freedom): one short draw falls "
            f"outside its own interval one time in {1 / (1 - conf):.0f}")


# ------------------------------------------------------------------ report
HAND_SIGMA = {"opamp": "_sigma_opamp_uv", "opamp_phi2": "_sigma_x_phi2_uv", "comparator": "_sigma_comp_uv"}
WHERE = {"opamp": "op-amp inp, PHI1 (whole PHI1 loop referred there; deciding output OUT)",
         "opamp_phi2": "op-amp inp, PHI2 (C2 joined; what C2 keeps is X)",
         "comparator": "ramp comparator input (at its trip point; output o1)"}


def bound_ns(r: dict, conf: float = 0.95) -> dict:
    """The pooled rms period jitter of a run: {seeds, dof, estimate, upper} (ns), the estimate
    and its upper bound at `conf` each with the PHI2 term from .noise in quadrature when it
    was not in the transient (the term is a .noise figure, not a sample: it adds to the
    bound, not to the estimate's variance)."""
    n_seeds = len(r["rms_jitter_ns_per_seed"])
    dof = n_seeds * r["n_periods"] - 1
    extra = r.get("phi2_term_ns") or 0.0
    return {"seeds": n_seeds, "dof": dof, "estimate": math.hypot(r["rms_jitter_ns_pooled"], extra),
            "upper": math.hypot(confidence.rms_upper_bound(r["rms_jitter_ns_pooled"], dof, conf), extra)}


def render(r: dict) -> str:
    s, h = r["sources"], r["hand"]
    rows = [f"| {w}: {WHERE[w]} | {1e9 * math.sqrt(v['s_eq_v2_per_hz']):.4g} | {v['f_3db_hz'] / 1e3:.4g} | "
            f"{1e6 * v['v_band_rms_v']:.4g} | {1e6 * v['v_rms_v']:.4g} | {1e9 * v['t_step_s']:.4g} | "
            f"{h[HAND_SIGMA[w]]:.4g} |" for w, v in s.items()]
    statics = "\n".join(
        f"| {w} | {1e6 * st['v_tran_rms_v']:.4g} | {1e6 * st['v_noise_rms_v']:.4g} | {st['ratio']:.3f} | "
        f"+-{100 * st['tol']:.0f} % | **{'pass' if st['ok'] else 'FAIL'}** |" for w, st in r["static"].items())
    runs = "\n".join(f"| {k} | {v['rms_jitter_ns']:.4g} | {v['rms_jitter_clk50_ns']:.4g} | {v['n_flipflop_races']} | "
                     f"{1e6 * v['mean_period_s']:.5g} | {v['run_time_s']:.0f} |" for k, v in r["runs"].items())
    bnd = bound_ns(r)
    n_seeds, dof, hi_ns = bnd["seeds"], bnd["dof"], bnd["upper"]
    verdict = "meets" if hi_ns <= r["spec_max_ns"] else "FAILS"
    # X follows the op-amp's inp in PHI2, so C2 leaves PHI2 charged to VCM + v_n: a charge
    # error C2*v_n per core period, dT = T_core*v_n/VCM; two independent ones per CLK50 period
    t_core_s = next(iter(r["runs"].values()))["mean_period_s"] / 2
    x_rms_v = r["static"]["opamp_phi2"]["v_noise_rms_v"] if "opamp_phi2" in r["static"] else float("nan")
    kept_ns = 1e9 * kept_on_c2_s(x_rms_v, r["vcm_v"], t_core_s, 2)
    hand_rows = "\n".join(f"  - {k}: {v:.3g} ns" for k, v in h.items() if not k.startswith("_"))
    return f"""# Period jitter (generated by `make jitter`, relosc/benches/jitter.py)

{r.get('made') or 'run not recorded'}

Three noise sources, sized from `.noise` at the operating point of each (nothing typed in).
The op-amp has two operating points, so its source at the non-inverting input is two: the
PHI1 one while PHI1, the PHI2 one while PHI2 (a bench-only B source hands over on the DUT's
own PHI2). The third is in series at the ramp comparator's input. Band: {s['opamp']['f_lo_hz']:.4g} Hz
(1 / jitter window) to each block's f_3dB; each trnoise source is flat to {K_FLAT} x f_3dB:
t_step = 1/(2 {K_FLAT} f_3dB), v_rms = sqrt(S_eq/(2 t_step)) (derivation in the module docstring);
trrandom type 2 (held samples, repeatable with `setseed`).

| source | S_eq (nV/rtHz) | f_3dB (kHz) | rms in band (uV) | trnoise v_rms (uV) | trnoise t_step (ns) | hand sigma (uV) |
|---|---|---|---|---|---|---|
{chr(10).join(rows)}

Hand sigma: relosc.hand (integrated noise at the deciding node over its own bandwidth; for
PHI2, at X).

## Static checks (block held at its operating point, trnoise at its input, no device noise)

rms at the block's output from the transient against the `.noise` output density integrated
from 1/window up, weighted by the source's roll-off (sinc^2(f t_step) for held samples):

| block | transient (uV) | .noise (uV) | ratio | tolerance | |
|---|---|---|---|---|---|
{statics}

## Period jitter (CLK50, {r['n_periods']} periods after {r['t_settle_s'] * 1e6:.0f} us, tran step {r['tstep_s'] * 1e9:.0f} ns)

| run | rms period jitter (ns) | from the CLK50 edges (ns) | flip-flop races | mean period (us) | run time (s) |
|---|---|---|---|---|---|
{runs}

A CLK50 period is taken from the PHI2 rising edges CLK50 toggles on (PHI2 to the second PHI2
after it). The CLK50 edges themselves give the same figure unless the divide-by-two flip-flop
raced (a CLK50 edge with no PHI2 rising edge just before it, where one simulator step spanned
the whole PHI2 -> PHI1 change); that moves the divider by a whole core period, not the core's edges.

- every source, mean over seeds: **{r['rms_jitter_ns_mean']:.4g} ns** (all periods pooled: {r['rms_jitter_ns_pooled']:.4g} ns);
  flip-flop races in all runs: {r['n_flipflop_races']};
  one seed's {r['n_periods']} periods give the rms within about +-{100 / math.sqrt(2 * (r['n_periods'] - 1)):.0f} % (1 sigma)
- sources are trrandom (held Gaussian samples): the same seed gives the same run
- hand (relosc.hand):
{hand_rows}
  (R current noise and kT/C2 are not in this transient)
- upper 95 % confidence bound of the pooled rms ({n_seeds} seed(s) x {r['n_periods']} periods, {dof} degrees of
  freedom{', PHI2 term from .noise in quadrature' if r.get('phi2_term_ns') else ''}): **{hi_ns:.4g} ns**
- spec: at most {r['spec_max_ns']:g} ns, judged at that bound: {verdict}
{_short_form_lines(r)}

Reading: in PHI2, X follows the op-amp's inp, so C2 leaves PHI2 charged to VCM plus the
noise at X then: a charge error C2 v_n per core period that the balance remembers,
sqrt(2) T_core v_x / VCM = {kept_ns:.3g} ns per CLK50 period with the static check's
{1e6 * x_rms_v:.3g} uV at X. Milestone 2's first bench sized one op-amp source at the PHI1 operating
point only (398 uV sample rms, flat to 1.2 MHz) and so put 19.5 ns on C2 where the PHI2 loop
holds about 150 uV; it measured 22 ns.

Wall time: {r.get('wall_time_s', float('nan')):.0f} s.
"""


def main(argv=None) -> int:
    import sys
    if "--report" in (sys.argv[1:] if argv is None else argv):     # re-render docs/jitter.md
        rep = reports.load("jitter")
        DOC.write_text(render({**rep, "made": reports.made_by("make jitter", rep)}))
        print(DOC.read_text())
        return 0
    t0 = time.time()
    r = run_all()
    from relosc.benches import sample     # sample imports this module
    pl = sample.plan(Design())
    sf = short_form(Design(), pl["jitter_seeds"], pl["jitter_periods"])
    r["short_form"] = {"seeds": list(pl["jitter_seeds"]), **{k: sf[k] for k in SHORT_KEYS}}
    r["wall_time_s"] = time.time() - t0
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "jitter.json").write_text(json.dumps(r, indent=1, default=float))
    # the committed full report: everything but the noise spectra (build/jitter/jitter.json has them)
    rep = reports.write("jitter", {k: v for k, v in r.items() if k != "spectra"}, r["netlist_sha1"])
    r["made"] = reports.made_by("make jitter", reports.load("jitter"))
    DOC.write_text(render(r))
    print(DOC.read_text())
    print(f"wrote {DOC}, {rep} and {OUT / 'jitter.json'} ({r['wall_time_s']:.0f} s)")
    # a measurement, not a verdict: exit 1 only when a static check failed (the run does not
    # measure what it claims); the row is judged by the spec check (make spec)
    return 0 if all(st["ok"] for st in r["static"].values()) else 1


if __name__ == "__main__":
    raise SystemExit(main())
