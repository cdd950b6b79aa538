"""Steady-state benches on one transient of the whole block: period/frequency of CLK50,
its duty, the PULSE width, the CLK50 edge PULSE rises with and the supply power. Each is
its own function measuring one figure; they read the same deck, which runs once.

Every figure is read from a settled window: the CLK50 periods from the first one after
which consecutive periods agree within cm.SETTLE_TOL (0.02 %), found in the part's own
waveform. A part that has not settled within the simulated periods is simulated again for
longer (N_TRY, by count of periods); one that never settles is an error naming it. The
same deck also measures period, duty, pulse and power with ngspice `meas` statements over
its last MEAS_PERIODS periods: `check_meas` holds the figures to them (MEAS_TOL). The
run starts with the VDD ramp, so start-up (relosc.benches.startup) is read from it too.
"""
import re
from dataclasses import replace

import numpy as np

from relosc import analysis as an
from relosc.benches import common as cm
from relosc.benches import startup
from relosc.sizing import Design

T_RAMP_S = startup.T_RAMP_S                       # VDD ramp 0 -> VDD
N_TRY = {"short": (5, 10, 20), "long": (12, 24)}   # CLK50 periods simulated after the ramp, in turn
N_PICK = {"short": (5, 10), "long": (8, 16)}       # ... and after the trim is stepped to the picked code
N_SETTLED = {"short": 3, "long": 8}               # settled periods a figure is read from
MEAS_PERIODS = 2                                  # meas window: the last two CLK50 periods
MEAS_TOL = 2e-3                                   # figures within 0.2 % of the meas ones
TSTEP_S = cm.TSTEP_S
SAVES = ["v(clk50)", "v(pulse)", "v(xdut.phi2)", "i(vdd)"]


def _meas_lines(c: cm.Cond, t_from_s: float, tag: str = "", append: bool = False) -> str:
    """meas statements over the MEAS_PERIODS periods after t_from_s, written as one line
    `MEAS<tag> t1 period high pulse current` to steady_meas.txt (appended, or a new file)."""
    h = c.vdd_v / 2
    return (f"meas tran m_t1 WHEN v(clk50)={h:g} RISE=1 TD={t_from_s:g}\n"
            f"meas tran m_t3 WHEN v(clk50)={h:g} RISE={MEAS_PERIODS + 1} TD={t_from_s:g}\n"
            f"meas tran m_f1 WHEN v(clk50)={h:g} FALL=1 TD=$&m_t1\n"
            f"meas tran m_p1 WHEN v(pulse)={h:g} RISE=1 TD=$&m_t1\n"
            f"meas tran m_p2 WHEN v(pulse)={h:g} FALL=1 TD=$&m_p1\n"
            f"let m_per = (m_t3 - m_t1) / {MEAS_PERIODS}\nlet m_hi = m_f1 - m_t1\nlet m_pw = m_p2 - m_p1\n"
            f"let m_a = m_t1 + m_per / 4\nlet m_b = m_t3 + m_per / 4\n"
            # INTEG, not AVG: with microsecond steps ngspice 45's AVG read 0.48 % high here
            f"meas tran m_q INTEG i(vdd) FROM=$&m_a TO=$&m_b\nlet m_i = m_q / (m_b - m_a)\n"
            f'echo "MEAS{tag} $&m_t1 $&m_per $&m_hi $&m_pw $&m_i" {">>" if append else ">"} steady_meas.txt\n')


def _t_meas(t_stop_s: float, d: Design) -> float:
    """Where the meas window starts: MEAS_PERIODS + 1 rising edges and a quarter before the
    stop, for parts up to 25 % slow."""
    return t_stop_s - 1.25 * (MEAS_PERIODS + 1.5) / d.f_out_hz


def steady_deck(d: Design, c: cm.Cond, form: str, n_periods: int | None = None, tstep_s: float = TSTEP_S,
                options: str = cm.OPTIONS) -> str:
    """Power-up and n_periods CLK50 periods at the part's code (c.code, fixed)."""
    n = N_TRY[form][0] if n_periods is None else n_periods
    t_stop = T_RAMP_S + (n + 0.3) / d.f_out_hz
    return cm.deck(f"relosc steady state, {c}", d, c, f"pwl(0 0 {T_RAMP_S:g} {c.vdd_v})",
                   f"tran {tstep_s:g} {t_stop:g}", SAVES, "steady", form=form,
                   after=_meas_lines(c, _t_meas(t_stop, d)), options=options)


