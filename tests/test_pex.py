"""Parasitic extraction of the spine cells and the post-extraction gates: the extracted
op-amp settles in PHI2 within the limit, holds its operating point, R is within 1 % of its
design; the planted parasitic (o1's route long and wide) fails settling. And the extracted
netlist helpers on a small case."""
from pathlib import Path

import pytest

from relosc.benches import post_pex
from relosc.signoff import pex

CASE = Path(__file__).parent / "cases" / "pex_small.spice"


@pytest.fixture(scope="module")
def measured():
    m = post_pex.measure()
    post_pex.save(m)     # the spec check carries it into its report
    return m


@pytest.mark.parametrize("gate", ["t_settle_pex", "r_pex", "input_error_bottom", "input_error_middle",
                                  "input_error_top", "planted_o1_route_fails"])
def test_post_extraction_gate(measured, gate):
    ok, text = post_pex.gates(measured)[gate]
    assert ok, text


def test_extraction_adds_wiring_capacitance(measured):
    good, bad = measured["caps_f"]["opamp"], measured["caps_f"]["opamp_o1route"]
    assert all(v > 0 for v in good.values()), good
    assert bad["o1"] > 10 * good["o1"], (good, bad)


def test_wiring_capacitance_sums_a_nets_couplings_not_its_own():
    caps = pex.wiring_cap_f(CASE, ["$9", "inm", "out"])
    assert caps["$9"] == pytest.approx(12.5e-15) and caps["inm"] == pytest.approx(0.5e-15)
    assert caps["out"] == pytest.approx(2.5e-15)
    assert pex.device_net(CASE, "sg13_lv_pmos", 4.36e-6, 5e-7, 1) == "$9"
    with pytest.raises(pex.PexError, match="no sg13_lv_nmos"):
        pex.device_net(CASE, "sg13_lv_nmos", 1e-6, 1e-6, 1)


def test_bench_copy_renames_the_subcircuit(tmp_path):
    src = tmp_path / "amp.spice"
    src.write_text(CASE.read_text())
    path, name, ports = pex.for_bench(src, "amp")
    assert name == "amp_pex" and ports == ["inm", "out", "vdd", "vss"]
    assert ".SUBCKT amp_pex " in path.read_text() and ".ENDS amp_pex" in path.read_text()
    assert pex.instance("Xa", (path, name, ports + ["sub!"]), {"inm": "x", "vss": "0"}) == "Xa x out vdd 0 0 amp_pex"


def test_missing_extraction_tool_names_the_cell(monkeypatch, tmp_path):
    monkeypatch.setattr(pex, "KPEX", tmp_path / "nokit-kpex")
    with pytest.raises(pex.PexError, match="opamp: .*make pex"):
        pex.extract("opamp", tmp_path / "a.gds", tmp_path / "a.cdl", tmp_path)


def _m(t_settle_s=0.43e-6, t_bad_s=0.94e-6, r_ohm=5.947e6, err_shift_v=0.0):
    raw = {"t_settle_sch": 0.45e-6, "t_settle_pex": t_settle_s, "t_settle_o1route": t_bad_s, "r_sch": 5.946e6,
           "r_pex": r_ohm}
    for lv in post_pex.LEVELS:
        raw[f"err_{lv}_sch"], raw[f"err_{lv}_pex"] = -1e-3, -1e-3 + err_shift_v
    return {"raw": raw, "r_design_ohm": 6e6}


@pytest.mark.parametrize("gate,inside,outside", [
    ("t_settle_pex", {"t_settle_s": 0.7999e-6}, {"t_settle_s": 0.8001e-6}),
    ("t_settle_pex", {"t_settle_s": 0.5e-6}, {"t_settle_s": float("inf")}),
    ("planted_o1_route_fails", {"t_bad_s": 0.8001e-6}, {"t_bad_s": 0.7999e-6}),
    ("r_pex", {"r_ohm": 6e6 * 1.0099}, {"r_ohm": 6e6 * 1.0101}),
    ("r_pex", {"r_ohm": 6e6 * 0.9901}, {"r_ohm": 6e6 * 0.9899}),
    ("input_error_top", {"err_shift_v": 0.099e-3}, {"err_shift_v": 0.101e-3}),
    ("input_error_bottom", {"err_shift_v": -0.099e-3}, {"err_shift_v": -0.101e-3}),
    ("r_pex", {"r_ohm": 6e6}, {"r_ohm": "FAILED: ngspice: singular matrix"}),
])
def test_post_extraction_gates_just_past_their_limits(gate, inside, outside):
    assert post_pex.gates(_m(**inside))[gate][0]
    assert not post_pex.gates(_m(**outside))[gate][0]
