"""PHI2 settling bench: the op-amp with its real bias, C1, C2, trim array and
switches (the core cell) and the ramp comparator as OUT load; the bench drives
PHI1/PHI2 with ideal sources. t_s is the time from the PHI2 edge until the
op-amp's input error X - VCM stays within eps*VCM of its final value (the charge
error C2*dVX/(C2*VCM) < eps); the slow common drift of VCM itself is excluded.

The bench resolves eps = 1e-3 (EPS_BENCH): below that the input error keeps a
slow tail of a few 1e-4 from finite gain while OUT ramps and from the VCM kick,
a static charge error that shifts the period (measured by the period bench),
not a settling transient. The hand figure is scaled to the same eps.

`amp`: an extracted op-amp (relosc.signoff.pex.for_bench) in place of the schematic one."""
import numpy as np

from relosc.benches import common as cm
from relosc.blocks import bias, comparator, core, opamp
from relosc.sizing import Design

T0_S = 3e-6       # PHI2 starts
T_PHI2_S = 1e-6   # PHI2 width driven by the bench
T_EDGE_S = 1e-9
EPS_BENCH = 1e-3


def _inst(name: str, cell, **conns) -> str:
    return f"{name} " + " ".join(conns.get(p, p) for p in cell.ports) + f" {cell.m.name}"


def amp_lines(d: Design, amp, **nets) -> tuple[str, str]:
    """(.include line, instance line) of the op-amp: the schematic one, or an extracted one."""
    if amp is None:
        return "", _inst("Xa", opamp.opamp(d), **nets)
    from relosc.signoff import pex
    return f".include {amp[0]}\n", pex.instance("Xa", amp, nets)


def settling_deck(d: Design, c: cm.Cond, tstep_s: float = 1e-9, amp=None) -> str:
    net = cm.netlist_path(d)
    inc, xa = amp_lines(d, amp, inp="vcm", inm="x", vss="0")
    v = c.vdd_v
    t1 = T0_S + T_PHI2_S
    e = T_EDGE_S
    s = {"vss": "0"}
    trims = "\n".join(cm.trim_sources(c.code).splitlines())
    return f"""* relosc PHI2 settling, {c}
{c.libs()}.include {net}
{inc}.temp {c.temp_c}
.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-15 num_threads=1
Vdd vdd 0 {v}
{trims}
{_inst("Xb", bias.bias(d), **s)}
{_inst("Xd", bias.divider(d), **s)}
{xa}
{_inst("Xc", core.core(d), trim0="t0", trim1="t1", trim2="t2", trim3="t3", **s)}
{_inst("Xr", comparator.ramp_comparator(d), inp="out", thr="vth", **s)}
Vp1 phi1 0 pwl(0 {v} {T0_S - 2*e:g} {v} {T0_S - e:g} 0 {t1 + e:g} 0 {t1 + 2*e:g} {v})
Vp2 phi2 0 pwl(0 0 {T0_S:g} 0 {T0_S + e:g} {v} {t1 - e:g} {v} {t1:g} 0)
Vp2b phi2b 0 pwl(0 {v} {T0_S:g} {v} {T0_S + e:g} 0 {t1 - e:g} 0 {t1:g} {v})
.ic v(out)={d.k_th * v + 0.06:g} v(x)={d.k_cm * v:g}
.control
{c.mc_lines()}save v(x) v(out) v(vcm)
tran {tstep_s:g} {t1 + 0.5e-6:g}
write settling_data.raw v(x) v(out) v(vcm)
.endc
.end
"""


def t_settle_s(d: Design = Design(), c: cm.Cond = cm.TYP, eps: float | None = None, amp=None) -> float:
    """Time from the PHI2 edge until |VX - VX(end of PHI2)| < eps*VCM for good.
    Returns +inf if X is still outside the band at the end of PHI2."""
    d_eps = EPS_BENCH if eps is None else eps
    w = cm.run(settling_deck(d, c, amp=amp), "settling")
    t, x, vcm = w["time"], w["v(x)"], w["v(vcm)"]
    t1 = T0_S + T_PHI2_S - T_EDGE_S
    m = (t >= T0_S) & (t <= t1)
    tm, xm = t[m], x[m] - vcm[m]
    x_end = float(np.mean(xm[tm >= t1 - 20e-9]))
    band = d_eps * float(np.mean(vcm[m]))
    outside = np.nonzero(np.abs(xm - x_end) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if tm[last] >= t1 - 25e-9:
        return float("inf")
    return float(tm[last + 1] - T0_S)
