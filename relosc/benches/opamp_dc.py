"""The op-amp's PHI1 operating point (a DC bench): with its real bias, PHI1 selected, VCM
on inp and OUT sinking Iref (what it carries while OUT ramps), the input error inm - inp
that holds OUT at a given level: at the ramp's bottom (VTH), its middle and its top
(VTH + C2*VCM/C1). The design relies on it being small and the same at both ends (X sits at
VCM: no offset enters the charge balance). `amp`: an extracted op-amp in place of the
schematic one (relosc.signoff.pex.for_bench)."""
import numpy as np

from relosc import sizing
from relosc.benches import common as cm
from relosc.benches.settling import _inst, amp_lines
from relosc.blocks import bias
from relosc.sizing import Design

SPAN_V = 5e-3       # inm swept +-5 mV about VCM
STEP_V = 5e-6


def out_levels_v(d: Design, vdd_v: float) -> dict:
    x = sizing.derive(d)
    lo = d.k_th * vdd_v
    return {"bottom": lo, "middle": lo + x.dv_out_v / 2, "top": lo + x.dv_out_v}


def dc_deck(d: Design, c: cm.Cond, amp=None) -> str:
    v, vcm = c.vdd_v, d.k_cm * c.vdd_v
    inc, xa = amp_lines(d, amp, inp="vcm", inm="x", vss="0")
    return f"""* relosc op-amp PHI1 DC, {c}
{c.libs()}.include {cm.netlist_path(d)}
{inc}.temp {c.temp_c}
.options reltol=1e-6 abstol=1e-15 num_threads=1
Vdd vdd 0 {v}
{_inst("Xb", bias.bias(d), vss="0")}
Vcm vcm 0 {vcm:.6g}
Vin x 0 {vcm:.6g}
Vp2b phi2b 0 {v}
Iref vdd out {sizing.derive(d).iref_a:.6g}
{xa}
.control
{c.mc_lines()}dc Vin {vcm - SPAN_V:.6g} {vcm + SPAN_V:.6g} {STEP_V:g}
write opamp_dc_data.raw v(out) v(x)
.endc
.end
"""


def input_error_v(d: Design = Design(), c: cm.Cond = cm.TYP, level: str = "middle", amp=None) -> float:
    """inm - inp at which OUT sits at the named level of its ramp (bottom, middle, top)."""
    w = cm.run(dc_deck(d, c, amp), "opamp_dc")
    vin, out = w["v(x)"], w["v(out)"]
    target = out_levels_v(d, c.vdd_v)[level]
    # OUT falls as inm rises: interpolate on the reversed (rising) curve
    if not out.min() < target < out.max():
        raise cm.MeasureError(f"op-amp DC at {c}: OUT spans {out.min():.3f} .. {out.max():.3f} V, "
                              f"never {target:.3f} V ({level}) within inm = VCM +-{SPAN_V * 1e3:g} mV")
    return float(np.interp(target, out[::-1], vin[::-1]) - d.k_cm * c.vdd_v)
