"""The one source of truth for relosc's sizes.

`Design` holds the chosen values (the decisions); `derive(design)` computes
every dependent quantity from the hand analysis and the gm/ID table. Netlists,
layout and LVS netlists are generated from these numbers, never typed again.
"""
import math
from dataclasses import dataclass, field

from relosc import analysis as an
from relosc import gmid
from relosc import mirror as mirror_tab


@dataclass(frozen=True)
class Design:
    # supply and timing targets
    vdd_v: float = 1.2
    f_out_hz: float = 20e3           # 50 % clock (core / 2)
    divide: int = 2
    t_pulse_s: float = 1e-6          # PHI2 = 2 % pulse
    k_cm: float = 0.6                # VCM = k_cm * VDD (X virtual ground)
    k_th: float = 0.2                # comparator threshold = k_th * VDD
    n_div: int = 5                   # matched diodes of the VCM/VTH divider (taps at k*n_div)
    # timing passives
    r_ohm: float = 6.0e6             # rppd reference resistor VDD -> X
    rppd_w_m: float = 0.5e-6
    c2_units: int = 4                # C2 without trim = 4 unit cmim ...
    c1_units: int = 5                # ... C1 = 5 units: OUT step C2*VCM/C1 ~ 0.65 V (6 units did not fit 0.04 mm2)
    trim_step: float = 0.016         # relative C2 step per LSB
    trim_mid: int = 7                # nominal code: range -2.4/+2.7 sigma of R*C
    # op-amp
    eps_phi2: float = 1e-3           # PHI2 settling error target (the settling bench resolves 1e-3)
    t_settle_budget_s: float = 0.6e-6  # PHI2 settling to eps by the tanh model (t_settle_phi2_s): the pulse is
                                       # at least 0.8 us. (Issue 27: was 0.7 us by the piecewise model, which
                                       # the tanh one and the bench put at 0.42 and 0.456 us: margin spent as
                                       # current)
    cc_f: float = 0.4e-12
    cx_f: float = 0.3e-12            # parasitic at X (pair gates, switches, trim array)
    c_out_f: float = 0.15e-12        # comparator input + wiring at OUT
    pm_ratio: float = 2.0
    l_in_m: float = 2e-6             # input pair
    l_load_m: float = 2e-6           # first-stage PMOS mirror (4 um put its pole near the loop bandwidth: ringing)
    l_out_p_m: float = 0.5e-6        # second-stage PMOS
    l_sink_m: float = 2e-6           # NMOS current sinks
    gm_id_in: float = 18.0           # first guess only: the pair's gm/ID follows from its tail current (offset sets W)
    gm_id_out_p: float = 15.0
    i_tail_phi1_a: float = 40e-9
    i2_phi1_over_iref: float = 1.8   # PHI1 stage-2 sink carries Iref plus margin (cascoded: over the whole ramp;
                                     # 2.5 -> 1.8 saved 48 nW typical, 95 nW at ff/bcs/bcs 85 C)
    # bias generator (weak-inversion beta multiplier) and pulse one-shot
    i_bias_a: float = 40e-9
    k_beta: int = 4                  # beta multiplier ratio: V(R_b) = k_vrb*UT*ln(K); 4 keeps R_b small (area)
    k_vrb: float = 1.10              # V(R_b)/(UT*ln K) of the cascoded multiplier (bulks at VSS, so the slope
                                     # factor does not enter; the bias cell alone, op at tt 27 C: 39.5 mV
                                     # against UT*ln 4 = 35.8 mV; 1.28 at ff 85 C, 1.10 at ss 0 C)
    n_slope: float = 1.22            # subthreshold slope factor (gm/ID table: 1/(n UT) ~ 31.6)
    t_comp_pulse_s: float = 0.15e-6  # pulse comparator delay, budgeted in C_P (issue 27: 0.16 us measured at
                                     # typical with I_b at its design value, 0.1 us before)
    ch_units_max: int = 70           # one-shot current: (70 - code) units ...
    ch_units_per_ib: int = 40        # ... of I_b/40 = 1 nA each
    i_comp_pulse_phi2_a: float = 0.8e-6  # pulse comparator tail, on in PHI2 only
    # comparator and rest
    i_comp_a: float = 20e-9
    i_div_a: float = 20e-9            # divider: diodes at VSG = VDD/5, so x16 at ff, 85 C (300 nA); at 8 nA
                                     # leakage at the taps moved f by +2.2 % at ss, 0 C (+0.8 % at 20 nA)
    c_nbias2_f: float = 1e-12        # nbias2 decoupling against the PHI2 switch kicks
    c_ncas2_f: float = 0.5e-12       # ncas2 decoupling: the PHI2 sink's cascode has OUT on its drain
    c_vcm_kick_f: float = 4.5e-15    # PHI2 -> VCM: cancels the charge the op-amp's input gate draws from VCM when
                                     # its tail steps at PHI2's edges (5.4 fC at typical: VCM fell 4.6 mV)
    c_vcm_f: float = 1e-12           # VCM decoupling (cmim: a MOS cap's gate leakage pulled VCM down 10 mV),
                                     # split k_cm to VDD and 1 - k_cm to VSS: a capacitive divider of the
                                     # diodes' ratio, so VCM is right at power-up and through supply steps
    i_logic_a: float = 20e-9
    comp_gain: float = 30.0          # ramp comparator preamp gain (sets its noise bandwidth)
    comp_c_node_f: float = 50e-15    # preamp output node capacitance
    avt_n_v_m: float = 3.9e-3 * 1e-6  # kit mismatch lib: delvto 3.9 mV*um (nmos)
    avt_p_v_m: float = 2.2e-3 * 1e-6  # 2.2 mV*um (pmos)
    vos_pair_target_v: float = 0.8e-3  # input pair offset sigma (sets W_in)
    fixed_area_m2: float = 3000e-12  # op-amp, comparators, logic, bias devices, wiring


