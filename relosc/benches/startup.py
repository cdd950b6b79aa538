"""Start-up bench: VDD ramps 0 -> VDD in 10 us; count CLK50 periods from the end of the
ramp until the period stays within 1 % of its final value. The final value is the mean of
a settled window at the end (periods agreeing within cm.SETTLE_TOL).

The transient is the steady bench's own (relosc.benches.steady: the same power-up ramp,
simulated until its end has settled, by count of periods): start-up is read from the
rising CLK50 edges of that run (`steady.window_figures`), so every part whose steady
figures are measured also has its start-up, with no second power-up simulation."""
import numpy as np

from relosc.benches import common as cm

T_RAMP_S = 10e-6
N_FINAL = 2          # settled periods that give the final value
TOL = 0.01           # a period within 1 % of the final one counts as started


def periods_to_settle(t_rise: np.ndarray, t_ramp_end_s: float, tol: float = TOL, what: str = "start-up") -> float:
    """Periods (of the final period) from the ramp end to the first edge after which
    every period is within tol of the final one (the settled window's mean). Start-up may
    show periods far from the final one: no race check here (the steady window has one)."""
    final = cm.mean_period_s(cm.settled_edges(t_rise, N_FINAL, what, race_check=False))
    per = np.diff(t_rise)
    bad = np.nonzero(np.abs(per / final - 1.0) > tol)[0]
    first_good = 0 if len(bad) == 0 else bad[-1] + 1
    return float((t_rise[first_good] - t_ramp_end_s) / final)
