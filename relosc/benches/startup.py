"""Start-up bench: VDD ramps 0 -> VDD in 10 us; count CLK50 periods from the end of the
ramp until the period stays within 1 % of its final value. The final value is the mean of
a settled window at the end (periods agreeing within cm.SETTLE_TOL); a part not settled
within the simulated periods is simulated again for longer (N_TRY, by count)."""
import numpy as np

from relosc.benches import common as cm
from relosc.sizing import Design

T_RAMP_S = 10e-6
N_TRY = {"short": (5, 10, 20), "long": (10, 20)}
N_FINAL = 2          # settled periods that give the final value


def startup_deck(d: Design, c: cm.Cond, form: str, n_periods: int | None = None) -> str:
    n = N_TRY[form][0] if n_periods is None else n_periods
    t_stop = T_RAMP_S + (n + 0.5) / d.f_out_hz
    return cm.deck(f"relosc start-up, {c}", d, c, f"pwl(0 0 {T_RAMP_S:g} {c.vdd_v})",
                   f"tran {cm.TSTEP_S:g} {t_stop:g}", ["v(clk50)"], "startup", form=form)


def periods_to_settle(t_rise: np.ndarray, t_ramp_end_s: float, tol: float = 0.01, what: str = "start-up") -> float:
    """Periods (of the final period) from the ramp end to the first edge after which
    every period is within tol of the final one (the settled window's mean)."""
    final = cm.mean_period_s(cm.settled_edges(t_rise, N_FINAL, what, skip=len(t_rise)))
    per = np.diff(t_rise)
    bad = np.nonzero(np.abs(per / final - 1.0) > tol)[0]
    first_good = 0 if len(bad) == 0 else bad[-1] + 1
    return float((t_rise[first_good] - t_ramp_end_s) / final)


def startup_periods(d: Design = Design(), c: cm.Cond = cm.TYP, form: str = "short") -> float:
    last = None
    for n in N_TRY[form]:
        w = cm.run(startup_deck(d, c, form, n), "startup")
        e = cm.crossings_s(w["time"], w["v(clk50)"], c.vdd_v / 2, True)
        try:
            return periods_to_settle(e[e > T_RAMP_S], T_RAMP_S, what=f"start-up at {c}")
        except cm.NotSettled as err:
            last = err
    raise cm.MeasureError(f"{c}: start-up not settled within {N_TRY[form][-1]} CLK50 periods ({last})")