@dataclass(frozen=True)
class Derived:
    t_core_s: float
    c2_f: float
    c1_f: float
    iref_a: float
    dv_out_v: float
    slope_v_per_s: float
    beta: float
    c_load_f: float
    gm1_s: float
    gm2_s: float
    i_tail_phi2_a: float
    i2_phi2_a: float
    i2_phi1_a: float
    r_bias_ohm: float
    c_pulse_f: float
    sizes: dict = field(default_factory=dict)


def size_gm_id(gm_s: float, gm_id: float, l_m: float, device: str, temp_c: float = 27.0) -> dict:
    """W and ID for a gm target at a chosen gm/ID and L, from the characterisation table."""
    if gm_s <= 0 or gm_id <= 0:
        raise ValueError("gm and gm/ID must be positive")
    p = gmid.point(device, l_m, gm_id, temp_c)
    id_a = gm_s / gm_id
    w_m = id_a / p["id_w_a_per_m"]
    return {"w_m": w_m, "id_a": id_a, "vgs_v": p["vgs_v"], "gm_gds": p["gm_gds"], "ft_hz": p["ft_hz"],
            "l_m": l_m}


def w_in_for_offset_m(d: Design) -> float:
    """Input-pair width whose Pelgrom offset (pair only) meets vos_pair_target_v."""
    return 2.0 * (d.avt_n_v_m / d.vos_pair_target_v) ** 2 / d.l_in_m


def t_core_s(d: Design) -> float:
    return 1.0 / (d.f_out_hz * d.divide)


def gm1_phi1_s(d: Design) -> float:
    """Input-pair gm in PHI1: weak inversion, gm = (I_tail/2)/(n*UT)."""
    return d.i_tail_phi1_a / 2 / (d.n_slope * an.thermal_voltage_v())


def c1_over_c2_main(d: Design) -> float:
    return d.c1_units / d.c2_units


def c2_f(d: Design) -> float:
    """C2 (at mid trim code) from f_core = (1 - k_cm)/(k_cm*(R + R_ramp)*C2).

    While OUT ramps, the PHI1 op-amp must feed Cc*dV/dt into its first stage, which
    takes an input error Cc*Iref/(C1*gm1): X sits above VCM in proportion to Iref, i.e.
    R looks larger by R_ramp = Cc/(C1*gm1). With C1 = b*C2_main this solves in closed form."""
    b = c1_over_c2_main(d) * (1.0 - d.trim_step * d.trim_mid)
    a = (1.0 - d.k_cm) / d.k_cm * t_core_s(d)
    return (a - d.cc_f / (b * gm1_phi1_s(d))) / d.r_ohm


def c1_f(d: Design) -> float:
    """C1: c1_units unit caps."""
    return d.c1_units * c_unit_f(d)


def r_ramp_ohm(d: Design) -> float:
    """The ramp error as a series resistance, at the nominal C1."""
    return an.ramp_resistance_ohm(d.cc_f, c1_f(d), gm1_phi1_s(d))


def c2_main_f(d: Design) -> float:
    """C2 without its trim units: the trim adds trim_mid LSBs at the nominal code."""
    return c2_f(d) * (1.0 - d.trim_step * d.trim_mid)


def c_unit_f(d: Design) -> float:
    """The unit cmim of the timing pair (C2 = c2_units, C1 = c1_units of it)."""
    return c2_main_f(d) / d.c2_units