# ------------------------------------------------------------ one power-up, trimmed as on a tester
def pick_bounds(d: Design) -> list[float]:
    """R*C ratios (f_target x period at the mid code) where the code a tester picks changes:
    code k+1 beats code k below bounds[k] (analysis.best_trim_code: the nearest frequency)."""
    a = [1.0 + d.trim_step * (k - d.trim_mid) for k in range(16)]
    return [(1.0 / a[k] + 1.0 / a[k + 1]) / 2.0 for k in range(15)]


def code_from_bounds(d: Design, x_rc: float) -> int:
    """The code the deck's control lines pick for a part of R*C ratio x_rc (their twin in Python)."""
    return sum(x_rc < b for b in pick_bounds(d))


def _pick_lines(d: Design, c: cm.Cond, t_stop_mid_s: float) -> str:
    """Control lines run when the transient stops after the mid-code window: its period from
    meas, the code a tester picks from it (pick_bounds), written to steady_pick.txt, the trim
    bit sources stepped to it."""
    lines = [_meas_lines(c, _t_meas(t_stop_mid_s, d), "_MID"),
             f"let xrc = m_per * {d.f_out_hz:g}", "let code = 0"]
    lines += [f"if xrc < {b:.12g}\n  let code = {k + 1}\nend" for k, b in enumerate(pick_bounds(d))]
    lines.append('echo "PICK $&m_per $&code" > steady_pick.txt')
    for i in range(4):
        lines.append(f"let bit{i} = floor(code / {2 ** i}) - 2 * floor(code / {2 ** (i + 1)})")
        lines.append(f"alter vb{i} dc = bit{i}")
    lines += ["delete all", "resume"]
    return "\n".join(lines) + "\n"


def pick_deck(d: Design, c: cm.Cond, form: str, n_mid: int, n_pick: int, tstep_s: float = TSTEP_S,
              options: str = cm.OPTIONS) -> str:
    """One power-up: n_mid CLK50 periods at the mid code (c.code), then the transient stops,
    the code a tester picks from the mid window's period is computed in the deck, the trim
    inputs step to it, and the same transient runs n_pick periods more. The trim inputs are
    VDD times a bit source (0 or 1) the deck alters."""
    t_mid = T_RAMP_S + (n_mid + 0.3) / d.f_out_hz
    t_stop = t_mid + (n_pick + 0.3) / d.f_out_hz
    bits = "\n".join(f"Vb{i} b{i} 0 dc {(c.code >> i) & 1}\nBt{i} t{i} 0 v=v(vdd)*v(b{i})" for i in range(4))
    tran = f"stop when time > {t_mid:g}\ntran {tstep_s:g} {t_stop:g}\n" + _pick_lines(d, c, t_mid)
    return cm.deck(f"relosc steady state, trimmed in one power-up, {c}", d, c, f"pwl(0 0 {T_RAMP_S:g} {c.vdd_v})",
                   tran, SAVES, "steady", form=form, after=_meas_lines(c, _t_meas(t_stop, d), "_PICK", append=True),
                   options=options, trim=bits)


# ------------------------------------------------------------ the reference deck
# The steady bench as it was before issue 15 (fixed 80 us skip, 3 CLK50 periods, Gear at
# reltol 1e-4): kept to hold every cheaper deck to it (tests/test_speed.py, make bench-speed).
REF_OPTIONS = ".options method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-16 num_threads=1"
# the step check's deck: the bench's options at half the reltol (with a 50 ns step cap)
TIGHT_OPTIONS = cm.OPTIONS.replace("reltol=2e-4", "reltol=1e-4")
REF_SKIP_S = 80e-6
REF_PERIODS = 3


def reference_deck(d: Design, c: cm.Cond) -> str:
    t_stop = REF_SKIP_S + (REF_PERIODS + 0.3) / d.f_out_hz + 2e-6
    return cm.deck(f"relosc steady state (reference deck), {c}", d, c, f"pwl(0 0 {T_RAMP_S:g} {c.vdd_v})",
                   f"tran 50n {t_stop:g}", SAVES, "steady", options=REF_OPTIONS)


