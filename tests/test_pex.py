"""Parasitic extraction of the spine cells and the post-extraction gates: the extracted
op-amp settles in PHI2 within the limit, holds its operating point, R is within 1 % of its
design (the parasitic on o1 that must fail settling is tests/faults/o1_route.patch, run by
tests/test_faults.py on a copy of the tree). And the extracted
netlist helpers on a small case, and the validation of an extracted netlist on hand-written
cases: the good one passes; a missing or empty file, no .ENDS, parasitic R/C only, a header
alone or without ports, one port missing each fail naming the cell and the reason."""
import os
from pathlib import Path

import pytest

from relosc.benches import post_pex
from relosc.signoff import pex

CASES = Path(__file__).parent / "cases"
CASE = CASES / "pex_small.spice"
AMP_PORTS = ["inm", "inp", "out", "vdd", "vss"]


@pytest.fixture(scope="module")
def measured():
    m = post_pex.measure()
    post_pex.save(m)     # the spec check carries it into its report
    return m


@pytest.mark.parametrize("gate", ["t_settle_pex", "r_pex", "input_error_bottom", "input_error_middle",
                                  "input_error_top"])
def test_post_extraction_gate(measured, gate):
    ok, text = post_pex.gates(measured)[gate]
    assert ok, text


def test_extraction_adds_wiring_capacitance(measured):
    good = measured["caps_f"]["opamp"]
    assert all(v > 0 for v in good.values()), good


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


@pytest.mark.parametrize("bench", ["settling", "opamp_dc"])
def test_an_extracted_opamp_takes_its_bias_ports_from_the_bias_cell(bench, tmp_path):
    """The benches wire an extracted op-amp by port name, as they wire the schematic one: each
    bias input (nbias, ncas, nbias2, ncas2; ncas and ncas2 since issue 27) is on the net of the
    bias cell's port of that name, in whatever order kpex lists the ports; kpex's sub! on ground."""
    from relosc.benches import common as cm
    from relosc.benches import opamp_dc, settling
    from relosc.blocks import bias, opamp
    from relosc.sizing import Design
    ports = list(reversed(opamp.opamp().ports)) + ["sub!"]
    amp = (tmp_path / "opamp_pex.spice", "opamp_pex", ports)
    deck = (settling.settling_deck(Design(), cm.TYP, amp=amp) if bench == "settling" else
            opamp_dc.dc_deck(Design(), cm.TYP, amp=amp))
    lines = {ln.split()[0]: ln.split() for ln in deck.splitlines() if ln.split()[:1] in (["Xa"], ["Xb"])}
    assert lines["Xa"][-1] == "opamp_pex" and lines["Xb"][-1] == "bias", lines
    xa, xb = dict(zip(ports, lines["Xa"][1:-1])), dict(zip(bias.bias().ports, lines["Xb"][1:-1]))
    for p in ("nbias", "ncas", "nbias2", "ncas2"):
        assert xa[p] == xb[p], (p, lines["Xa"], lines["Xb"])
    assert xa["sub!"] == "0", lines["Xa"]


def test_missing_extraction_tool_names_the_cell(monkeypatch, tmp_path):
    monkeypatch.setattr(pex, "KPEX", tmp_path / "nokit-kpex")
    with pytest.raises(pex.PexError, match="opamp: .*make pex"):
        pex.extract("opamp", tmp_path / "a.gds", tmp_path / "a.cdl", tmp_path)


def _m(t_settle_s=0.43e-6, r_ohm=5.947e6, err_shift_v=0.0):
    raw = {"t_settle_sch": 0.45e-6, "t_settle_pex": t_settle_s, "r_sch": 5.946e6, "r_pex": r_ohm}
    for lv in post_pex.LEVELS:
        raw[f"err_{lv}_sch"], raw[f"err_{lv}_pex"] = -1e-3, -1e-3 + err_shift_v
    return {"raw": raw, "r_design_ohm": 6e6}


@pytest.mark.parametrize("gate,inside,outside", [
    ("t_settle_pex", {"t_settle_s": 0.7999e-6}, {"t_settle_s": 0.8001e-6}),
    ("t_settle_pex", {"t_settle_s": 0.5e-6}, {"t_settle_s": float("inf")}),
    ("r_pex", {"r_ohm": 6e6 * 1.0099}, {"r_ohm": 6e6 * 1.0101}),
    ("r_pex", {"r_ohm": 6e6 * 0.9901}, {"r_ohm": 6e6 * 0.9899}),
    ("input_error_top", {"err_shift_v": 0.099e-3}, {"err_shift_v": 0.101e-3}),
    ("input_error_bottom", {"err_shift_v": -0.099e-3}, {"err_shift_v": -0.101e-3}),
    ("r_pex", {"r_ohm": 6e6}, {"r_ohm": "FAILED: ngspice: singular matrix"}),
])
def test_post_extraction_gates_just_past_their_limits(gate, inside, outside):
    assert post_pex.gates(_m(**inside))[gate][0]
    assert not post_pex.gates(_m(**outside))[gate][0]


# ---------------------------------------------------------------- validation of an extracted netlist
def test_good_extraction_passes_validation():
    pex.validate(CASES / "pex_good.spice", "amp", AMP_PORTS)
    pex.validate(CASES / "pex_good.spice", "AMP", [p.upper() for p in AMP_PORTS])   # SPICE names: any case
    pex.validate(CASE, "amp", ["inm", "out", "vdd", "vss"])                          # no sub! port: fine too