def r_bias_ohm(d: Design) -> float:
    """Beta multiplier in weak inversion, cascoded (mn1 and mn2 at equal drain voltages):
    I = k_vrb*UT*ln(K)/R_b. Both nmos have their bulk at VSS, so mn2's source voltage acts
    with 1/UT, not 1/(n*UT): V(R_b) = UT*ln(K), times the k_vrb the kit's model gives."""
    return d.k_vrb * an.thermal_voltage_v() * math.log(d.k_beta) / d.i_bias_a


def i_charge_a(d: Design, code: int | None = None) -> float:
    """One-shot charge current: (ch_units_max - code) units of i_bias/ch_units_per_ib.
    Fewer units at a higher code: the pulse lengthens with C2 (1/63 = 1.6 %/LSB at 7)."""
    code = d.trim_mid if code is None else code
    return d.i_bias_a * (d.ch_units_max - code) / d.ch_units_per_ib


def c_pulse_f(d: Design) -> float:
    """One-shot: C_P charged by I_ch up to V(R_b) = I_b*R_b:
    t = C_P*I_b*R_b/I_ch + t_comp, so I_b cancels and t tracks R_b*C_P."""
    return (d.t_pulse_s - d.t_comp_pulse_s) * i_charge_a(d) / (d.i_bias_a * r_bias_ohm(d))


def size_load(d: Design, w_out_m: float, i_tail_phi2_a: float, i2_phi2_a: float, i_out_p_phi1_a: float) -> dict:
    """First-stage pmos mirror: d1 must sit at the VSG of the stage-2 pmos (L = l_out_p_m,
    one device in both phases) in PHI1 and in PHI2, so o1 = d1 and the op-amp has no
    systematic offset in either phase. PHI1: the always-on pair (L = l_load_m) carries
    i_tail_phi1/2 at VSG1. PHI2: legs at L = l_out_p_m, switched in at their sources,
    carry the rest of i_tail_phi2/2 at VSG2."""
    vsg1 = gmid.vgs_at_density_v("pmos", d.l_out_p_m, i_out_p_phi1_a / w_out_m)
    vsg2 = gmid.vgs_at_density_v("pmos", d.l_out_p_m, i2_phi2_a / w_out_m)
    w_ld = d.i_tail_phi1_a / 2 / gmid.density_at_vgs_a_per_m("pmos", d.l_load_m, vsg1)
    i_ld_phi2 = w_ld * gmid.density_at_vgs_a_per_m("pmos", d.l_load_m, vsg2)
    i_leg = max(0.0, i_tail_phi2_a / 2 - i_ld_phi2)
    w_leg = i_leg / gmid.density_at_vgs_a_per_m("pmos", d.l_out_p_m, vsg2)
    return {"w_m": w_ld, "w_leg_m": w_leg, "vsg_phi1_v": vsg1, "vsg_phi2_v": vsg2}


def dx0_phi2(c1_f_: float, c2_f_: float, d: Design) -> float:
    """X's initial error in PHI2 as a fraction of VCM: C2 (at VSS) shares with C1 + Cx."""
    return c2_f_ / (c1_f_ + c2_f_ + d.cx_f)


def slew_swing_v(d: Design, dv_out_v: float) -> float:
    """OUT's travel in PHI2: it is high-impedance when C2 joins X, is pulled down with X
    to about ground (junctions clamp it), and must then rise to VTH + dv_out."""
    return dv_out_v + d.k_th * d.vdd_v


def t_settle_phi2_s(d: Design, beta: float, dv_out_v: float, dx0: float, i_tail_a: float,
                    gm_id_in: float, eps: float) -> float:
    """PHI2 settling of the Miller op-amp: OUT must travel slew_swing_v (it starts near
    ground), an input error of beta*swing, down to eps*VCM, through the weak-inversion pair's
    tanh (an.t_settle_tanh_s: slewing and linear settling in one), tau = Cc/(beta*gm1),
    gm1 = gm/ID*I_tail/2, v_lin = I_tail/gm1. (The piecewise model, a full slew then linear
    settling from dx0, gave 0.506 us against 0.46 us measured: it counts the error twice
    where the two meet. The sizing's budget, opamp_phi2_bandwidth, keeps that conservative
    form. dx0 is kept in the signature for it.)"""
    gm1 = gm_id_in * i_tail_a / 2
    vcm = d.k_cm * d.vdd_v
    return an.t_settle_tanh_s(beta * slew_swing_v(d, dv_out_v), eps * vcm, i_tail_a / gm1,
                              an.tau_miller_s(gm1, d.cc_f, beta))


