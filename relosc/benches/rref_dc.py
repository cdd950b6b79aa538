"""The reference resistor's value (a DC bench): VDD on one end, VCM on the other (X, the
virtual ground), R = (VDD - VCM) / I. The schematic chain (relosc.layout.rref.schematic:
the segments of relosc.sizing and the dummies) or an extracted one (segments, contacts and
metal joints), compared with the designed R."""
from relosc.benches import common as cm
from relosc.blocks.top import spice_text
from relosc.layout import rref
from relosc.sizing import Design


def r_deck(d: Design, c: cm.Cond, sub=None) -> str:
    v, vcm = c.vdd_v, d.k_cm * c.vdd_v
    if sub is None:
        inc, inst = spice_text(rref.schematic(d)), "Xr vdd x 0 rref"
    else:
        from relosc.signoff import pex
        inc, inst = f".include {sub[0]}", pex.instance("Xr", sub, {"vss": "0"})
    return f"""* relosc R, {c}
{c.libs()}{inc}
.temp {c.temp_c}
.options num_threads=1
Vdd vdd 0 {v}
Vx x 0 {vcm:.6g}
{inst}
.control
{c.mc_lines()}op
write rref_dc_data.raw i(vx)
.endc
.end
"""


def r_ohm(d: Design = Design(), c: cm.Cond = cm.TYP, sub=None) -> float:
    w = cm.run(r_deck(d, c, sub), "rref_dc")
    i = float(w["i(vx)"][0])
    if not i > 0:   # ngspice: the current into Vx's + terminal, from VDD through R
        raise cm.MeasureError(f"R at {c}: no current from VDD into X (i(vx) = {i:g} A)")
    return (c.vdd_v - d.k_cm * c.vdd_v) / i
