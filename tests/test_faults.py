"""The deliberate test bugs (tests/faults/), each applied to a copy of the tree and caught by
its gate; and the product holds none of them.

Each fault runs on its own copy under build/faults/<fault>/tree (tests/faultlib.py): the
patch applied with `patch -p1 --forward --batch`, the flow run there in a subprocess. The
same flows on the unchanged tree pass in tests/test_layout.py (DRC, LVS, ring check),
tests/test_pex.py (post-extraction settling) and the CI sample's typical benches
(tests/test_benches.py): they are not run again here.

The spec faults' benches (C2 at half size: 1 simulation; the quarter PHI2 bias: 5) start in
the background when collection ends (tests/conftest.py), each bench a subprocess of its own;
the tests that wait for them run last.
"""
import json
import re

import pytest

import faultlib
from relosc import analysis as an
from relosc import spec
from relosc.benches import report, run
from relosc.sizing import Design

# the names of the fault switches the product once had: none may appear under relosc/
OLD_NAMES = ("c2_scale", "phi2_bias_scale", "poly_gap_um", "no_ring", "open_joint", "o1_route_um", "O1_ROUTE_UM",
             "c2_half", "phi2_quarter", "planted fault")
T_SETTLE_MAX_US = report.DESIGN_CHECKS["t_settle_us"][1]


def test_the_product_holds_no_fault_switch():
    root = faultlib.ROOT / "relosc"
    hits = []
    for f in sorted(root.rglob("*")):
        if not f.is_file() or "__pycache__" in f.parts:
            continue
        text = f.read_bytes().decode("utf-8", errors="replace")
        for k, line in enumerate(text.splitlines(), 1):
            hits += [f"{f.relative_to(faultlib.ROOT)}:{k}: {name}" for name in OLD_NAMES if name in line]
    assert not hits, "fault switches left in the product:\n" + "\n".join(hits)


def test_every_fault_file_is_known_and_says_it_is_a_deliberate_test_bug():
    have = faultlib.files()
    assert sorted(have) == sorted(faultlib.PATCHES + faultlib.VIEWS), sorted(have)
    for name, path in have.items():
        assert path.suffix == (".patch" if name in faultlib.PATCHES else ".py"), path
        head = faultlib.header(path)
        first = head.strip().splitlines()[0] if head.strip() else ""
        if path.suffix == ".patch":
            assert first.startswith("DELIBERATE TEST BUG"), f"{path.name}: first line {first!r}"
            assert re.search(r"^--- a/relosc/\S+\n\+\+\+ b/relosc/\S+$", path.read_text(), flags=re.M), path.name
        else:
            assert first.startswith("Deliberate test bug: "), f"{path.name}: docstring starts {first!r}"
        assert "Breaks" in head and "Caught by" in head, f"{path.name}: does not say what it breaks and what catches it"


@pytest.mark.parametrize("how", ["hunk", "reversed"])
def test_a_patch_that_does_not_apply_fails_naming_the_fault(how):
    """The harness itself: a hunk whose lines are not in the tree, or the patch given the wrong
    way round (--forward refuses it), is a failure naming the fault and patch's output."""
    text = (faultlib.FAULT_DIR / "c2_half.patch").read_text()
    if how == "hunk":
        bad = text.replace("-    c_trim_lsb = x.c2_f * d.trim_step\n", "-    c_trim_lsb = x.c2_f * d.trim_step * 2\n")
    else:   # the sides swapped: the tree then looks as if the patch were already applied
        bad = "".join(("-" if ln[0] == "+" else "+") + ln[1:] if ln[:1] in ("+", "-") and ln[:3] not in ("---", "+++")
                      else ln for ln in text.splitlines(keepends=True))
    assert bad != text
    with pytest.raises(faultlib.FaultRunError, match=r"(?s)c2_half: c2_half.patch does not apply cleanly.*\n.*patching file"):
        faultlib.make_tree("c2_half", bad, tag=f"broken-{how}")


