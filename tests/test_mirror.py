"""Mirror table: present, complete, reproduced by a fresh simulation, bad files named."""
import pytest

from relosc import mirror
from relosc.char import mirror_bench


def test_table_covers_the_bench_grid():
    tab = mirror.load()
    for dev in ("nmos", "pmos"):
        for l_um in mirror_bench.L_UM:
            assert (dev, l_um) in tab


def test_nmos_copy_gains_with_drain_voltage_pmos_hardly():
    d = 10e-9 / 1e-6
    assert mirror.ratio("nmos", 2e-6, d, 0.9) > 1.5 * mirror.ratio("nmos", 2e-6, d, 0.2)
    assert mirror.ratio("pmos", 2e-6, d, 0.9) == pytest.approx(mirror.ratio("pmos", 2e-6, d, 0.2), rel=0.05)


def test_committed_table_matches_a_fresh_simulation(tmp_path):
    fresh = {(r["device"], r["l_um"], r["density_a_per_um"], r["vds_v"]): r["ratio"]
             for r in mirror_bench.simulate("nmos", tmp_path)}
    for (dev, l_um, dens, vds), ratio in list(fresh.items())[::7]:
        assert mirror.ratio(dev, l_um * 1e-6, dens * 1e6, vds) == pytest.approx(ratio, rel=2e-3)


def test_bad_table_is_named(tmp_path):
    bad = tmp_path / "m.csv"
    bad.write_text("device,l_um\nnmos,2\n")
    with pytest.raises(ValueError, match="m.csv"):
        mirror.load(bad)
    with pytest.raises(ValueError, match="no pmos at L = 3"):
        mirror.ratio("pmos", 3e-6, 1e-2, 0.5)