def opamp_phi2_bandwidth(d: Design, beta: float, dv_out_v: float, dx0: float, w_in_m: float):
    """Loop bandwidth wu = beta*gm1/Cc (rad/s), PHI2 tail current and pair gm/ID that settle
    to eps_phi2 in t_settle_budget_s by the tanh model (t_settle_phi2_s: slewing and linear
    settling of the weak-inversion pair in one). The pair's width is set by offset, so its
    gm/ID follows from the tail current: the tail is found by bisection on the model. (Before
    issue 27 the budget was 0.7 us of a full slew plus linear settling from dx0, about 10 %
    longer than the tanh model for the same current.)"""
    def t_of(i_tail):
        gm_id = gmid.gm_id_at_density("nmos", d.l_in_m, i_tail / 2 / w_in_m)
        return t_settle_phi2_s(d, beta, dv_out_v, dx0, i_tail, gm_id, d.eps_phi2), gm_id
    lo, hi = 1e-8, 1e-4
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        if t_of(mid)[0] > d.t_settle_budget_s:
            lo = mid
        else:
            hi = mid
    i_tail = hi
    gm_id = t_of(i_tail)[1]
    wu = beta * gm_id * i_tail / 2 / d.cc_f
    return wu, i_tail, gm_id


def derive(d: Design = Design()) -> Derived:
    t_core = t_core_s(d)
    c2 = c2_f(d)
    c1 = c1_f(d)
    iref = an.iref_a(d.vdd_v, d.k_cm, d.r_ohm + r_ramp_ohm(d))
    dv_out = c2 * d.k_cm * d.vdd_v / c1
    beta = an.beta_phi2(c1, c2, d.cx_f)
    c_load = an.c_load_phi2_f(c1, c2, d.cx_f, d.c_out_f)
    w_in = w_in_for_offset_m(d)
    wu, i_tail_phi2, gm_id_in = opamp_phi2_bandwidth(d, beta, dv_out, dx0_phi2(c1, c2, d), w_in)
    gm1 = wu * d.cc_f / beta
    gm2 = d.pm_ratio * wu * c_load
    i2_phi2 = gm2 / d.gm_id_out_p
    sizes = {
        "in": {**size_gm_id(gm1, gm_id_in, d.l_in_m, "nmos"), "w_m": w_in},
        "out_p": size_gm_id(gm2, d.gm_id_out_p, d.l_out_p_m, "pmos"),
    }
    # in PHI1 Iref reaches OUT through C1: the stage-2 pmos carries the sink current less Iref
    sizes["load"] = size_load(d, sizes["out_p"]["w_m"], i_tail_phi2, i2_phi2, (d.i2_phi1_over_iref - 1) * iref)
    return Derived(t_core_s=t_core, c2_f=c2, c1_f=c1, iref_a=iref, dv_out_v=dv_out,
                   slope_v_per_s=dv_out / t_core, beta=beta, c_load_f=c_load, gm1_s=gm1, gm2_s=gm2,
                   i_tail_phi2_a=i_tail_phi2, i2_phi2_a=i2_phi2,
                   i2_phi1_a=d.i2_phi1_over_iref * iref, r_bias_ohm=r_bias_ohm(d),
                   c_pulse_f=c_pulse_f(d), sizes=sizes)


# ---------------------------------------------------------------- device table
# Mirror reference densities (current per um of width at L = 2 um), set by the
# bias generator: nbias 10 nA/um, nbias2 80 nA/um, pbias 10 nA/um (at I_b = 40 nA).
# nmos copies run above these when their drain sits well above the diode's (DIBL in
# weak inversion, up to 1.75x at 0.9 V): the PHI1 tail and sinks, whose exact value
# only moves power and gm, not the period.
L_MIR_M = 2e-6
L_MIN_M = 0.13e-6
# Leakage at ff, 85 C (kit models, VGS = 0, VDS = 1.2 V, per um of width): sg13_lv_nmos
# 1.75 nA at L = 0.13 um but 9.4 nA at 0.3 um and 12 nA at 0.5 um and longer (the short
# channel has the higher threshold), sg13_lv_pmos 3.9 nA at 0.13 um, 0.52 nA at 0.3 um.
# Switches and logic therefore use minimum-length, narrow nmos and 0.3 um pmos: with 1 um
# pmos at 0.13 um and 3/6 um output drivers the logic alone drew 174 nA at ff, 85 C.
L_SW_P_M = 0.3e-6
L_SHORT_M = 0.5e-6
L_PHI2_M = 0.5e-6              # nmos PHI2 bias devices and their reference (small gate charge)
W_PBC_DIODE_M = 2e-6           # pbc diode (L_SHORT_M) carries I_b: the pulse comparator's unit
W_LOGIC_N_M = 0.3e-6
W_LOGIC_P_M = 1.0e-6
W_BIAS_DIODE_M = 4e-6          # beta-multiplier pmos unit (pbias diode): I_b / 4 um
W_NBIAS_DIODE_M = 4e-6         # beta-multiplier nmos unit (nbias diode, L_MIR_M): I_b / 4 um; every nbias
                               # copy and cascode is drawn in fingers of this width. nbias sits at 52 mV
                               # (1.7 UT) at ff 85 C, where the cascoded pair's V(R_b) runs 1.28x UT*ln K
                               # (1.10x at tt 27 C). At 2 um: 75 mV and 1.17x there (bias cell alone, op),
                               # hot power 1.93 -> 1.77 uW, but the drift at 85 C went from -1.20 to -1.45 %
                               # (the tail less super-PTAT): kept at 4 um
