"""Monte Carlo repeats exactly: the same seed gives the same part, another seed another."""
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from relosc import sim
from relosc.benches import common as cm
from relosc.benches import settling
from relosc.sizing import Design


def _x_error_v(deck: str, tag: str) -> float:
    """X - VCM at the end of PHI2 in the settling bench (offset and charge error of this part)."""
    w = sim.run_deck(deck, "settling", cm.BUILD / "test_mc" / tag)
    t1 = settling.T0_S + settling.T_PHI2_S - 30e-9
    return float(np.interp(t1, w["time"], w["v(x)"] - w["v(vcm)"]))


def test_same_seed_same_part_other_seed_other_part():
    # decks are written first (the netlister is not thread-safe), then run side by side
    decks = [(settling.settling_deck(Design(), cm.Cond(mc_seed=s)), tag)
             for s, tag in ((3, "s3a"), (3, "s3b"), (4, "s4"), (0, "nom"))]
    with ThreadPoolExecutor(4) as ex:
        a, b, c, nom = ex.map(lambda x: _x_error_v(*x), decks)
    assert a == b
    assert abs(a - c) > 1e-5 and abs(a - nom) > 1e-5
