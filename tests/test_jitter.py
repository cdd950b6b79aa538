"""Jitter bench pieces that run fast: the trnoise sizing math on known cases, the rewired top
cell, and the static check (trnoise transient against .noise) with its seed. The long
multi-seed jitter run is `make jitter`."""
import math

import numpy as np
import pytest

from relosc.benches import common as cm
from relosc.benches import jitter as j


def test_trnoise_params_known_case():
    # 1e-14 V^2/Hz white up to 1 MHz: dt = 0.5 us, sigma^2 = 1e-14 * 1e6 = 1e-8 V^2
    v_rms_v, t_step_s = j.trnoise_params(1e-14, 1e6)
    assert t_step_s == pytest.approx(0.5e-6)
    assert v_rms_v == pytest.approx(1e-4)
    assert j.trnoise_density_v2_per_hz(v_rms_v, t_step_s) == pytest.approx(1e-14)
    # the source is still 90 % flat at f_nb / K_FLAT, and has its first null at 1/dt
    assert j.trnoise_density_v2_per_hz(v_rms_v, t_step_s, 1e6 / j.K_FLAT) / 1e-14 == pytest.approx(0.90, abs=0.005)
    assert j.trnoise_density_v2_per_hz(v_rms_v, t_step_s, 2e6) == pytest.approx(0.0, abs=1e-30)


def test_trnoise_model_matches_linear_interpolation():
    """Variance of straight lines between independent samples is 2/3 sigma^2, the integral of
    2 sigma^2 dt sinc^4(f dt) over all f: the density formula and the waveform agree."""
    rng = np.random.default_rng(0)
    x = rng.normal(0.0, 1.0, 200_000)
    frac = rng.uniform(0.0, 1.0, len(x) - 1)
    v = x[:-1] * (1 - frac) + x[1:] * frac
    f = np.linspace(0.0, 50.0, 200_001)   # dt = 1, far past the main lobe
    s_int = np.trapezoid([j.trnoise_density_v2_per_hz(1.0, 1.0, fi) for fi in f[::100]], f[::100])
    assert np.var(v) == pytest.approx(2 / 3, rel=0.02)
    assert s_int == pytest.approx(2 / 3, rel=0.01)


@pytest.mark.parametrize("bad", [(-1e-14, 1e6), (1e-14, 0.0), (float("nan"), 1e6)])
def test_trnoise_params_bad_inputs(bad):
    with pytest.raises(ValueError):
        j.trnoise_params(*bad)


def test_band_and_bandwidth_on_known_shapes():
    f = np.geomspace(1.0, 1e8, 161)
    assert j.band_v2(f, np.full_like(f, 2e-14), 1e3, 1e5) == pytest.approx(2e-14 * 99e3, rel=1e-3)
    assert j.band_v2(f, 1e-12 / f, 1e3, 1e5) == pytest.approx(1e-12 * math.log(100), rel=1e-3)
    gain = 30.0 / np.sqrt(1 + (f / 9e4) ** 2)
    assert j.f_3db_hz(f, gain, 1e3) == pytest.approx(9e4, rel=0.01)
    p = j.white_equivalent(f, np.full_like(f, 1e-14), gain, 1e3)
    assert p["s_eq_v2_per_hz"] == pytest.approx(1e-14, rel=1e-3)
    assert p["t_step_s"] == pytest.approx(1 / (2 * j.K_FLAT * 9e4), rel=0.01)
    assert p["v_rms_v"] == pytest.approx(math.sqrt(1e-14 * j.K_FLAT * 9e4), rel=0.01)
    with pytest.raises(ValueError):
        j.band_v2(f, np.full_like(f, 1e-14), 0.1, 1e3)
    with pytest.raises(ValueError):
        j.f_3db_hz(f, np.ones_like(f))


def test_bad_source_name():
    with pytest.raises(ValueError):
        j.noise_deck("resistor")
    with pytest.raises(ValueError):
        j.source_text({"v_rms_v": 1e-4, "t_step_s": 1e-6}, "pink")


def test_noisy_top_rewires_only_the_two_inputs():
    p = {"opamp": {"v_rms_v": 1e-4, "t_step_s": 1e-6}, "opamp_phi2": {"v_rms_v": 2e-4, "t_step_s": 3e-8},
         "comparator": {"v_rms_v": 3e-4, "t_step_s": 2e-6}}
    text = j.noisy_top(j.Design(), p)
    lines = text.splitlines()
    assert lines[0].lower().startswith(".subckt relosc_jit ")
    amp = next(ln for ln in lines if ln.lower().startswith("xamp "))
    rcmp = next(ln for ln in lines if ln.lower().startswith("xrcmp "))
    assert amp.split()[1:3] == ["vcm_n", "x"] and rcmp.split()[1:3] == ["out_n", "vth"]
    # the op-amp's source: the PHI1 one, handed over to the PHI2 one by the DUT's own PHI2
    # held Gaussian samples (trrandom type 2: repeatable with setseed)
    assert "Vnop1 nop1 0 dc 0 trrandom(2 1e-06 0 0.0001 0)" in lines
    assert "Vnop2 nop2 0 dc 0 trrandom(2 3e-08 0 0.0002 0)" in lines
    bnop = next(ln for ln in lines if ln.startswith("Bnop "))
    assert bnop.split()[1:3] == ["vcm_n", "vcm"] and "v(phi2)" in bnop
    assert "Vncmp out_n out dc 0 trrandom(2 2e-06 0 0.0003 0)" in lines
    with pytest.raises(KeyError):
        j.noisy_top(j.Design(), {"opamp": p["opamp"], "comparator": p["comparator"]})