def reference_figures(d: Design = Design(), c: cm.Cond = cm.TYP) -> dict:
    """Period, duty, pulse width and power of the reference deck, measured as it was: whole
    CLK50 periods after the fixed skip."""
    w = cm.run(reference_deck(d, c), "steady")
    t, half = w["time"], c.vdd_v / 2
    up = cm.edges_after(t, w["v(clk50)"], half, REF_SKIP_S, True, 3, "CLK50 (reference deck)")
    dn = cm.crossings_s(t, w["v(clk50)"], half, rising=False)
    pr = cm.crossings_s(t, w["v(pulse)"], half, True)
    pr = pr[pr >= REF_SKIP_S]
    pf = cm.crossings_s(t, w["v(pulse)"], half, rising=False)
    per = cm.mean_period_s(up)
    return {"period_s": per,
            "duty_pct": 100.0 * float(np.mean([dn[(dn > a) & (dn < b)][0] - a for a, b in zip(up[:-1], up[1:])])) / per,
            "pulse_s": float(np.mean([pf[pf > a][0] - a for a in pr if np.any(pf > a)])),
            "power_w": c.vdd_v * -cm.avg_over_s(t, w["i(vdd)"], up[0], up[-1]),
            "sim_s": float(t[-1])}


PULSE_SETTLE_TOL = 1e-3   # consecutive PULSE widths within 0.1 % (the row holds 20 %, the
                          # reference comparison 0.5 %): the first pulse after power-up is 2 % short


def _pulses_s(w, c) -> tuple[np.ndarray, np.ndarray]:
    """(rising edges, widths) of the PULSEs."""
    t, v, h = w["time"], w["v(pulse)"], c.vdd_v / 2
    rise, fall = cm.crossings_s(t, v, h, True), cm.crossings_s(t, v, h, rising=False)
    rise = np.array([a for a in rise if np.any(fall > a)])
    return rise, np.array([fall[fall > a][0] - a for a in rise])


def _settled(w, d, c, form, t_from_s: float = T_RAMP_S, t_to_s: float = np.inf) -> np.ndarray:
    """CLK50 rising edges of the window (between t_from_s and t_to_s) where both the period
    (cm.SETTLE_TOL) and the PULSE width (PULSE_SETTLE_TOL) have settled."""
    e = cm.crossings_s(w["time"], w["v(clk50)"], c.vdd_v / 2, True)
    e = cm.settled_edges(e[(e > t_from_s) & (e <= t_to_s)], N_SETTLED[form], f"CLK50 at {c}")
    rise, width = _pulses_s(w, c)
    keep = (rise > e[0]) & (rise < e[-1])
    rise, width = rise[keep], width[keep]
    moving = np.nonzero(np.abs(width[1:] / width[:-1] - 1.0) > PULSE_SETTLE_TOL)[0]
    if len(moving):
        e = e[e > rise[moving[-1] + 1] - 0.75 * cm.mean_period_s(e)]   # from the period of the first settled pulse
    if len(e) - 1 < N_SETTLED[form]:
        raise cm.NotSettled(f"PULSE at {c}: widths {', '.join(f'{x * 1e9:.1f}' for x in width)} ns not settled "
                            f"to {PULSE_SETTLE_TOL:.0e} over {N_SETTLED[form]} periods")
    return e


def _meas_inside(text: str, c: cm.Cond, tag: str, edges: np.ndarray) -> None:
    t1 = _meas_values(text, c, tag)[0]
    if t1 < edges[0] - 1e-9:
        raise cm.NotSettled(f"the meas window{tag} starts at {t1 * 1e6:.2f} us, before the settled window "
                            f"({edges[0] * 1e6:.2f} us)")