# ---------------------------------------------------------------- layout faults: DRC, ring check, LVS
def test_poly_spacing_is_exactly_one_gat_b_and_clean_at_the_rule():
    """A GatPoly stub 0.17 um from a gate bar (Gat.b: 0.18 um): exactly one violation; the same
    patch with the stub at 0.18 um is clean."""
    tree = faultlib.make_tree("poly_spacing")
    r = faultlib.check("poly_spacing", tree, "drc", "opamp", *faultlib.layout("poly_spacing", tree, "opamp"))
    assert r["counts"] == {"Gat.b": 1}, f"expected one Gat.b violation: {r['counts']}"
    text = (faultlib.FAULT_DIR / "poly_spacing.patch").read_text()
    at_rule, n = re.subn(r"^(\+\s+gap_um = )0\.17$", r"\g<1>0.18", text, flags=re.M)
    assert n == 1, "poly_spacing.patch: no single `gap_um = 0.17` line to move to 0.18"
    tree = faultlib.make_tree("poly_spacing", at_rule, tag="0.18")
    r = faultlib.check("poly_spacing", tree, "drc", "opamp", *faultlib.layout("poly_spacing", tree, "opamp"))
    assert r["total"] == 0, f"the stub at 0.18 um is not clean: {r['counts']}"


def test_ring_deleted_fails_the_ring_check():
    tree = faultlib.make_tree("ring_deleted")
    r = faultlib.check("ring_deleted", tree, "ring", "opamp", *faultlib.layout("ring_deleted", tree, "opamp"))
    assert not r["ok"], f"the ring check passes without the ring: {r['why']}"


@pytest.mark.parametrize("fault,cell", [("rppd_open", "rref"), ("o1_out_short", "opamp")])
def test_layout_fault_fails_lvs(fault, cell):
    tree = faultlib.make_tree(fault)
    r = faultlib.check(fault, tree, "lvs", cell, *faultlib.layout(fault, tree, cell))
    assert not r["match"], f"{fault}: {cell} still matches its schematic:\n{r['log']}"


@pytest.mark.parametrize("fault", faultlib.VIEWS)
def test_view_fault_fails_lvs(fault):
    """A copy of the unchanged op-amp's CDL edited by the fault's apply(): LVS fails."""
    tree = faultlib.make_tree(fault)
    gds, cdl = faultlib.layout(fault, tree, "opamp")
    bad = cdl.with_name(f"opamp-{fault}.cdl")
    bad.write_text(cdl.read_text())
    faultlib.view_fault(fault).apply(bad)
    assert bad.read_text() != cdl.read_text(), f"{fault}: apply() left the CDL unchanged"
    r = faultlib.check(fault, tree, "lvs", "opamp", gds, bad)
    assert not r["ok"], f"{fault}: LVS passes:\n{r['log']}"


# ---------------------------------------------------------------- the planted parasitic: post-extraction settling
def test_o1_route_fails_post_extraction_settling():
    """The patched copy's op-amp laid out, extracted from its GDS and CDL and simulated: PHI2
    settling over the 0.8 us limit (the unchanged op-amp settles in about 0.43 us: test_pex)."""
    tree = faultlib.make_tree("o1_route")
    m = faultlib.post_pex_settling("o1_route", tree)
    t = m["t_settle_pex"]
    assert isinstance(t, float), f"o1_route: settling not measured: {t}"
    assert m["caps_f"]["o1"] > 0.5e-12, f"o1_route: the route is not on o1: {m['caps_f']}"
    assert not t * 1e6 <= T_SETTLE_MAX_US, f"o1_route: settles in {t * 1e6:.4g} us (limit {T_SETTLE_MAX_US:g} us)"
    assert not m["gate"]["pass"], m["gate"]


