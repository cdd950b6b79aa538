"""Supply line-step bench: VDD 1.08 -> 1.32 -> 1.08 V (1 us edges); the core
frequency (PHI2 rate, CLK50 = half of it) is measured before and after each step:
sensitivity = (f(1.32) - f(1.08)) / f(1.2 V steady) / 0.24 V in %/V."""
from relosc.benches import common as cm
from relosc.sizing import Design

V_LO, V_HI = 1.08, 1.32
N_CORE = {"short": 2, "long": 6}
T_WAIT_S = 30e-6


def _windows(d: Design, form: str) -> list[tuple[float, float, float]]:
    t_core = 0.5 / d.f_out_hz
    span = (N_CORE[form] + 0.6) * t_core
    t1 = cm.T_SETTLE_S + span
    t2 = t1 + T_WAIT_S + span
    return [(cm.T_SETTLE_S, t1, V_LO), (t1 + T_WAIT_S, t2, V_HI), (t2 + T_WAIT_S, t2 + T_WAIT_S + span, V_LO)]


def supply_deck(d: Design, c: cm.Cond, form: str) -> str:
    w = _windows(d, form)
    t1, t2 = w[0][1], w[1][1]
    pwl = f"pwl(0 0 10u {V_LO} {t1:g} {V_LO} {t1 + 1e-6:g} {V_HI} {t2:g} {V_HI} {t2 + 1e-6:g} {V_LO})"
    return cm.deck(f"relosc supply steps, {c}", d, c, pwl, f"tran 50n {w[2][1]:g}",
                   ["v(xdut.phi2)", "v(vdd)"], "supply", form=form)


def core_freqs_hz(d: Design = Design(), c: cm.Cond = cm.TYP, form: str = "short") -> list[float]:
    """Core frequency in the three windows (1.08, 1.32, 1.08 V)."""
    wv = cm.run(supply_deck(d, c, form), "supply")
    t, v = wv["time"], wv["v(xdut.phi2)"]
    out = []
    for t0, t1, vdd in _windows(d, form):
        e = cm.crossings_s(t, v, vdd / 2, True)
        e = e[(e >= t0) & (e <= t1)]
        if len(e) < 2:
            raise cm.MeasureError(f"supply bench: {len(e)} PHI2 edges at {vdd} V in "
                                  f"[{t0*1e6:.0f}, {t1*1e6:.0f}] us")
        out.append(1.0 / cm.mean_period_s(cm.check_steady(e, f"supply bench: PHI2 at {vdd} V, {c}")))
    return out


def sens_pct_per_v(freqs_hz: list[float], f_nom_hz: float) -> float:
    """(f(1.32) - mean of the two f(1.08)) / f(1.2 V) / 0.24 V, in %/V."""
    f_lo1, f_hi, f_lo2 = freqs_hz
    return 100.0 * (f_hi - 0.5 * (f_lo1 + f_lo2)) / f_nom_hz / (V_HI - V_LO)
