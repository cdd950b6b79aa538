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


def _passives(seed: int) -> tuple[float, float]:
    """(C, R) of one cap_cmim and one rppd under the kit's _mismatch sections, drawn with `seed`."""
    deck = f"""* passive mismatch, seed {seed}
{sim.lib_lines("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch")}
Vc nc 0 pwl(0 0 1u 1)
Xc nc 0 cap_cmim w=10u l=10u
Vr nr 0 dc 1
Xr nr 0 0 rppd w=0.5u l=10u
.control
setseed {seed}
mc_source
tran 10n 1u
write passives_data.raw i(vc) i(vr)
.endc
.end
"""
    w = sim.run_deck(deck, "passives", cm.BUILD / "test_mc" / f"passives{seed}")
    return float(-np.median(w["i(vc)"]) * 1e-6), float(-1.0 / w["i(vr)"][-1])


def test_cap_and_resistor_mismatch_are_drawn():
    # the kit's cap_cmim draws mismatch only with mm_ok = 1 (its default in this kit's
    # mismatch library): a Monte Carlo without capacitor mismatch would pass this unnoticed
    (c1, r1), (c1b, r1b), (c2, r2) = (_passives(s) for s in (5, 5, 6))
    assert (c1, r1) == (c1b, r1b)
    assert abs(c1 / c2 - 1) > 1e-5 and abs(r1 / r2 - 1) > 1e-5
    assert 140e-15 < c1 < 160e-15 and 4e3 < r1 < 7e3     # 1.5 fF/um2, 260 ohm/sq
