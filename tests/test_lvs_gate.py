"""The LVS gate at its limits, on damaged copies of the op-amp's and R's CDL and GDS.

Sizes: the kit's deck sets no tolerance of its own for MOS, rppd or cmim, so KLayout's
default relative tolerance of 1e-6 applies. Each compared size is moved by 5e-7 (inside:
matches) and by 2e-6 (past: fails), larger and smaller: a MOS W and a MOS L, the rppd W of
the chain and the chain's summed L, a cmim side. Fingers: ng 4 -> 3 on one device fails
(the deck merges fingers and never compares ng). Port order: two ports swapped in the
`.subckt` line fail (the deck attaches nets by name); a body swap of inp and inm fails by the
deck's strict port mode. Pins: one label missing, one label extra, each named by the pin
check itself. Broken inputs (no CDL, no .SUBCKT, a garbled GDS, an empty layout, a log
without a verdict or not in strict port mode) each fail, named."""
import re
from pathlib import Path

import klayout.db as db
import pytest

from relosc.layout import common
from relosc.signoff import flow, lvs
from relosc.sizing import Design

OUT = common.BUILD.parent / "test-lvs-gate"
INSIDE, PAST = 5e-7, 2e-6


@pytest.fixture(scope="module")
def views():
    return {cell: flow.build(cell, Design(), OUT) for cell in ("opamp", "rref")}


def _scale(text: str, line: str, key: str, f: float) -> str:
    """`key=` of the CDL line whose name is `line` multiplied by f (value in um)."""
    pat = re.compile(rf"^({re.escape(line)} .*? {key}=)([\d.]+)u", flags=re.M)
    m = pat.search(text)
    assert m, f"no {key}= on {line}"
    return text[:m.start(2)] + f"{float(m.group(2)) * f:.12g}" + text[m.end(2):]


def _scale_all(text: str, prefix: str, key: str, f: float) -> str:
    """`key=` of every line starting with `prefix` multiplied by f."""
    for name in re.findall(rf"^({re.escape(prefix)}\d+) ", text, flags=re.M):
        text = _scale(text, name, key, f)
    return text


# one compared size of each kind: (cell, how to move it by a relative step)
SIZES = {
    "mos_w": ("opamp", lambda t, f: _scale(t, "Mmin1", "w", f)),
    "mos_l": ("opamp", lambda t, f: _scale(t, "Mmt1", "l", f)),
    "cmim_w": ("opamp", lambda t, f: _scale(t, "Ccc", "w", f)),
    "rppd_w": ("rref", lambda t, f: _scale_all(t, "Rr", "w", f)),     # the chain's width (all segments)
    # the chain's summed length: one segment longer by f - 1 of the whole chain
    "rppd_chain_l": ("rref", lambda t, f: _chain_l(t, f)),
}


def _chain_l(text: str, f: float) -> str:
    ls = [float(x) for x in re.findall(r"^Rr\d+ .*? l=([\d.]+)u", text, flags=re.M)]
    total = sum(ls)
    return _scale(text, "Rr0", "l", (ls[0] + (f - 1) * total) / ls[0])


def _lvs(views, cell: str, text: str, tag: str) -> dict:
    gds, _ = views[cell]
    cdl = OUT / f"{cell}-{tag}.cdl"
    cdl.write_text(text)
    return flow.run_lvs(cell, gds, cdl, tag)


@pytest.mark.parametrize("sign", [+1, -1])
def test_every_size_just_inside_the_tolerance_matches(views, sign):
    f = 1 + sign * INSIDE
    for cell in ("opamp", "rref"):
        text = views[cell][1].read_text()
        for kind, (c, move) in SIZES.items():
            if c == cell:
                text = move(text, f)
        r = _lvs(views, cell, text, f"inside{sign:+d}")
        assert r["ok"], f"{cell}: sizes moved by {sign * INSIDE:+g} no longer match: {flow.lvs_log_text(cell, r)}"


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("kind", list(SIZES))
def test_one_size_just_past_the_tolerance_fails(views, kind, sign):
    cell, move = SIZES[kind]
    text = move(views[cell][1].read_text(), 1 + sign * PAST)
    r = _lvs(views, cell, text, f"{kind}{sign:+d}")
    assert not r["match"] and not r["ok"], f"{kind} moved by {sign * PAST:+g} still matches"


def test_one_finger_fewer_in_the_cdl_fails(views):
    text = views["opamp"][1].read_text()
    assert re.search(r"^Mmin1 .* ng=4 ", text, flags=re.M)
    fewer = re.sub(r"^(Mmin1 .* )ng=4 ", r"\1ng=3 ", text, flags=re.M)
    r = _lvs(views, "opamp", fewer, "ng3")
    assert r["match"], "the deck was expected to merge fingers and match (what the finger check adds)"
    assert not r["fingers"]["ok"] and not r["ok"]
    assert [d[1:] for d in r["fingers"]["diffs"]] == [("MIN1", 4, 3)], r["fingers"]