def window(d: Design, c: cm.Cond, form: str = "short", tstep_s: float = TSTEP_S, options: str = cm.OPTIONS,
           n_first: int | None = None) -> dict:
    """{'w': vectors, 'edges': the settled window's CLK50 rising edges, 'deck': its text,
    'tag': its meas tag, 'n_periods': the CLK50 periods it simulated}, at the part's code,
    fixed: the shortest of N_TRY[form] (from n_first, when a sister simulation of the same
    part already needed that many) whose end has settled."""
    tries = [n for n in N_TRY[form] if n_first is None or n >= n_first] or [N_TRY[form][-1]]
    last = None
    for n in tries:
        text = steady_deck(d, c, form, n, tstep_s, options)
        w = cm.run(text, "steady")
        try:
            edges = _settled(w, d, c, form)
            _meas_inside(text, c, "", edges)
            return {"w": w, "edges": edges, "deck": text, "tag": "", "n_periods": n}
        except cm.NotSettled as e:
            last = e
    raise cm.MeasureError(f"{c}: not settled within {N_TRY[form][-1]} CLK50 periods ({last})")


def picked_window(d: Design, c: cm.Cond, form: str = "short", n_first: tuple | None = None) -> dict:
    """The part trimmed as on a tester in one power-up (pick_deck): {'mid': window at the mid
    code, 'picked': window at the picked code (each as `window` gives one, sharing 'w' and
    'deck'), 'code', 'n_periods': (n_mid, n_pick)}. The periods are tried in turn by count
    (N_TRY for the mid window, N_PICK after the step), from n_first (what this part needed
    before, a report's record); a window not settled at the end of its run is run longer."""
    n0 = tuple(n_first) if n_first else (0, 0)
    mids = [n for n in N_TRY[form] if n >= n0[0]] or [max(N_TRY[form][-1], n0[0])]
    picks = [n for n in N_PICK[form] if n >= n0[1]] or [max(N_PICK[form][-1], n0[1])]
    last = None
    for n_mid in mids:
        for n_pick in picks:
            text = pick_deck(d, c, form, n_mid, n_pick)
            w = cm.run(text, "steady")
            t_mid = T_RAMP_S + (n_mid + 0.3) / d.f_out_hz
            try:
                e_mid = _settled(w, d, c, form, T_RAMP_S, t_mid)
                _meas_inside(text, c, "_MID", e_mid)
            except cm.NotSettled as e:
                last = e
                break                                  # a longer mid-code window first
            code = _applied_code(text, d, c, cm.mean_period_s(e_mid))
            cp = replace(c, code=code)
            try:
                e_pick = _settled(w, d, cp, form, t_mid)
                _meas_inside(text, cp, "_PICK", e_pick)
            except cm.NotSettled as e:
                last = e
                continue                               # a longer window after the step
            return {"mid": {"w": w, "edges": e_mid, "deck": text, "tag": "_MID"},
                    "picked": {"w": w, "edges": e_pick, "deck": text, "tag": "_PICK"},
                    "code": code, "n_periods": (n_mid, n_pick), "t_step_s": t_mid}
    raise cm.MeasureError(f"{c}: not settled within {mids[-1]} CLK50 periods at the mid code and {picks[-1]} "
                          f"at the picked one ({last})")


def _applied_code(text: str, d: Design, c: cm.Cond, period_mid_s: float) -> int:
    """The code the deck stepped to, checked against the one picked from the settled mid-code
    window (analysis.best_trim_code). The deck picks from its meas window, the last two
    periods of the settled window: the two may differ only where the part's R*C lies within
    2 x cm.SETTLE_TOL of a bound between neighbouring codes, both equally near the target."""
    path = cm.run_dir(text, "steady") / "steady_pick.txt"
    m = re.search(r"PICK\s+(\S+)\s+(\S+)", path.read_text() if path.is_file() else "")
    try:
        applied = int(round(float(m.group(2))))
    except (AttributeError, ValueError):
        raise cm.MeasureError(f"{c}: the deck picked no trim code ({path})") from None
    x_rc = d.f_out_hz * period_mid_s
    want = an.best_trim_code(x_rc, d.trim_step, d.trim_mid)
    if applied != want:
        near = [b for k, b in enumerate(pick_bounds(d)) if {k, k + 1} == {applied, want}]
        if not near or abs(x_rc / near[0] - 1.0) > 2 * cm.SETTLE_TOL:
            raise cm.MeasureError(f"{c}: the deck stepped to code {applied}, the settled mid-code period "
                                  f"{period_mid_s * 1e6:.4f} us picks {want}")
    return applied


