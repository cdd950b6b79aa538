"""Steady-state benches on one transient of the whole block (after start-up):
period/frequency of CLK50, its duty, the PULSE width and the supply power.
Each is its own function measuring one figure; they read the same deck, which
runs once."""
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
