"""gm/ID table: coverage, physics, agreement with a fresh simulation, look-up."""
import csv

import numpy as np
import pytest

from relosc import gmid
from relosc.char import gmid_bench

UT_27C_V = 1.380649e-23 * 300.15 / 1.602176634e-19


@pytest.fixture(scope="module")
def table():
    return gmid.load()


def test_table_covers_all_devices_lengths_temperatures(table):
    keys = {(d, l, t) for d in ("nmos", "pmos") for l in gmid_bench.L_UM
            for t in gmid_bench.TEMPS_C}
    assert set(table) == keys
    for device in ("nmos", "pmos"):
        assert gmid.lengths_um(device) == sorted(gmid_bench.L_UM)


def test_committed_csv_is_small_and_has_header():
    assert gmid.DEFAULT_CSV.stat().st_size < 300_000
    first = gmid.DEFAULT_CSV.read_text().splitlines()[0]
    assert first == ",".join(gmid_bench.HEADER) == ",".join(gmid.HEADER)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("l_um", gmid_bench.L_UM)
def test_physics_plausible(table, device, l_um):
    curve = table[(device, l_um, 27.0)]
    assert 20.0 < curve["gm_id"].max() < 1.0 / UT_27C_V
    assert np.all(np.diff(curve["id_w_a_per_um"]) > 0)
    assert np.all(curve["ft_hz"] > 0) and np.all(curve["gm_gds"] > 0)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_vth_long_channel(table, device):
    vth_27c = table[(device, 1.0, 27.0)]["vth_v"]
    assert np.all((vth_27c > 0.2) & (vth_27c < 0.7))
    vth_by_temp = [table[(device, 1.0, t)]["vth_v"][0] for t in gmid_bench.TEMPS_C]
    assert vth_by_temp == sorted(vth_by_temp, reverse=True)  # |vth| falls with temperature


def test_fresh_simulation_matches_committed_csv(tmp_path, table):
    rows = gmid_bench.quick_rows(run_dir=tmp_path)
    assert {r["device"] for r in rows} == {"nmos", "pmos"}
    for row in rows:
        ref = table[(row["device"], row["l_um"], row["temp_c"])]
        k = int(np.argmin(abs(ref["vgs_v"] - row["vgs_v"])))
        assert abs(ref["vgs_v"][k] - row["vgs_v"]) < 1e-6
        assert row["id_a"] == pytest.approx(ref["id_a"][k], rel=0.01)
        assert row["gm_s"] == pytest.approx(ref["gm_s"][k], rel=0.01)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("temp_c", [0.0, 27.0, 85.0])
def test_point_round_trips_table_rows(table, device, temp_c):
    part = gmid.monotonic_part(table[(device, 1.0, temp_c)])
    assert len(part) > 20
    for row in part[:: max(1, len(part) // 8)]:
        op = gmid.point(device, 1e-6, row["gm_id"], temp_c)
        assert op["id_w_a_per_m"] == pytest.approx(row["id_w_a_per_um"] * 1e6, rel=0.01)
        assert op["vgs_v"] == pytest.approx(row["vgs_v"], abs=1e-3)


def test_point_between_rows_is_monotonic():
    ops = [gmid.point("nmos", 0.5e-6, g) for g in (8.0, 12.0, 16.0, 20.0)]
    vgs = [o["vgs_v"] for o in ops]
    idw = [o["id_w_a_per_m"] for o in ops]
    assert vgs == sorted(vgs, reverse=True) and idw == sorted(idw, reverse=True)
    assert set(ops[0]) == {"vgs_v", "id_w_a_per_m", "gm_gds", "ft_hz", "vth_v", "gm_id"}


def test_unknown_length_raises():
    with pytest.raises(ValueError, match="available L"):
        gmid.point("nmos", 0.7e-6, 15.0)


def test_unknown_temperature_and_device_raise():
    with pytest.raises(ValueError, match="temperature"):
        gmid.point("nmos", 1e-6, 15.0, temp_c=50.0)
    with pytest.raises(ValueError, match="unknown device"):
        gmid.lengths_um("nfet")


@pytest.mark.parametrize("gm_id", [0.1, 60.0])
def test_out_of_range_gm_id_raises(gm_id):
    with pytest.raises(ValueError, match="outside table range"):
        gmid.point("pmos", 1e-6, gm_id)


def _write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        gmid.load(tmp_path / "nope.csv")


def test_malformed_csv_raises(tmp_path):
    header = ",".join(gmid.HEADER)
    good = "nmos,1,27,0.5,0.6,5,1e-5,1e-4,1e-6,1e9,0.3,10,2e-6,100"
    with pytest.raises(ValueError, match="header"):
        gmid.load(_write(tmp_path / "a.csv", ["device,l_um", good]))
    with pytest.raises(ValueError, match="non-numeric"):
        gmid.load(_write(tmp_path / "b.csv", [header, good.replace("1e-4", "abc")]))
    with pytest.raises(ValueError, match="fields"):
        gmid.load(_write(tmp_path / "c.csv", [header, "nmos,1,27"]))
    with pytest.raises(ValueError, match="no data"):
        gmid.load(_write(tmp_path / "d.csv", [header]))