def period_s(d: Design = Design(), c: cm.Cond = cm.TYP, form: str = "short", tstep_s: float = TSTEP_S,
             options: str = cm.OPTIONS) -> float:
    """Mean CLK50 period over the settled window (the part's code, fixed)."""
    return cm.mean_period_s(window(d, c, form, tstep_s, options)["edges"])


# ------------------------------------------------------------ figures of one settled window
def duty_pct(win: dict, c: cm.Cond) -> float:
    """Mean high time of CLK50 over the mean period of the settled window, in %."""
    t, v, up = win["w"]["time"], win["w"]["v(clk50)"], win["edges"]
    dn = cm.crossings_s(t, v, c.vdd_v / 2, rising=False)
    highs = [dn[(dn > a) & (dn < b)][0] - a for a, b in zip(up[:-1], up[1:])]
    return 100.0 * float(np.mean(highs)) / cm.mean_period_s(up)


def pulse_width_s(win: dict, c: cm.Cond) -> float:
    """Mean PULSE width (rise to fall at VDD/2) of the pulses in the settled window."""
    rise, width = _pulses_s(win["w"], c)
    width = width[(rise >= win["edges"][0]) & (rise <= win["edges"][-1])]
    if not len(width):
        raise cm.MeasureError(f"PULSE: no pulse in the settled window at {c}")
    return float(np.mean(width))


def power_w(win: dict, c: cm.Cond) -> float:
    """VDD times the supply current averaged over the settled window's whole CLK50 periods,
    each taken from a quarter period after a rising edge (mid-ramp, where the current is
    quiet: a window edge on the PHI2 kick would count a share of it that hangs on where a
    solver step falls)."""
    up = win["edges"]
    q = cm.mean_period_s(up) / 4
    return c.vdd_v * -cm.avg_over_s(win["w"]["time"], win["w"]["i(vdd)"], up[0] + q, up[-2] + q)


def _meas_values(deck_text: str, c: cm.Cond, tag: str = "") -> tuple:
    """(t1, period, high time, pulse width, mean supply current) the deck's meas wrote on
    its line MEAS<tag>."""
    path = cm.run_dir(deck_text, "steady") / "steady_meas.txt"
    text = path.read_text() if path.is_file() else ""
    m = re.search(rf"^MEAS{tag}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", text, flags=re.M)
    try:
        return tuple(float(x) for x in m.groups())
    except (AttributeError, ValueError):
        raise cm.MeasureError(f"{c}: the deck's meas statements{tag} found no value ({path}: {text.strip()[:200]!r})")


def meas_figures(win: dict, c: cm.Cond) -> dict:
    """Period, duty, pulse width and power from the deck's own ngspice `meas` statements
    (their last MEAS_PERIODS periods, inside the settled window), independent of the edge
    code above."""
    t1, per, hi, pw, i = _meas_values(win["deck"], c, win["tag"])
    return {"period_s": per, "duty_pct": 100.0 * hi / per, "pulse_s": pw, "power_w": -c.vdd_v * i}


def check_meas(fig: dict, meas: dict, c: cm.Cond) -> None:
    """A MeasureError when a figure and its `meas` twin differ by more than MEAS_TOL."""
    for k, v in fig.items():
        dev = abs(v / meas[k] - 1.0)
        if dev > MEAS_TOL:
            raise cm.MeasureError(f"{c}: {k} {v:.6g} from the edges against {meas[k]:.6g} from meas "
                                  f"({100 * dev:.3f} % > {100 * MEAS_TOL:g} %)")


def window_figures(win: dict, c: cm.Cond) -> dict:
    """Period, duty, pulse and power of a settled window, held to the deck's meas ones."""
    fig = {"period_s": cm.mean_period_s(win["edges"]), "duty_pct": duty_pct(win, c),
           "pulse_s": pulse_width_s(win, c), "power_w": power_w(win, c)}
    check_meas(fig, meas_figures(win, c), c)
    return fig