@pytest.fixture(scope="module")
def comparator_noise():
    return j.derive("comparator")


def test_the_samples_static_check_reproduces_noise(ci_sample):
    """The comparator held at its trip point with its trrandom source (the CI sample's run, at
    the jitter report's seed; spec_check.static_agreement holds it to the report's): the
    transient rms at o1 within TOL_STATIC of .noise."""
    r = ci_sample["static"]
    assert not isinstance(r, str), r
    assert (r["which"], r["kind"], r["seed"]) == ("comparator", "trrandom", 1)
    ratio = r["v_tran_rms_v"] / r["v_noise_rms_v"]
    assert abs(ratio - 1.0) <= j.TOL_STATIC, f"transient {r['v_tran_rms_v']:.4g} V vs .noise {r['v_noise_rms_v']:.4g} V"


def test_static_check_with_a_trnoise_source_reproduces_noise(comparator_noise):
    r = j.static_check(comparator_noise, seed=1, kind="trnoise")
    assert r["ok"], f"transient {r['v_tran_rms_v']:.4g} V vs .noise {r['v_noise_rms_v']:.4g} V (ratio {r['ratio']:.3f})"


def test_static_check_phi2_opamp_source_reproduces_noise_at_x():
    """The op-amp held in PHI2 (C2 joined): the trnoise sized from the PHI2 .noise gives at X
    (what C2 keeps) the rms .noise predicts there."""
    p = j.derive("opamp_phi2")
    r = j.static_check(p, which="opamp_phi2", seed=1)
    # the spec check's short form takes this .noise figure for the PHI2 term
    assert r["v_noise_rms_v"] == j.out_noise_rms_v(p, "opamp_phi2")
    assert r["ok"], f"transient {r['v_tran_rms_v']:.4g} V vs .noise {r['v_noise_rms_v']:.4g} V (ratio {r['ratio']:.3f})"


def test_phi2_source_is_sized_at_the_phi2_operating_point():
    """The PHI2 loop is far faster than the PHI1 one (fast bias, beta about 0.5): its band is
    MHz, the PHI1 loop's 100s of kHz; a source flat to the PHI1 band could not follow PHI2."""
    p1, p2 = j.derive("opamp"), j.derive("opamp_phi2")
    assert p2["f_3db_hz"] > 5 * p1["f_3db_hz"]
    assert p2["t_step_s"] < p1["t_step_s"] / 5
    with pytest.raises(ValueError):
        j.opamp_block(j.Design(), cm.TYP, "dc 0", "phi3")


def test_same_seed_same_number(comparator_noise):
    """trrandom repeats with `setseed` (ngspice 45's trnoise does not: seeded from the pid);
    on a sixth of the check's window (about 140 of the source's samples)."""
    win = j.static_window_s("comparator", j.Design()) / 6
    a = j.static_check(comparator_noise, seed=7, kind="trrandom", t_window_s=win)["v_tran_rms_v"]
    cm._CACHE.clear()   # run the identical deck again instead of reading the cached result
    b = j.static_check(comparator_noise, seed=7, kind="trrandom", t_window_s=win)["v_tran_rms_v"]
    c = j.static_check(comparator_noise, seed=8, kind="trrandom", t_window_s=win)["v_tran_rms_v"]
    assert a == b
    assert c != a


def _square(t, rises, width):
    return np.where(np.any((t[:, None] >= rises) & (t[:, None] < rises + width), axis=1), 1.2, 0.0)


def test_measure_periods_from_phi2_and_flags_a_flipflop_race():
    t_core_s = 25e-6
    rng = np.random.default_rng(1)
    phi2 = cm.T_SETTLE_S + 1e-6 + t_core_s * np.arange(2 * j.N_PERIODS + 6) + rng.normal(0, 10e-9, 2 * j.N_PERIODS + 6)
    t = np.arange(0.0, phi2[-1] + 5e-6, 2e-9)
    toggles = list(phi2 + 2e-9)
    toggles.insert(11, phi2[10] + 1e-6)      # a race at the end of one PHI2: CLK50 toggles twice
    clk = (np.searchsorted(np.array(toggles), t) % 2) * 1.2
    w = {"time": t, "v(xdut.phi2)": _square(t, phi2, 1e-6), "v(clk50)": clk}
    r = j.measure_periods(w, 0.6)
    assert len(r["periods_s"]) == j.N_PERIODS
    assert r["mean_period_s"] == pytest.approx(2 * t_core_s, rel=1e-3)
    assert 5e-9 < r["rms_jitter_s"] < 30e-9
    assert r["n_flipflop_races"] == 1 and r["t_races_s"][0] == pytest.approx(phi2[10] + 1e-6, abs=5e-9)
    assert r["rms_jitter_clk50_s"] > 1e-6


def test_noisy_top_without_the_phi2_source_has_no_phi2_steps():
    p = {"opamp": {"v_rms_v": 1e-4, "t_step_s": 1e-6}, "opamp_phi2": None,
         "comparator": {"v_rms_v": 3e-4, "t_step_s": 2e-6}}
    lines = j.noisy_top(j.Design(), p).splitlines()
    assert "Vnop2 nop2 0 dc 0" in lines


def test_kept_on_c2_term():
    # 150 uV kept on C2 per core period of 25 us, VCM 0.72 V, two per CLK50 period
    assert j.kept_on_c2_s(150e-6, 0.72, 25e-6, 2) == pytest.approx(math.sqrt(2) * 25e-6 * 150e-6 / 0.72)