@pytest.mark.parametrize("case,ports,why", [
    ("pex_no_ends.spice", AMP_PORTS, "amp: no .ENDS after .SUBCKT amp"),
    ("pex_rc_only.spice", AMP_PORTS, r"amp: no device instance .*\(6 R/C lines only\)"),
    ("pex_header_only.spice", AMP_PORTS, "amp: no .ENDS"),
    ("pex_no_ports.spice", AMP_PORTS, "amp: port.s. inm, inp, out, vdd, vss missing"),
    ("pex_port_missing.spice", AMP_PORTS, "amp: port.s. inp missing"),
    ("pex_good.spice", AMP_PORTS + ["phi2b"], "amp: port.s. phi2b missing"),
    ("pex_good.spice", AMP_PORTS[:-1], "amp: unexpected port.s. vss"),
])
def test_bad_extraction_fails_validation_naming_the_reason(case, ports, why):
    with pytest.raises(pex.PexError, match=why):
        pex.validate(CASES / case, "amp", ports)


def test_missing_or_empty_netlist_fails_validation(tmp_path):
    with pytest.raises(pex.PexError, match="amp: extracted netlist .* is missing"):
        pex.validate(tmp_path / "none.spice", "amp", AMP_PORTS)
    for text in ("", "\n  \n"):
        (tmp_path / "empty.spice").write_text(text)
        with pytest.raises(pex.PexError, match="amp: extracted netlist .* is empty"):
            pex.validate(tmp_path / "empty.spice", "amp", AMP_PORTS)


def test_wrong_cell_or_foreign_ends_fails_validation(tmp_path):
    with pytest.raises(pex.PexError, match="opamp: no .SUBCKT opamp line"):
        pex.validate(CASES / "pex_good.spice", "opamp", AMP_PORTS)
    bad = tmp_path / "ends.spice"
    bad.write_text((CASES / "pex_good.spice").read_text().replace(".ENDS amp", ".ENDS other"))
    with pytest.raises(pex.PexError, match="amp: .SUBCKT amp closed by .ENDS other"):
        pex.validate(bad, "amp", AMP_PORTS)


def test_one_kit_device_is_enough_a_foreign_instance_is_none(tmp_path):
    """The device gate just inside its limit (one kit device) passes; an X instance of a
    subcircuit that is not a kit device model does not count."""
    rc = (CASES / "pex_rc_only.spice").read_text()
    one = tmp_path / "one.spice"
    one.write_text(rc.replace(".ENDS amp", "X$1 \\$4 vss cap_cmim w=8.16e-06 l=8.16e-06 m=1\n.ENDS amp"))
    pex.validate(one, "amp", AMP_PORTS)
    foreign = tmp_path / "foreign.spice"
    foreign.write_text(rc.replace(".ENDS amp", "X$1 out vss mystery w=1e-06\n.ENDS amp"))
    with pytest.raises(pex.PexError, match="amp: no device instance"):
        pex.validate(foreign, "amp", AMP_PORTS)


def _fake_kpex(tmp_path, text: str) -> Path:
    """A stand-in for kpex: writes `text` to the path after -o and exits 0."""
    src = tmp_path / "netlist.txt"
    src.write_text(text)
    kpex = tmp_path / "kpex"
    kpex.write_text('#!/bin/sh\nwhile [ $# -gt 0 ]; do [ "$1" = "-o" ] && out="$2"; shift; done\n'
                    f'cp "{src}" "$out"\n')
    os.chmod(kpex, 0o755)
    return kpex


def test_extract_validates_against_the_generators_pins(monkeypatch, tmp_path):
    """extract() validates kpex's output with the layout generator's PINS: rref's pins
    (vdd x vss) with an rppd pass; a header alone, or one pin missing, fails after an exit 0."""
    good = ".SUBCKT rref vdd x vss\nX$1 vdd x vss rppd w=5e-07 l=9.98e-05 ps=0 b=0 m=1\n.ENDS rref\n"
    monkeypatch.setattr(pex, "KPEX", _fake_kpex(tmp_path, good))
    net = pex.extract("rref", tmp_path / "a.gds", tmp_path / "a.cdl", tmp_path / "out")
    assert net.read_text() == good
    with pytest.raises(pex.PexError, match="rref: port.s. y missing"):
        pex.extract("rref", tmp_path / "a.gds", tmp_path / "a.cdl", tmp_path / "out", ports=["vdd", "x", "vss", "y"])
    no_x = ".SUBCKT rref vdd vss\nX$1 vdd vss vss rppd w=5e-07\n.ENDS\n"
    monkeypatch.setattr(pex, "KPEX", _fake_kpex(tmp_path, no_x))
    with pytest.raises(pex.PexError, match="rref: port.s. x missing"):
        pex.extract("rref", tmp_path / "a.gds", tmp_path / "a.cdl", tmp_path / "out")
    monkeypatch.setattr(pex, "KPEX", _fake_kpex(tmp_path, ".SUBCKT opamp \n"))
    with pytest.raises(pex.PexError, match="opamp: no .ENDS"):
        pex.extract("opamp", tmp_path / "a.gds", tmp_path / "a.cdl", tmp_path / "out")