def startup_periods(win: dict, c: cm.Cond) -> float:
    """Start-up of the power-up transient a window was read from (startup.periods_to_settle
    on the CLK50 rising edges from the ramp to the window's end)."""
    e = cm.crossings_s(win["w"]["time"], win["w"]["v(clk50)"], c.vdd_v / 2, True)
    e = e[(e > T_RAMP_S) & (e <= win["edges"][-1])]
    return startup.periods_to_settle(e, T_RAMP_S, what=f"start-up at {c}")


PICKED = ("period_s", "duty_pct", "pulse_s", "power_w")   # figures also read at the picked code


def figures(d: Design = Design(), c: cm.Cond = cm.TYP, form: str = "short", n_first: tuple | None = None) -> dict:
    """A part trimmed as on a tester, in one power-up (picked_window): its figures at the mid
    code (period_s, duty_pct, pulse_s, power_w), its start-up, the code picked and the
    figures there (picked_period_s, ...), and the periods simulated (n_periods)."""
    return trimmed(d, c, form, n_first)[0]


def trimmed(d: Design, c: cm.Cond, form: str = "short", n_first: tuple | None = None) -> tuple[dict, dict]:
    """(figures, picked_window) of a part trimmed in one power-up (see `figures`)."""
    pw = picked_window(d, c, form, n_first)
    fig = window_figures(pw["mid"], c)
    fig["startup_periods"] = startup_periods(pw["mid"], c)
    cp = replace(c, code=pw["code"])
    fig.update({f"picked_{k}": v for k, v in window_figures(pw["picked"], cp).items()})
    fig["picked_code"] = pw["code"]
    fig["n_periods"] = list(pw["n_periods"])
    return fig, pw


# PULSE and CLK50's fall are driven by the same PHI2 rising edge, through two gates
# (nand2, inverter) and four (the toggle's slave, three inverters): ns apart. Beyond a fifth
# of the pulse width a PULSE is not on that PHI2; the other CLK50 edge is half a period away.
PULSE_LAG_MAX_S = 0.2e-6


def _pulse_lags_s(w, c, t_from_s: float = cm.T_SETTLE_S):
    """PULSE rising edges after start-up minus the nearest CLK50 falling edge (negative: PULSE
    first). A PULSE nearer a CLK50 rising edge or further than PULSE_LAG_MAX_S from a fall,
    or a CLK50 fall without its PULSE, is an error, not a figure."""
    t, half = w["time"], c.vdd_v / 2
    pu = cm.edges_after(t, w["v(pulse)"], half, t_from_s, True, 2, "PULSE")
    rise = cm.crossings_s(t, w["v(clk50)"], half, rising=True)
    fall = cm.crossings_s(t, w["v(clk50)"], half, rising=False)

    def nearest(edges, p):
        return p - edges[np.argmin(np.abs(edges - p))] if len(edges) else np.inf

    lags = np.array([nearest(fall, p) for p in pu])
    for p, lag in zip(pu, lags):
        if abs(lag) > PULSE_LAG_MAX_S or abs(nearest(rise, p)) < abs(lag):
            raise cm.MeasureError(f"PULSE rising at {p * 1e6:.3f} us does not follow a CLK50 fall within "
                                  f"{PULSE_LAG_MAX_S * 1e6:g} us (nearest fall {lag * 1e6:+.3f} us, "
                                  f"nearest rise {nearest(rise, p) * 1e6:+.3f} us) at {c}")
    inside = fall[(fall >= t_from_s + PULSE_LAG_MAX_S) & (fall <= t[-1] - PULSE_LAG_MAX_S)]
    lone = [f for f in inside if not np.any(np.abs(pu - f) <= PULSE_LAG_MAX_S)]
    if lone:
        raise cm.MeasureError(f"no PULSE at the CLK50 falls at {', '.join(f'{f * 1e6:.3f}' for f in lone)} us at {c}")
    return lags


def pulse_after_clk50_fall_s(win: dict, c: cm.Cond) -> float:
    """PULSE's rising edge minus CLK50's falling edge (negative: PULSE first), the largest
    in size over the settled window; an error if PULSE follows any other edge."""
    lags = _pulse_lags_s(win["w"], c, win["edges"][0])
    return float(lags[np.argmax(np.abs(lags))])
