"""Steady-state benches on one transient of the whole block (after start-up):
period/frequency of CLK50, its duty, the PULSE width, the CLK50 edge PULSE rises with
and the supply power. Each is its own function measuring one figure; they read the same
deck, which runs once."""
import numpy as np

from relosc.benches import common as cm
from relosc.sizing import Design

N_PERIODS = {"short": 3, "long": 8}
SAVES = ["v(clk50)", "v(pulse)", "v(xdut.phi2)", "i(vdd)"]


def steady_deck(d: Design, c: cm.Cond, form: str, tstep_s: float = 50e-9) -> str:
    t_stop = cm.T_SETTLE_S + (N_PERIODS[form] + 0.3) / (d.f_out_hz) + 2e-6
    return cm.deck(f"relosc steady state, {c}", d, c, f"pwl(0 0 10u {c.vdd_v})",
                   f"tran {tstep_s:g} {t_stop:g}", SAVES, "steady", form=form)


def _clk_edges(w, d, c):
    """CLK50 rising edges after start-up; a window whose periods spread by more than
    cm.STEADY_TOL (a part still starting, a missed or doubled PHI2) is an error, not a figure."""
    e = cm.edges_after(w["time"], w["v(clk50)"], c.vdd_v / 2, cm.T_SETTLE_S, True, 3, "CLK50")
    return cm.check_steady(e, f"CLK50 after {cm.T_SETTLE_S * 1e6:.0f} us at {c}")


def _run(d, c, form, tstep_s=50e-9):
    return cm.run(steady_deck(d, c, form, tstep_s), "steady")


def period_s(d: Design = Design(), c: cm.Cond = cm.TYP, form: str = "short", tstep_s: float = 50e-9) -> float:
    """Mean CLK50 period over whole periods after start-up."""
    w = _run(d, c, form, tstep_s)
    return cm.mean_period_s(_clk_edges(w, d, c))


def duty_pct(d: Design = Design(), c: cm.Cond = cm.TYP, form: str = "short") -> float:
    w = _run(d, c, form)
    t, v = w["time"], w["v(clk50)"]
    up = _clk_edges(w, d, c)
    dn = cm.crossings_s(t, v, c.vdd_v / 2, rising=False)
    highs = [dn[(dn > a) & (dn < b)][0] - a for a, b in zip(up[:-1], up[1:])]
    return 100.0 * float(np.mean(highs)) / cm.mean_period_s(up)


def pulse_width_s(d: Design = Design(), c: cm.Cond = cm.TYP, form: str = "short") -> float:
    w = _run(d, c, form)
    t, v = w["time"], w["v(pulse)"]
    up = cm.edges_after(t, v, c.vdd_v / 2, cm.T_SETTLE_S, True, 2, "PULSE")
    dn = cm.crossings_s(t, v, c.vdd_v / 2, rising=False)
    widths = [dn[dn > a][0] - a for a in up if np.any(dn > a)]
    return float(np.mean(widths))


def power_w(d: Design = Design(), c: cm.Cond = cm.TYP, form: str = "short") -> float:
    """VDD times the supply current averaged over whole CLK50 periods."""
    w = _run(d, c, form)
    up = _clk_edges(w, d, c)
    return c.vdd_v * -cm.avg_over_s(w["time"], w["i(vdd)"], up[0], up[-1])


# PULSE and CLK50's fall are driven by the same PHI2 rising edge, through two gates
# (nand2, inverter) and four (the toggle's slave, three inverters): ns apart. Beyond a fifth
# of the pulse width a PULSE is not on that PHI2; the other CLK50 edge is half a period away.
PULSE_LAG_MAX_S = 0.2e-6


def _pulse_lags_s(w, c):
    """PULSE rising edges after start-up minus the nearest CLK50 falling edge (negative: PULSE
    first). A PULSE nearer a CLK50 rising edge or further than PULSE_LAG_MAX_S from a fall,
    or a CLK50 fall without its PULSE, is an error, not a figure."""
    t, half = w["time"], c.vdd_v / 2
    pu = cm.edges_after(t, w["v(pulse)"], half, cm.T_SETTLE_S, True, 2, "PULSE")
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
    inside = fall[(fall >= cm.T_SETTLE_S + PULSE_LAG_MAX_S) & (fall <= t[-1] - PULSE_LAG_MAX_S)]
    lone = [f for f in inside if not np.any(np.abs(pu - f) <= PULSE_LAG_MAX_S)]
    if lone:
        raise cm.MeasureError(f"no PULSE at the CLK50 falls at {', '.join(f'{f * 1e6:.3f}' for f in lone)} us at {c}")
    return lags


def pulse_after_clk50_fall_s(d: Design = Design(), c: cm.Cond = cm.TYP, form: str = "short") -> float:
    """PULSE's rising edge minus CLK50's falling edge (negative: PULSE first), the largest
    in size over the steady window; an error if PULSE follows any other edge."""
    lags = _pulse_lags_s(_run(d, c, form), c)
    return float(lags[np.argmax(np.abs(lags))])