def test_the_drawn_fingers_match(views):
    """Every MOS of the CDL is compared: one per group of parallel devices (the deck combines
    them; the dummies of each pair are one), 19 today."""
    r = _lvs(views, "opamp", views["opamp"][1].read_text(), "ng4")
    mos = lvs.cdl_mos(views["opamp"][1], "opamp")
    groups = {(m["model"], m["g"], m["b"], m["l"], frozenset((m["d"], m["s"]))) for m in mos}
    assert r["fingers"]["ok"] and r["fingers"]["compared"] == len(groups), (len(groups), r["fingers"])


def _swap_ports(text: str, cell: str, a: str, b: str) -> str:
    head = re.search(rf"^\.SUBCKT {cell} (.*)$", text, flags=re.M)
    ports = head.group(1).split()
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    return text[:head.start(1)] + " ".join(ports) + text[head.end(1):]


@pytest.mark.parametrize("cell,a,b", [("opamp", "inp", "inm"), ("opamp", "inp", "vss"), ("rref", "x", "vss"),
                                      ("rref", "vdd", "x")])
def test_two_ports_swapped_in_the_subckt_line_fail(views, cell, a, b):
    r = _lvs(views, cell, _swap_ports(views[cell][1].read_text(), cell, a, b), f"swap-{a}-{b}")
    assert not r["ports"]["ok"] and not r["ok"], r["ports"]


def test_a_body_swap_of_inp_and_inm_fails(views):
    text = views["opamp"][1].read_text()
    body = re.sub(r"\binp\b", "@", re.sub(r"\binm\b", "inp", text.split("\n", 1)[1])).replace("@", "inm")
    r = _lvs(views, "opamp", text.split("\n", 1)[0] + "\n" + body, "bodyswap")
    assert r["ports"]["ok"] and not r["match"] and not r["ok"]


def _relabel(views, cell: str, tag: str, drop: str | None = None, add: tuple | None = None) -> Path:
    gds, _ = views[cell]
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    gone = 0
    for lay in [ly.layer(*common.L[f"{m}_text"]) for m in common.METALS]:
        for s in list(top.shapes(lay).each()):
            if drop and s.is_text() and s.text_string.lower() == drop:
                top.shapes(lay).erase(s)
                gone += 1
    assert gone >= (1 if drop else 0)
    if add:
        metal, x, y, text = add
        common.label(top, metal, x, y, text)
    path = OUT / f"{cell}-{tag}.gds"
    ly.write(str(path))
    return path


def test_one_missing_label_is_named_by_the_pin_check(views):
    gds = _relabel(views, "opamp", "nolabel", drop="inp")
    r = flow.run_lvs("opamp", gds, views["opamp"][1], "nolabel")
    assert r["pins"]["missing"] == ["inp"] and r["pins"]["extra"] == [] and not r["pins"]["ok"], r["pins"]


def test_one_extra_label_is_named_by_the_pin_check(views):
    """A label `o1` on the first stage's output (an internal net, no port of the cell)."""
    gds = _relabel(views, "opamp", "extralabel", add=_metal2_spot(views, "o1"))
    r = flow.run_lvs("opamp", gds, views["opamp"][1], "extralabel")
    assert r["pins"]["extra"] == ["o1"] and r["pins"]["missing"] == [] and not r["pins"]["ok"], r["pins"]


def _metal2_spot(views, net_name: str) -> tuple:
    """('m2', x, y, net_name) inside a Metal2 shape of that schematic net, found through the
    unchanged op-amp's LVS cross-reference and the drawn Metal2."""
    gds, cdl = views["opamp"]
    r = flow.run_lvs("opamp", gds, cdl, "spot")
    l2n = db.LayoutVsSchematic()
    l2n.read(str(r["lvsdb"]))
    ly = db.Layout()
    ly.read(str(gds))
    m2 = db.Region(ly.cell("opamp").begin_shapes_rec(ly.layer(*common.L["m2"]))).merged()
    xref = l2n.xref()
    for cp in xref.each_circuit_pair():
        for pair in xref.each_net_pair(cp):
            if not (pair.first() and pair.second() and pair.second().name.lower() == net_name):
                continue
            for i in l2n.layer_indexes():
                for poly in l2n.shapes_of_net(pair.first(), l2n.layer_by_index(i), True).each():
                    piece = db.Region(poly)
                    c = poly.bbox().center()
                    if (piece - m2).is_empty() and poly.inside(c):
                        return "m2", c.x * ly.dbu, c.y * ly.dbu, net_name
    raise AssertionError(f"no Metal2 of net {net_name} in the op-amp's LVS cross-reference")


