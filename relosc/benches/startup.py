"""Start-up bench: VDD ramps 0 -> VDD in 10 us; count CLK50 periods from the end
of the ramp until the period stays within 1 % of its final value."""
import numpy as np

from relosc.benches import common as cm
from relosc.sizing import Design

T_RAMP_S = 10e-6
N_AFTER = {"short": 5, "long": 10}


def startup_deck(d: Design, c: cm.Cond, form: str) -> str:
    t_stop = T_RAMP_S + (N_AFTER[form] + 0.5) / d.f_out_hz
    return cm.deck(f"relosc start-up, {c}", d, c, f"pwl(0 0 {T_RAMP_S:g} {c.vdd_v})",
                   f"tran 50n {t_stop:g}", ["v(clk50)"], "startup", form=form)


def periods_to_settle(t_rise: np.ndarray, t_ramp_end_s: float, tol: float = 0.01) -> float:
    """Periods (of the final period) from the ramp end to the first edge after which
    every period is within tol of the final one (mean of the last two)."""
    per = np.diff(t_rise)
    if len(per) < 4:
        raise cm.MeasureError(f"start-up: only {len(per)} CLK50 periods, need 4")
    final = float(np.mean(per[-2:]))
    ok = np.abs(per / final - 1.0) <= tol
    bad = np.nonzero(~ok)[0]
    first_good = 0 if len(bad) == 0 else bad[-1] + 1
    if first_good >= len(per) - 1:
        raise cm.MeasureError("start-up: period not settled within the simulated time")
    return float((t_rise[first_good] - t_ramp_end_s) / final)


def startup_periods(d: Design = Design(), c: cm.Cond = cm.TYP, form: str = "short") -> float:
    w = cm.run(startup_deck(d, c, form), "startup")
    return periods_to_settle(cm.crossings_s(w["time"], w["v(clk50)"], c.vdd_v / 2, True), T_RAMP_S)
