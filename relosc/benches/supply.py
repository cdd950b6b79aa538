"""Supply line-step bench: VDD 1.08 -> 1.32 -> 1.08 V (1 us edges); the core
frequency (PHI2 rate, CLK50 = half of it) is measured in a settled window before and after
each step: sensitivity = (f(1.32) - f(1.08)) / f(1.2 V steady) / 0.24 V in %/V.

Each window waits after its step, then needs N_CORE core periods that agree within
cm.SETTLE_TOL (0.02 %) from one to the next; a deck where any window has not settled is run
again with longer waits and windows (TRIES, by count), and one that never settles is an error
naming the part."""
from relosc.benches import common as cm
from relosc.sizing import Design

V_LO, V_HI = 1.08, 1.32
T_RAMP_S = 10e-6
# (wait after the ramp, wait after a step, core periods per window), tried in turn
TRIES = {"short": ((70e-6, 30e-6, 3), (150e-6, 80e-6, 5), (300e-6, 200e-6, 8)),
         "long": ((70e-6, 30e-6, 6), (300e-6, 200e-6, 10))}


def _windows(d: Design, wait_first_s: float, wait_s: float, n_core: int) -> list[tuple[float, float, float]]:
    span = 1.25 * (n_core + 1.1) * 0.5 / d.f_out_hz   # n_core + 1 PHI2 edges, parts up to 25 % slow
    t0 = T_RAMP_S + wait_first_s
    t1 = t0 + span
    t2 = t1 + wait_s + span
    return [(t0, t1, V_LO), (t1 + wait_s, t2, V_HI), (t2 + wait_s, t2 + wait_s + span, V_LO)]


def supply_deck(d: Design, c: cm.Cond, form: str, tries: tuple | None = None) -> str:
    w = _windows(d, *(tries or TRIES[form][0]))
    t1, t2 = w[0][1], w[1][1]
    pwl = (f"pwl(0 0 {T_RAMP_S:g} {V_LO} {t1:g} {V_LO} {t1 + 1e-6:g} {V_HI} {t2:g} {V_HI} "
           f"{t2 + 1e-6:g} {V_LO})")
    return cm.deck(f"relosc supply steps, {c}", d, c, pwl, f"tran {cm.TSTEP_S:g} {w[2][1]:g}",
                   ["v(xdut.phi2)", "v(vdd)"], "supply", form=form)


def freqs_hz(wv: dict, d: Design, c: cm.Cond, tries: tuple) -> list[float]:
    """Core frequency of each settled window of a supply-step run (NotSettled if one is not)."""
    t, v = wv["time"], wv["v(xdut.phi2)"]
    n_core = tries[2]
    out = []
    for t0, t1, vdd in _windows(d, *tries):
        e = cm.crossings_s(t, v, vdd / 2, True)
        e = e[(e >= t0) & (e <= t1)]
        win = cm.settled_edges(e, n_core - 1, f"supply bench: PHI2 at {vdd} V, {c}", skip=0)
        out.append(1.0 / cm.mean_period_s(win))
    return out


def core_freqs_hz(d: Design = Design(), c: cm.Cond = cm.TYP, form: str = "short", first_try: int = 0,
                  with_try: bool = False):
    """Core frequency in the three settled windows (1.08, 1.32, 1.08 V); with_try: and the
    index of the TRIES entry that settled. first_try: where to start (what the part needed
    before)."""
    last = None
    for k, tries in enumerate(TRIES[form]):
        if k < min(first_try, len(TRIES[form]) - 1):
            continue
        wv = cm.run(supply_deck(d, c, form, tries), "supply")
        try:
            f = freqs_hz(wv, d, c, tries)
            return (f, k) if with_try else f
        except cm.NotSettled as e:
            last = e
    raise cm.MeasureError(f"{c}: supply bench not settled with {TRIES[form][-1][0] * 1e6:g} us waits ({last})")


def sens_pct_per_v(freqs_hz: list[float], f_nom_hz: float) -> float:
    """(f(1.32) - mean of the two f(1.08)) / f(1.2 V) / 0.24 V, in %/V."""
    f_lo1, f_hi, f_lo2 = freqs_hz
    return 100.0 * (f_hi - 0.5 * (f_lo1 + f_lo2)) / f_nom_hz / (V_HI - V_LO)