# ---------------------------------------------------------------- spec faults: sizes, then their benches
def test_spec_fault_patches_size_only_their_devices(fault_benches):
    """What the patches' headers say: C2 (its units and trim units) at half capacitance, the
    PHI2 bias devices mt2 and ms2 (and their cascodes mtc2, msc2, their twins since issue 27) at a
    quarter width; every other device as in the product."""
    from relosc import sizing
    nom = json.loads(json.dumps(sizing.devices(Design())))
    half, quarter = (faultlib.sizes(f, fault_benches.tree(f)) for f in ("c2_half", "phi2_quarter"))
    changed = {"c2_half": [("core", "c2_unit"), ("core", "c_trim")],
               "phi2_quarter": [("opamp", "mt2"), ("opamp", "ms2"), ("opamp", "mtc2"), ("opamp", "msc2")]}
    for fault, devs in (("c2_half", half), ("phi2_quarter", quarter)):
        keep = {b: {k: v for k, v in blk.items() if (b, k) not in changed[fault]} for b, blk in devs.items()}
        want = {b: {k: v for k, v in blk.items() if (b, k) not in changed[fault]} for b, blk in nom.items()}
        assert keep == want, f"{fault}: devices other than {changed[fault]} changed"
    # cmim squares on the 10 nm grid: the area within 0.5 %
    for a, b in zip([nom["core"]["c2_unit"]] + nom["core"]["c_trim"], [half["core"]["c2_unit"]] + half["core"]["c_trim"]):
        assert b["w"] * b["l"] == pytest.approx(a["w"] * a["l"] / 2, rel=5e-3), (a, b)
    for k in ("mt2", "ms2", "mtc2", "msc2"):
        assert quarter["opamp"][k]["w"] == pytest.approx(nom["opamp"][k]["w"] / 4, rel=3e-3), k   # 10 nm grid


@pytest.fixture(scope="module")
def spec_faults(fault_benches):
    """{fault: {'raw', 'figures', 'netlist_sha1'}} of the spec faults' benches."""
    nominal_sha = run.netlist_sha1(Design())
    out = {}
    for f in faultlib.SPEC_BENCHES:
        r = fault_benches.raw(f)
        failed = {k: v for k, v in r["raw"].items() if isinstance(v, str)}
        assert not failed, f"{f}: benches that measured nothing: {failed}"
        shas = set(r["netlist_sha1"].values())
        assert len(shas) == 1 and nominal_sha not in shas, f"{f}: the benches did not run the patched netlist: {shas}"
        out[f] = {**r, "figures": run.figures(Design(), r["raw"])}
    return out


def test_c2_half_is_caught_by_the_frequency(spec_faults):
    fig = spec_faults["c2_half"]["figures"]
    rows = spec.load()
    assert not spec.passes(rows["f_untrimmed"], fig["f_untrimmed"]), fig
    # no trim code brings it back: the code a tester picks from this period, in the trim model
    # (each code moves C2 by trim_step), is still far off
    d = Design()
    x = d.f_out_hz * 1e-3 / fig["f_out_khz"]
    best = an.trimmed_error_frac(x, an.best_trim_code(x, d.trim_step, d.trim_mid), d.trim_step, d.trim_mid)
    assert not spec.passes(rows["f_trimmed"], 100.0 * best), best


def test_phi2_quarter_is_caught_by_settling_and_supply_sensitivity(spec_faults):
    fig = spec_faults["phi2_quarter"]["figures"]
    assert not fig["t_settle_us"] <= T_SETTLE_MAX_US, f"quarter PHI2 bias still settles in {fig['t_settle_us']:.3g} us"
    assert not spec.passes(spec.load()["supply_sens"], fig["supply_sens"]), fig


def test_supply_sensitivity_from_line_steps_matches_static_points(spec_faults):
    """The line-step bench against its independent twin, the part powered up at 1.08 and at
    1.32 V, on a part whose sensitivity is large (the quarter PHI2 bias, several %/V): a
    factor of 2 or a swapped sign cannot pass."""
    fig = spec_faults["phi2_quarter"]["figures"]
    assert fig["supply_sens"] > 1.0, fig
    assert abs(fig["supply_sens_static_signed"] / fig["supply_sens_signed"] - 1.0) <= 0.25, fig