W_NBIAS2_DIODE_M = 2e-6        # nmos reference of the PHI2 bias devices (L_PHI2_M); its copies and their
                               # cascodes are drawn in fingers of the same width: under 4 um fingers a 2 um
                               # diode's copies ran 1.34x (tt 27 C), 1.21x (ff 85 C), 1.48x (ss 0 C)
                               # (narrow-width effect; a 1 um diode's 1.6x)
I_NBIAS2_A_FRAC = 1.0          # nbias2 leg current / I_b (issue 27: halved from 2). Its copies are cascoded
                               # (on ncas2, a leg of its own), so their drains sit at V(nbias2) like the
                               # diode's; the 2 um diode keeps the density of the former 4 um one at 2 I_b
                               # (20 nA/um). Uncascoded, with the leg halved, the PHI2 copies had run
                               # 10-20 % above their sizing
PHI2_KICK = 1.3                # the PHI2 copies' current over their static sizing: their drains step from
                               # 0 to V(nbias2) when PHI2 switches them in, and the charge through their
                               # gate-drain overlap lifts nbias2 by about 8 mV for the pulse (diag of the
                               # block at typical: 1.37x with 1 pF on nbias2); the copies are drawn for
                               # their current over this. (Switched at their sources instead, nbias2 fell
                               # 14 mV and they ran at 0.68x.)
PCMP_ON_EXTRA_S = 0.6e-6       # the pulse comparator is biased while PHI1 is low: PHI2, the phase gaps and
                               # osr's four gates, 1.6 us per core period at typical (diag of the block)
PCMP_KICK = 1.3                # its switched tail runs 1.3x its sizing (1.05 uA against 0.8 uA at typical:
                               # the pbc line is lifted when the tail devices' drains are switched in)
NC2_SHARE = 4                  # the ncas2 leg carries I_b/4
PBC_SHARE = 4                  # the pbc line carries 1/4 of a pulse-comparator unit's current
                               # (its diode and nmos copy are 1/4 wide): 88 nA always on before
# one-shot current: pmos units mirrored straight from pbias (the beta multiplier's pmos
# diode, W_BIAS_DIODE_M per I_b). No nmos in the chain: an L = 2 um nmos copy with its
# drain at 0.9 V carries 1.75x its diode's current in weak inversion (drain-induced
# barrier lowering), which had made the pulse 0.64 us; the pmos copies hold their ratio.
W_CH_FINGER_M = 3e-6
C_CMIM_F_PER_M2 = 1.5e-3       # cmim area capacitance (kit notes: 1.5 fF/um2)


def _grid(x_m: float) -> float:
    """A length on the 10 nm grid of the netlist and layout."""
    return round(x_m * 1e8) / 1e8


def mos(w_m: float, l_m: float, ng: int = 1) -> dict:
    return {"w": w_m, "l": l_m, "ng": ng}


def cap_square(c_f: float) -> dict:
    """A square cmim of capacitance c_f (area term only)."""
    side = math.sqrt(c_f / C_CMIM_F_PER_M2)
    return {"w": _grid(side), "l": _grid(side)}


def rppd_segments(r_ohm: float, d: Design, seg_l_m: float = 100e-6, rsheet: float = 260.0) -> dict:
    """R as n equal straight rppd segments (b = 0) joined in metal; the kit model
    widens the body by 6 nm (weff = w + 0.006 um), counted here."""
    l_total = r_ohm / rsheet * (d.rppd_w_m + 0.006e-6)
    n = max(1, math.ceil(l_total / seg_l_m))
    l_seg = _grid(l_total / n)
    return {"w": d.rppd_w_m, "l": l_seg, "n": n}


def _fingers(w_m: float, w_finger_max_m: float = 10e-6) -> int:
    return max(1, math.ceil(w_m / w_finger_max_m - 1e-9))


def _fingers_matched(w_m: float) -> int:
    """Fingers of a device drawn common-centroid with its twin (A B B A ...): an even count,
    so the netlist's fingers are the layout's (in weak inversion the current per um moves
    with the finger width)."""
    n = _fingers(w_m)
    return n + n % 2