def test_an_empty_layout_is_a_named_lvs_failure(views, tmp_path):
    ly = common.new_layout()
    top = ly.create_cell("opamp")
    gds = common.write(ly, top, OUT / "opamp-empty.gds")
    r = flow.run_lvs("opamp", gds, views["opamp"][1], "empty")
    assert not r["match"] and not r["pins"]["ok"] and not r["fingers"]["ok"] and not r["ok"]
    assert "no .SUBCKT opamp" in r["pins"]["why"], r["pins"]
    assert "FAIL" in flow.lvs_log_text("opamp", r)


def test_broken_inputs_are_named_failures(views, tmp_path):
    gds, cdl = views["opamp"]
    with pytest.raises(lvs.LvsRunError, match="no such CDL"):
        flow.run_lvs("opamp", gds, tmp_path / "none.cdl", "nocdl")
    headless = tmp_path / "headless.cdl"
    headless.write_text("\n".join(ln for ln in cdl.read_text().splitlines() if not ln.startswith(".SUBCKT")))
    with pytest.raises(lvs.LvsRunError, match="no .SUBCKT opamp"):
        flow.run_lvs("opamp", gds, headless, "headless")
    bad = tmp_path / "opamp.gds"
    bad.write_bytes(b"garbled" * 20)
    with pytest.raises(lvs.LvsRunError, match="not a readable layout"):
        flow.run_lvs("opamp", bad, cdl, "badgds")
    with pytest.raises(lvs.LvsRunError, match="no such GDS"):
        flow.run_lvs("opamp", tmp_path / "none.gds", cdl, "nogds")


@pytest.mark.parametrize("text,why", [
    ("", "no comparison in strict port mode"),
    ("Starting SG13G2 LVS Comparison\nINFO : Congratulations! Netlists match.", "no comparison in strict port mode"),
    ("Starting SG13G2 LVS Comparison in strict port mode.\nLVS Total Run time 1 seconds", "0 verdicts"),
    ("Starting SG13G2 LVS Comparison in strict port mode.\nCongratulations! Netlists match.\n"
     "ERROR : Netlists don't match", "2 verdicts"),
])
def test_a_log_without_one_strict_verdict_is_a_failed_run(text, why):
    with pytest.raises(lvs.LvsRunError, match=why):
        lvs.verdict(text, "test")


def test_verdict_reads_both_ways():
    strict = "Starting SG13G2 LVS Comparison in strict port mode.\n"
    assert lvs.verdict(strict + "INFO : Congratulations! Netlists match.", "t") is True
    assert lvs.verdict(strict + "ERROR : Netlists don't match", "t") is False


def test_schematic_fingers_group_parallel_devices_only():
    """Parallel (same model, gate, bulk, L, source/drain pair in either order) devices sum
    their ng; a different L, gate or drain stands alone."""
    mos = [{"name": "A", "d": "x", "g": "g", "s": "y", "b": "b", "model": "sg13_lv_nmos", "l": "2u", "ng": 4},
           {"name": "B", "d": "y", "g": "g", "s": "x", "b": "b", "model": "sg13_lv_nmos", "l": "2u", "ng": 3},
           {"name": "C", "d": "x", "g": "g", "s": "y", "b": "b", "model": "sg13_lv_nmos", "l": "1u", "ng": 2},
           {"name": "D", "d": "x", "g": "h", "s": "y", "b": "b", "model": "sg13_lv_nmos", "l": "2u", "ng": 1},
           {"name": "E", "d": "z", "g": "g", "s": "y", "b": "b", "model": "sg13_lv_nmos", "l": "2u", "ng": 5}]
    assert lvs._schematic_fingers(mos) == {"A": 7, "B": 7, "C": 2, "D": 1, "E": 5}
    assert lvs._schematic_fingers(mos[::-1]) == {"A": 7, "B": 7, "C": 2, "D": 1, "E": 5}


def test_port_order_compares_order_not_just_names(tmp_path):
    cdl = tmp_path / "c.cdl"
    cdl.write_text(".SUBCKT c a b\n+ c\nR1 a b sub rppd w=0.5u l=1u\n.ENDS\n")
    assert lvs.port_order(cdl, "c", ["a", "b", "c"])["ok"]
    assert not lvs.port_order(cdl, "c", ["b", "a", "c"])["ok"]
    assert not lvs.port_order(cdl, "c", ["a", "b"])["ok"]