def mirror(i_a: float, density_a_per_m: float, l_m: float = L_MIR_M, nmos_vds_v: float | None = None,
           w_unit_m: float = W_BIAS_DIODE_M) -> dict:
    """Copy of a diode (finger width w_unit_m) at density_a_per_m carrying i_a. An nmos copy
    whose drain sits at nmos_vds_v gets the drain-voltage gain of the mirror table
    (relosc.mirror) divided out; a cascoded copy (nmos_vds_v None: its cascode, the same
    device on the diode's stacked cascode gate, holds its drain at the diode's) has none.
    The copy is drawn in fingers of about the diode's width:
    in weak inversion an sg13_lv_nmos finger of 10 um carries 1.7x the current per um of a
    4 um one (a 64 um finger 5.8x), so a copy in wide fingers is not a copy."""
    gain = 1.0 if nmos_vds_v is None else mirror_tab.ratio("nmos", l_m, density_a_per_m, nmos_vds_v)
    w = _grid(i_a / (density_a_per_m * gain))
    return mos(w, l_m, max(1, round(w / w_unit_m)))


def divider_diode(d: Design, l_m: float = 4e-6) -> dict:
    """One diode pmos of the divider: i_div_a at VSG = VDD/n_div (body on source)."""
    vsg = d.vdd_v / d.n_div
    w = _grid(d.i_div_a / gmid.density_at_vgs_a_per_m("pmos", l_m, vsg))
    return mos(w, l_m, _fingers(w))


def devices(d: Design = Design()) -> dict:
    """Every device size of the block, by sub-block and name: the netlist, the
    layout and the LVS netlist are all generated from this table."""
    x = derive(d)
    dn1 = d.i_bias_a / W_BIAS_DIODE_M                      # pbias density
    dn1n = d.i_bias_a / W_NBIAS_DIODE_M                    # nbias density
    dn2 = d.i_bias_a * I_NBIAS2_A_FRAC / W_NBIAS2_DIODE_M  # nbias2 density
    w_in = _grid(x.sizes["in"]["w_m"])
    tail2 = x.i_tail_phi2_a - d.i_tail_phi1_a
    sink2 = x.i2_phi2_a - x.i2_phi1_a
    ld = x.sizes["load"]
    w_out = _grid(x.sizes["out_p"]["w_m"])
    w_leg = _grid(ld["w_leg_m"])
    c_unit = c_unit_f(d)
    c_trim_lsb = x.c2_f * d.trim_step
    ch_mid_units = d.ch_units_max - 15
    # every nmos copy of the op-amp is cascoded (issue 27): its drain sits at its diode's, so
    # none is sized for a drain voltage (before, the PHI1 sink was sized at the bottom of the
    # ramp, OUT = VTH, and ran up to 2x that at the top)
    n_pc = 2 * round(d.i_comp_pulse_phi2_a / d.i_bias_a / 2)   # pulse-comparator tail in pbc units
    w_ch_unit = W_BIAS_DIODE_M / d.ch_units_per_ib          # I_b/40 at the pbias density
    return {
        "bias": {
            "mn1": mos(W_NBIAS_DIODE_M, L_MIR_M), "mn2": mos(d.k_beta * W_NBIAS_DIODE_M, L_MIR_M, d.k_beta),
            # cascodes: mnc1 (stacked diode, ncas) and mnc2 at the densities of mn1 and mn2
            "mnc1": mos(W_NBIAS_DIODE_M, L_MIR_M), "mnc2": mos(d.k_beta * W_NBIAS_DIODE_M, L_MIR_M, d.k_beta),
            "mp1": mos(W_BIAS_DIODE_M, L_MIR_M), "mp2": mos(W_BIAS_DIODE_M, L_MIR_M),
            "mn_pc": mos(W_NBIAS_DIODE_M / PBC_SHARE, L_MIR_M), "mp_pc": mos(W_PBC_DIODE_M / PBC_SHARE, L_SHORT_M),
            "mst": mos(0.5e-6, 1e-6), "mst_p": mos(W_BIAS_DIODE_M / 8, L_MIR_M),
            "mst_n": mos(W_NBIAS_DIODE_M / 4, L_MIR_M), "c_su": cap_square(50e-15),
            "mp_n2": mirror(d.i_bias_a * I_NBIAS2_A_FRAC, dn1), "mn_n2": mos(W_NBIAS2_DIODE_M, L_PHI2_M),
            # ncas2 leg: I_b/NC2_SHARE through two stacked diodes at nbias2's density
            "mp_nc2": mos(W_BIAS_DIODE_M / NC2_SHARE, L_MIR_M),
            "mnc_n2": mos(W_NBIAS2_DIODE_M / (I_NBIAS2_A_FRAC * NC2_SHARE), L_PHI2_M),
            "rb": rppd_segments(x.r_bias_ohm, d),
        },
        "divider": {"mp": divider_diode(d), "c_kick": cap_square(d.c_vcm_kick_f),
                    "c_vcm_top": cap_square(d.k_cm * d.c_vcm_f), "c_vcm_bot": cap_square((1 - d.k_cm) * d.c_vcm_f)},
        "opamp": {
            "min": mos(w_in, d.l_in_m, _fingers_matched(w_in)),
            "mld": mos(_grid(ld["w_m"]), d.l_load_m, _fingers_matched(ld["w_m"])),
            "mld2": mos(w_leg, d.l_out_p_m, _fingers(w_leg)), "mlds": mos(4e-6, L_SW_P_M),
            # PHI1 tail, cascoded (mtc1 on ncas): its drain sits at V(nbias) like mn1's, so it
            # copies I_b's density at every VDD and corner (uncascoded, with its drain at the tail,
            # 0.54-0.67 V, it rose 59 %/V with VDD)
            "mt1": mirror(d.i_tail_phi1_a, dn1n, w_unit_m=W_NBIAS_DIODE_M),
            "mtc1": mirror(d.i_tail_phi1_a, dn1n, w_unit_m=W_NBIAS_DIODE_M),
            # PHI2 sources at L_PHI2_M: a quarter of the gate charge of L = 2 um devices;
            # those, switched at their drains, kicked nbias2 up by 24 mV (x1.8 current). Cascoded
            # (mtc2, msc2 on ncas2, the switch between cascode and copy): the copy's drain sits at
            # V(nbias2) in PHI2, so it carries its sizing at every VDD and corner
            "mt2": mirror(tail2 / PHI2_KICK, dn2, L_PHI2_M, w_unit_m=W_NBIAS2_DIODE_M),
            "mtc2": mirror(tail2 / PHI2_KICK, dn2, L_PHI2_M, w_unit_m=W_NBIAS2_DIODE_M),
            "mts": mos(1e-6, L_MIN_M),
            "mo": mos(w_out, d.l_out_p_m, _fingers(w_out)),
            "soft_p": mos(1e-6, L_SW_P_M), "soft_n": mos(0.15e-6, 10e-6), "c_soft": cap_square(100e-15),
            "c_nbias2": cap_square(d.c_nbias2_f), "c_ncas2": cap_square(d.c_ncas2_f),
            # PHI1 sink, cascoded (msc1 on ncas): i2_phi1 over the whole ramp, at every VDD (its
            # drain rides on OUT: uncascoded it carried 1.8x Iref at typical, 3.4x at ff 85 C)
            "ms1": mirror(x.i2_phi1_a, dn1n, w_unit_m=W_NBIAS_DIODE_M),
            "msc1": mirror(x.i2_phi1_a, dn1n, w_unit_m=W_NBIAS_DIODE_M),
            "ms2": mirror(sink2 / PHI2_KICK, dn2, L_PHI2_M, w_unit_m=W_NBIAS2_DIODE_M),
            "msc2": mirror(sink2 / PHI2_KICK, dn2, L_PHI2_M, w_unit_m=W_NBIAS2_DIODE_M),
            "mss": mos(3e-6, L_MIN_M),
            "cc": cap_square(d.cc_f),
        },
        "comparator": {
            "mt": mirror(d.i_comp_a, dn1), "min": mos(4e-6, 1e-6), "mld": mos(1e-6, L_MIR_M),
            "m2": mos(1e-6, L_MIR_M), "m2ld": mirror(d.i_comp_a / 2, dn1),
        },
        "pulse_comparator": {
            "mt": mos(n_pc * W_PBC_DIODE_M, L_SHORT_M, n_pc), "mts": mos(4e-6, L_SW_P_M),
            "min": mos(8e-6, 1e-6), "mld": mos(4e-6, 1e-6),
            "m2": mos(2e-6, 1e-6), "m2ld": mos(n_pc / 2 * W_PBC_DIODE_M, L_SHORT_M, n_pc // 2),
            "m2s": mos(2e-6, L_SW_P_M), "mpd": mos(0.5e-6, L_SW_P_M), "mpre": mos(0.3e-6, L_MIN_M),
            "m2f": mos(1e-6, L_MIN_M),
        },
        "oneshot": {
            "mch": mos(_grid(ch_mid_units * w_ch_unit), L_MIR_M, _fingers(ch_mid_units * w_ch_unit, W_CH_FINGER_M)),
            # trim bits: 1, 2, 4, 8 units; the 1-unit bit (0.1 um) is drawn at the
            # minimum-width-safe 0.2 um and twice the length
            "mch_bits": [mos(_grid(max(w_ch_unit * 2 ** i, 0.2e-6)), L_MIR_M * max(1, 0.2e-6 / (w_ch_unit * 2 ** i)))
                         for i in range(4)],
            "msw": mos(4e-6, L_SW_P_M), "mtb": mos(1e-6, L_SW_P_M), "mdis": mos(0.5e-6, L_MIN_M),
            "cp": cap_square(x.c_pulse_f),
        },
        "core": {
            "r": rppd_segments(d.r_ohm, d),
            "c1_unit": cap_square(c_unit), "c1_m": d.c1_units,
            "c2_unit": cap_square(c_unit), "c2_m": d.c2_units,
            "c_trim": [cap_square(c_trim_lsb * 2 ** i) for i in range(4)],
            # the switch nmos leaks from X in PHI1 (a current error on Iref): narrow
            "tg_n": mos(0.5e-6, L_MIN_M), "tg_p": mos(4e-6, L_SW_P_M), "mdis": mos(1e-6, L_MIN_M),
        },
        "logic": {"n": mos(W_LOGIC_N_M, L_MIN_M), "p": mos(W_LOGIC_P_M, L_SW_P_M),
                  "n_out": mos(1e-6, L_MIN_M), "p_out": mos(3e-6, L_SW_P_M),
                  "n_weak": mos(0.3e-6, 1e-6), "p_weak": mos(0.3e-6, 1e-6), "c_gap": cap_square(100e-15),
                  "c_nov": cap_square(50e-15),
                  "n_starved": mos(0.3e-6, 4e-6), "p_starved": mos(0.3e-6, 4e-6),
                  "n_foot": mos(W_LOGIC_N_M, L_MIN_M)},
    }


def i_bias_real_a(d: Design = Design()) -> float:
    """The beta multiplier's current as built. Cascoded (mnc1, mnc2), mn1 and mn2 sit at
    equal drain voltages, so the current is the design's I_b = k_vrb*UT*ln(K)/R_b. (Before
    issue 27 mn2's drain sat near VDD and mn1's at its gate: mn2 acted K*r times wider, r from
    the mirror table, 1.3x the design's current at typical and 27 %/V with VDD.)"""
    return d.i_bias_a


def supply_currents_a(d: Design = Design(), x: Derived | None = None) -> dict:
    """Average supply current of each part (the power budget split). Every nmos copy is
    cascoded (issue 27): it carries its sizing at every drain voltage, so the PHI1 sink is
    i2_phi1 over the whole ramp and the pbc line a quarter of I_b; the PHI2 copies are drawn
    for their current over PHI2_KICK and carry it in PHI2."""
    x = x or derive(d)
    duty_phi2 = d.t_pulse_s / x.t_core_s
    s = i_bias_real_a(d) / d.i_bias_a
    i_pbc_a = s * d.i_bias_a            # one pulse-comparator unit; the line carries 1/PBC_SHARE
    n_pc = 2 * round(d.i_comp_pulse_phi2_a / d.i_bias_a / 2)
    duty_pcmp = (d.t_pulse_s + PCMP_ON_EXTRA_S) / x.t_core_s
    return {
        "reference R (Iref)": x.iref_a,
        "op-amp stage-2 PMOS, PHI1 (I2 - Iref)": s * x.i2_phi1_a - x.iref_a,
        "op-amp kick charge C2*VCM via stage 2": x.c2_f * d.k_cm * d.vdd_v / x.t_core_s,
        "op-amp stage-1 tail, PHI1": s * d.i_tail_phi1_a,
        "op-amp PHI2 bias (tail + stage 2) x duty": s * an.avg_current_a(x.i_tail_phi2_a + x.i2_phi2_a, duty_phi2),
        "bias generator (2 branches)": s * 2 * d.i_bias_a,
        "comparator (ramp, tail + load)": s * 1.5 * d.i_comp_a,
        "comparator (pulse, while PHI1 is low: n_pc pbc units) + C_P charge": an.avg_current_a(
            n_pc * i_pbc_a * PCMP_KICK, duty_pcmp) + an.avg_current_a(s * i_charge_a(d), duty_phi2),
        "PHI2 bias reference leg (nbias2)": s * d.i_bias_a * I_NBIAS2_A_FRAC,
        "PHI2 cascode bias leg (ncas2)": s * d.i_bias_a / NC2_SHARE,
        "start-up sense leg (pmos I_b/8)": s * d.i_bias_a / 8,
        "pulse-comparator bias line (pbc, cascoded nmos copy)": i_pbc_a / PBC_SHARE,
        "VCM / threshold divider": d.i_div_a,
        "logic (dynamic)": d.i_logic_a,
    }


def main() -> None:
    d, x = Design(), derive()
    for k, v in x.__dict__.items():
        print(f"{k:16s} {v}")
    cur = supply_currents_a(d, x)
    for k, v in cur.items():
        print(f"  {k:45s} {v*1e9:8.1f} nA")
    print(f"P = {an.power_w(d.vdd_v, cur)*1e6:.3f} uW")


if __name__ == "__main__":
    main()
