# relosc architecture

A single-opamp relaxation oscillator with constant charge subtraction (the biofuel-cell
analog front-end paper, "From Battery Enabled to Natural Harvesting: Enzymatic BioFuel Cell
Assisted Integrated Analog Front-End in 130nm CMOS for Long-Term Monitoring", section IV.C,
"On-Chip Nanowatt Relaxation Oscillator Using Single-Opamp Constant Charge Subtraction",
after Jeong et al. and Hu et al.), drawn for SG13G2 1.2 V with sg13_lv_nmos/pmos, rppd and
cap_cmim only. Numbers: `relosc/sizing.py` (source of truth), reasoning: the hand analysis
([docs/hand-analysis.md](hand-analysis.md), written by `make hand`).

Provenance of the figures below: sizes, currents, capacitances, gains and times of the
design are `relosc.sizing`'s for `Design()` (`relosc.sizing.derive`, `relosc.sizing.devices`;
`make hand` prints them) or arithmetic on them, shown where it is not obvious. A measured
figure names its run (command and commit) where it is quoted, or says that its run is not
recorded.

## Block diagram

```
 VDD ──┬────────────────────────────────────────────────────────────────────────
       │                              C1 (cmim, 2.98 pF)
       R (rppd 6 MΩ, Iref ≈ 77 nA)     ┌───||───┐
       │                              │        │
       ├──────────── X ───────────────┴─┤-\     │           ┌────────────┐
       │     (virtual ground at VCM)    │  >────┴── OUT ──▶ │ COMP (ramp)│── CMP
       │   S2b(Φ2)          VCM ───────┤+/  two-stage       │ OUT < VTH  │
       │    │                         │ Miller op-amp      └────────────┘
       │   C2 top ── S1(Φ1) ── VSS     │ bias: Φ1 low / Φ2 fast        │
       │   C2 (cmim 2.68 pF at code 7) │                                ▼
       │   C2 bottom ── VSS            │                   ┌────────────────────┐
       │   + TRIM[3:0]: cmim units of  │                   │ PHASE LOGIC        │
       │     1,2,4,8 × 1.6 % of C2;    │                   │ CMP↑ sets Φ2 latch │
       │     bit 1: TG to C2 top,      │                   │ PCMP resets it     │
       │     bit 0: held at VSS (nmos) │                   └──┬──────────┬──────┘
  β-multiplier bias (rppd R_b 0.99 MΩ, I_b = 40 nA, K = 4)      │Φ1/Φ2     │Φ2
       │ mirrors: op-amp Φ1/Φ2, comparators, one-shot          ▼          ▼
       │                                                ┌─────────┐  ┌───────────┐
  one-shot: C_P (1.36 pF) charged by (70−code)·I_b/40,  │ TOGGLE  │  │ AND(Φ2,   │
  PCMP trips at V(R_b) = I_b·R_b                        │ ÷2    qm├─▶│  qm)      │
  → t = 40·R_b·C_P/(70−code) + t_comp ≈ 1 µs            └──┬──────┘  └────┬──────┘
 VCM / VTH divider (5 diodes, 20 nA): VCM = 0.6 VDD, VTH = 0.2 VDD    CLK50 (20 kHz)  PULSE (1 µs, 20 kHz)
 qm: the toggle's master, i.e. CLK50 before this Φ2 toggles it: PULSE comes with CLK50's fall
 GND ──────────────────────────────────────────────────────────────────────────────
```

## Operation

1. **Φ1 (integrate, about 24 µs of each 25 µs core period).** Iref = (VDD − VCM)/R flows
   from VDD through R into X; the op-amp keeps X at VCM and OUT ramps down at
   Iref/C1 ≈ 77 nA/2.98 pF ≈ 26 mV/µs. C2's bottom plate is on VSS; its top plate is
   discharged to VSS (S1). The op-amp runs on its low-power bias: it only has to follow a slow
   ramp and sink Iref, which also presets its operating point for Φ2.
2. **Threshold.** When OUT falls below VTH = 0.2·VDD the ramp comparator (CMP) sets the
   Φ2 latch.
3. **Φ2 (subtract, 1 µs).** C2's top plate joins X (S2, a transmission gate): C2 charges
   to VX = VCM, the charge C2·VCM is pulled out of X through C1 and OUT steps up by
   C2·VCM/C1 = 2.68 pF·0.72 V/2.98 pF ≈ 0.65 V. The op-amp switches to its fast bias (extra
   tail and stage-2 devices switched in) and must settle to ε = 1e-3 within the pulse:
   t_s = (C1‖C2)·ln(1/ε)/gm (the paper's eq. (9), `relosc.analysis.t_settle_s`;
   C1‖C2 is the series combination the output drives through the feedback path).
4. **End of Φ2.** The one-shot comparator (PCMP) sees C_P, charged by I_b since Φ2
   began, cross V(R_b) = I_b·R_b and resets the latch: back to Φ1.

Charge balance per core period: Iref·T = C2·VCM, so f_core = (1 − k_cm)/(k_cm·R·C2)
(k_cm = 0.6), independent of VDD, of VTH and of the comparator and logic delays (a
late edge subtracts the same charge later; the next crossing comes at the
charge-balanced time). The period is set by R and C2 alone; C1 only sets the swing.

## Op-amp and its two bias states

Two-stage Miller op-amp: nmos input pair (CM = VCM = 0.72 V), pmos mirror load,
one pmos common-source second stage (not switched) with an nmos current sink, Miller
cap Cc = 0.4 pF. Each nmos current source is two devices on static gate biases: a Φ1
device (nbias) that is always on and a Φ2 device (nbias2) switched in; since issue 27 each
is cascoded (section "Current sources (issue 27)"), the Φ2 switch sitting between the Φ2
device and its cascode. The Φ2 switches' gate (phi2l) turns on at once and falls after Φ2
through a weak pull-down (within about 80 ns: it is not the slow fade it was meant to be; the
next issue's Φ2 transient). Sizes and currents: `relosc/sizing.py` (`make hand` prints them).
Every copy is drawn in fingers of its diode's width (an sg13_lv_nmos finger of 10 µm carries
1.7x the current per µm of a 4 µm one in weak inversion: found with the power mismatch of
docs/hand-vs-measured.md in 732b773; its run is not recorded). The PHI2 tail and bandwidth are
solved together from the pair's gm/ID (its width is set by offset) for settling in 0.6 µs by
the tanh model (`sizing.opamp_phi2_bandwidth`), with p2 at 2x the loop bandwidth and the
mirror load at L = 2 µm (at 4 µm its pole sat near the loop bandwidth and the loop rang:
0.88 µs settling in docs/hand-vs-measured.md, 732b773; its run is not recorded). The planted
fault "Φ2 bias device at a quarter width" is the Φ2 devices of the stage-2 sink and tail (and
their cascodes) at 1/4 width.

## Current sources (issue 27)

Before issue 27 every current in the block moved with its drain voltage: an sg13_lv_nmos in
weak inversion (L = 2 µm, 10 nA/µm) carries 1.67x its diode's current with its drain at
0.8 V, and a long channel does not cure it (L = 8 µm: 1.39x at tt, 27 C; 1.61x at ff, 85 C,
where the diode, at VGS = 1.7 UT, is not even saturated). These are ratios from an operating
point of a diode and same-size copies at L = 0.5, 2, 4 and 8 µm and drain voltages 0.1 to
1.0 V at tt 27 C, ff 85 C and ss 0 C (a bench script of this issue, not committed; the L = 0.5
to 2 µm rows agree with `make mirror`'s table). The halo-implanted devices' output
conductance is not a short-channel effect: only a cascode holds a copy's drain. So:

- **Beta multiplier, cascoded** (`relosc/blocks/bias.py`): mnc1 is a diode stacked on the
  diode mn1 (its gate and drain are ncas), mnc2 (K units, like mn2) cascodes mn2 on ncas.
  In weak inversion the cascode's source sits UT·ln(W2/W1) above mnc1's, and mn2's source
  sits UT·ln K above VSS: with K units in both, mn1 and mn2 see the same drain voltage at
  every VDD and corner. I_b = k_vrb·UT·ln K/R_b (the bulks are on VSS, so the slope factor
  does not enter); the kit gives k_vrb = 1.10 at tt 27 C (bias cell alone, operating point:
  V(R_b) 39.5 mV against UT·ln 4 = 35.8 mV), 1.28 at ff 85 C and 1.10 at ss 0 C. R_b is sized
  with it: 0.99 MΩ (was 1.09 MΩ for n·UT·ln K, while the uncascoded pair ran at 1.28x its
  design current, 51 nA). I_b moves 2 %/V with VDD (27 %/V before), from the pmos mirror's
  drain voltages (mp1 at VDD − V(ncas), mp2 at its VSG: 1.01x); a pmos cascode would need two
  pmos VSG and two nmos VGS in one leg, which do not fit 1.08 V at ss, 0 C, and the term it
  would remove is 0.12 %/V of supply sensitivity (below): not added. Start-up: unchanged.
- **Every nbias copy cascoded on ncas**: the PHI1 tail (mt1 under mtc1), the PHI1 sink (ms1
  under msc1) and the pbc line's nmos (mn_pc under mnc_pc). A copy and its cascode have the
  diode pair's densities, so the copy's drain sits at V(nbias). Headroom: the tail node sits
  at 0.55 (1.08 V) to 0.69 V; the sink's drain is OUT, which ends its ramp at 0.17 V at
  1.08 V; in weak inversion the cascode stays in control to within a few UT of V(nbias)
  (0.13 V at tt, 0.19 V at ss, 0 C): the slow cold part below runs.
- **PHI1 sink at 1.8 Iref, not 1.2**: cascoded, the sink is a constant (PTAT/R) current over
  the ramp and over VDD, while Iref = (1 − k_cm)·VDD/R grows 22 % from 1.08 to 1.32 V. The
  stage-2 pmos carries the difference, and after each PHI2 it must take back the charge the
  pmos pushed into OUT while the PHI2 sink turned off (X 60 to 110 mV above VCM, then
  recovered at the rate of sink − Iref). Before the VCM kick cap (below): at 1.2 Iref the part
  lost control at 1.32 V (core periods 23.5 .. 29.6 µs: no settled window), at 1.5 Iref the
  recovery took 4 µs at 1.08 V and 8 µs at 1.32 V (S = −3.3 %/V), at 2.0 Iref −1.12 %/V, at
  2.5 Iref −0.83 %/V (steps 3, 3b, 5b, 5). With the kick cap in, 2.5 Iref gave S +0.28 %/V
  and 1.8 Iref −0.13 %/V at typical (step 10), 48 nW less at typical and 95 nW less at
  ff/bcs/bcs 85 C: the sink is 1.8 Iref.
- **PHI2 reference leg halved** (I_NBIAS2_A_FRAC 2 → 1: 40 nA) with its diode at 2 µm
  (the same 20 nA/µm as the 4 µm one at 80 nA), the copies and their cascodes in 2 µm fingers
  (under 4 µm fingers a 2 µm diode's copies run 1.34x at tt, 1.21x at ff 85 C, 1.48x at ss
  0 C: narrow-width effect, bench script of this issue). mt2 and ms2 are cascoded (mtc2, msc2
  on ncas2), the PHI2 switch between cascode and copy (the copy's drain then steps only from 0
  to V(nbias2), 0.17 V, when PHI2 starts). ncas2 comes from a leg of its own (I_b/4 through two
  stacked 0.5 µm diodes at nbias2's density) with 0.5 pF to VSS: stacked on the nbias2 diode, the
  charge OUT's PHI2 step puts on ncas2 through msc2's gate-drain overlap ran through the stacked
  diode into nbias2 (+18 mV, PHI2 currents 1.7x). The copies' own drain step still lifts nbias2
  by about 6 mV for the pulse: they are drawn for their current over PHI2_KICK = 1.3 and carry
  their sizing in PHI2 (0.88 µA tail, 3.68 µA sink at typical; 1.37x before the correction).
  Switched at their sources instead, nbias2 fell 14 mV (the floating sources rise to 0.25 V
  in PHI1) and they ran at 0.68x. Long L (≥ 8 µm) was not an option here: ms2 alone would be
  about 1400 µm wide at 8 µm.
- **PHI2 devices re-sized with the tanh model for 0.6 µs** (`t_settle_budget_s`): the PHI2
  tail is 0.93 µA (0.97 µA from the 0.7 µs piecewise budget). The measured 0.456 µs of before
  was not model margin: the PHI2 copies ran 1.3-1.4x their sizing (the uncascoded multiplier's
  1.28x and the copies' drain-voltage gain). With the currents as sized the bench settles in
  0.567 µs.
- **Pulse comparator's PHI1 leak closed**: in PHI1 mpd holds o2 at VDD against m2 (2/1 µm,
  off, about 12 nA/µm at ff 85 C); m2's source now goes through m2f (1/0.13 µm, gate osrb, off
  in PHI1). With the pbc line cascoded, the pulse comparator's PHI2 tail went from 2.33 to
  1.42 µA at ff/bcs/bcs 85 C (operating-point trace of the block).
- **Logic**: the weak inverters (keepers, nmos 0.3/1 µm) get a minimum-length nmos foot with
  the same gate. The starved inverters (0.3/4 µm) were footed too and then left alone: footed,
  the block's start-up went from 0.50 to 0.94 CLK50 periods at typical for 8 nA.
- **Pulse width**: the comparator delay budgeted in C_P is 0.15 µs (was 0.1): with I_b at its
  design value the pulse comparator is slower (1.065 µs at typical, 1.205 µs at the slow cold
  part, against the row's 1.2 µs); C_P is 1.36 pF.
- **VCM kick cap** (4.5 fF cmim, PHI2 → VCM, `c_vcm_kick_f`): when the op-amp's tail steps at
  PHI2's start its input gate draws 5.4 fC from VCM (VCM −4.6 mV, measured with a 0 V source in
  the op-amp's inp lead on the settling bench), and the divider's weak-inversion diodes restore
  it at a speed that grows steeply with VDD: the divider's share of the supply sensitivity was
  −1.36 %/V once the bias and tail no longer moved with VDD. The cap puts the opposite charge
  on VCM with the same edge (PHI2 rises 0 → VDD) and takes it back at PHI2's end: the divider's
  share is −0.10 %/V. It is an interim measure on the next issue's ground (VCM and the PHI2
  transient), kept because without it the current sources alone left S at −0.85 %/V at
  typical and −0.74 .. −1.34 %/V at four Monte Carlo parts (step 8).

Steps (each measured with the benches of `relosc/benches` at typical (step 10's drift and
settling from `make spec-full` on e98b660, docs/reports/spec-full.json): steady (trimmed in one
power-up), supply steps, settling; ff/bcs/bcs 85 C 1.2 V steady; typical at 0 and 85 C at the
mid code for drift; Monte Carlo seeds with their supply steps; runs of this issue's working
tree, not recorded; a Monte Carlo seed draws a different part once devices are added, so the
seeds compare within a row, not across rows):

| step | P typ (µW) | P ff/bcs/bcs 85 C (µW) | S typ (%/V) | S at MC seeds (%/V) | drift 0 / 85 C (%) | PHI2 settling (µs) | f typ (kHz) |
|---|---|---|---|---|---|---|---|
| 0 before (b1faa3a design) | 1.152 | 2.389 | −0.07 | −0.35, −0.12, +1.005 (1, 2, 6) | +0.27 / −0.50 | 0.456 | 20.085 |
| 1 beta multiplier cascoded, R_b for k_vrb | 0.988 | 2.158 | −1.02 | −0.94, −0.69, −2.06 | +0.11 / −0.17 | 0.539 | 19.881 |
| 2 PHI1 tail cascoded | 0.999 | 2.154 | −2.39 | −1.93, −2.18, −5.74 | +0.36 / −0.69 | 0.540 | 20.014 |
| 3 PHI1 sink cascoded, 1.2 Iref | 0.959 | 2.032 | not settled at 1.32 V | −2.92, −9.98, not settled | −1.75 / −0.15 | | 19.876 |
| 3b sink 1.5 Iref | 0.983 | 2.069 | −3.32 | −2.12, −2.75, −6.93 | +0.38 / −0.81 | | 19.907 |
| 4 PHI2 cascodes, nbias2 leg halved (ncas2 stacked) | 1.072 | 2.071 | −3.75 | −2.47, −3.10, −15.6 | +0.25 / −0.75 | 0.549 | 19.931 |
| 4b ncas2 in a leg of its own, 0.5 pF | 1.020 | 2.007 | −3.52 | −1.65, −2.53, −19.0 | +0.28 / −0.77 | 0.516 | 19.913 |
| 4c sink 2.5 Iref | 1.117 | 2.174 | −1.08 | −0.35, −0.50, −0.50 | | | 19.931 |
| 5 PHI2 re-sized (tanh, 0.6 µs), PHI2_KICK | 1.019 | 2.048 | −0.83 | −0.12, −0.25, −0.24 | +0.62 / −1.20 | 0.567 | 19.971 |
| 5b sink 2.0 Iref (tried, not kept) | 0.972 | 1.964 | −1.12 | −0.44, −0.58, −0.65 | +0.58 / −1.11 | | 19.978 |
| 6 leaks (m2f, logic feet, pbc cascode), nbias 2 µm, start-up switch 0.13 µm | 0.995 | 1.768 | −0.82 | −0.95, −0.71, −1.26 | +0.62 / −1.45 | 0.569 | 19.967 |
| 7 as 6, nbias 4 µm, start-up switch 1 µm | 0.982 | 1.925 | −0.84 | −0.95, −0.72, −1.33 | +0.62 / −1.20 | 0.567 | 19.970 |
| 8 as 7, feet on the weak inverters only | 0.990 | 1.942 | −0.85 | −0.94, −0.74, −0.94, −1.34 (1, 2, 3, 6) | +0.62 / −1.20 | 0.567 | 19.970 |
| 9 VCM kick cap, t_comp 0.15 µs | 0.977 | 1.924 | +0.28 | +0.16, +0.36, +0.17, −0.35 (1, 2, 3, 6) | +0.50 / −0.89 | 0.567 | 19.889 |
| 9b as 9, divider 10 nA (tried, not kept) | 0.965 | 1.742 | −0.68 | −0.83, −0.62, −1.34 (1, 2, 6) | | | 19.895 |
| 10 as 9, PHI1 sink 1.8 Iref (the design) | 0.929 | 1.830 | −0.13 | −0.11, −0.03, −0.66 (1, 2, 6) | +0.45 / −0.77 | 0.572 | 19.920 |
| 10b as 10, divider 12 nA (tried, not kept) | 0.920 | 1.692 | −0.72 | −0.73, −0.60, −1.27 (1, 2, 6) | +0.57 / −0.82 | 0.572 | 19.922 |
| 10c as 10, nbias unit 2 µm (tried, not kept) | 0.943 | 1.727 | −0.15 | −0.12, −0.03, −0.87 (1, 2, 6) | +0.45 / −1.01 | 0.570 | 19.917 |

Step 9 also: pulse 1.019 µs at typical, 0.855 µs at ff/bcs/bcs 85 C, 1.150 µs at the slow cold
part (ss/wcs/wcs 0 C 1.08 V, 1.205 µs at step 8); start-up 0.50 periods at typical, 2.39 at the
slow cold part (2.48 before); the slow cold part draws 0.699 µW and runs (untrimmed −16.7 %).
Power at 85 C, 1.2 V, res_bcs (mid code, fixed): ff 1.90 (cap_wcs) / 1.93 (cap_bcs), fs 1.38 /
1.42, sf 1.44 / 1.47, tt 1.37 / 1.40 µW: the 1.3 µW target is not met at 85 C with res_bcs at
any MOS corner (docs/unmet/power.md).

The design (step 10), `make power` (docs/power.md, on e98b660) at ff/bcs/bcs 85 C and the mid
code: 1.840 µW, 1.533 µA: the VCM/VTH divider 0.303 µA (x15.7 its typical current; the next
issue's), the op-amp's stage-2 pmos 0.456 µA (0.179 in PHI1: the sink less Iref; the beta
multiplier runs 1.59x its typical current there against PTAT/R's 1.33x: k_vrb 1.28 and the
start-up switch's leak), the bias legs 0.231 µA, the input stage 0.126 µA, the ramp and pulse
comparators 0.113 and 0.101 µA, the logic 0.068 µA. Without the divider's current the part
would draw 1.476 µW. Tried and not kept (step table): a divider of 10 or 12 nA (the hot part
1.74 and 1.69 µW) moves S by −0.6 to −1.0 %/V: the divider's diodes restore VCM after the
PHI2 kick, and their restoring conductance grows steeply with VDD, so a weaker divider is a
larger supply term (the next issue's VCM reference replaces it); the nbias unit at 2 µm
(k_vrb 1.17 at ff 85 C) saves 0.10 µW at the hot part but halves every nbias copy's area:
Monte Carlo seed 6 went to −0.87 %/V and the drift at 85 C to −1.01 %.

Supply-sensitivity terms of the design (`make supply-terms` on c08c93d, docs/supply-terms.md,
typical, S −0.133 %/V): the ideal-source substitutions give the bias generator +0.19 %/V and
the VCM/VTH divider −0.13 %/V; the PHI1 tail's share is not measured on this netlist: with all
three ideal the supply-step bench did not settle at 1.32 V (core periods alternating 25.128 /
25.133 µs, 2.0e-4 apart against the bench's 2e-4), and the report shows that failure. The
charge budget's parts: PHI2 +0.32, first 2 µs of PHI1 +0.35, rest of the ramp −0.31, C2 at
PHI2's end −0.29 %/V: the issue's ±0.3 %/V target is missed by three of them by 0.01 .. 0.05
%/V. Before issue 27: bias +1.26, divider −1.37, PHI1 tail +1.45, the rest −1.54 %/V.

## Comparators

Ramp comparator: pmos-input preamp (input CM at 0.2·VDD) with an nmos mirror load, an
nmos common-source stage with a pmos current-source load, gain ≈ 30 and a ~50 fF output
node that limits its noise bandwidth, followed by a current-starved inverter and a
normal one: CMP = 1 while OUT < VTH, and CMP rising sets the Φ2 latch. Its delay and
threshold do not enter the period. Pulse comparator: the same preamp, comparing C_P with
V(R_b) ≈ 73 mV (a figure of milestone 1b, 931bc50, whose run is not recorded; pmos inputs
work at that low common mode), biased from its own pmos line
(pbc, a quarter-width diode: the line carries a quarter of one comparator unit's
current) and switched on while PHI1 is low (osr, PHI1 four gates later), so `done` holds
the latch until it has flipped.

## Φ2 pulse width (1 µs, 2 % of the 20 kHz period)

t_pulse = R_b·C_P·40/(70 − code) + t_comp: C_P is charged by (70 − code) pmos units of
I_b/40, mirrored straight from pbias, and compared with I_b·R_b, so the bias current
cancels and the width tracks an RC of the same rppd and cmim as the period. The trim
code that corrects R·C2 also switches the charging units, so
after trim the pulse stays a fixed fraction of the period (2 % at 20 kHz) over
process; it drifts with rppd's +152 ppm/K like the period does.

## Phase gaps

PHI1 and PHI2 never overlap: each starts only after the other and its complement have
switched, through a feedback path that includes a starved inverter into 50 fF (about
20 ns). With a gap of about 1 ns, a transient simulation on the trapezoidal rule took one
step across PHI1 falling and PHI2 rising, and the SR latch and the toggle settled in their
other states (a missed or doubled CLK50 edge; found by the milestone-2 corner runs, recorded
in the README's milestone-2 findings in fb90634; the runs are not recorded); a gap the solver
has to step through keeps the phases apart, and gives margin against skew in silicon. At
looser tolerances (reltol 1e-3) a single step still flips the latch and the toggle's slave
with nothing driving them: ngspice accepts a step by an error tolerance that grows with the
step history. In the circuit the phases stay 20.9 ns apart at the flip-flop and its nodes
move by at most 0.12 V at the phase edges, so it is a solver artefact, not a race silicon
could show (docs/speed.md, section "What was tried": issue 15's tolerance experiments on the
steady deck, committed in 02d58df; the experiments' commands are not recorded). The benches
run at reltol 2e-4, where such a step is rejected, and treat any missed or doubled edge as
an error, never as a figure (`relosc.benches.common.settled_edges`).

## Leakage

At mos_ff and 85 C an off sg13_lv_nmos of L >= 0.5 um leaks about 12 nA per um of width,
one of L = 0.13 um 1.75 nA/um; a pmos of L = 0.3 um 0.5 nA/um against 3.9 nA/um at 0.13 um
(the kit's models at VGS = 0, VDS = 1.2 V, noted in `relosc.sizing` in 4fe51f4; the run is
not recorded).
Logic and switches therefore use narrow minimum-length nmos and 0.3 um pmos, the switch
nmos that leaks from X in PHI1 (a current error on Iref) is 0.5 um wide, and the output
drivers are 1 um / 3 um. The divider (diodes at a fixed VSG, so its current grows 16x from
tt 27 C to ff 85 C) stays at 20 nA: at 8 nA leakage at its taps moved the frequency by +2.2 %
at ss, 0 C (+0.8 % at 20 nA). These three figures come from the milestone-2 corner runs
(README's milestone-2 findings and `relosc.sizing`, 4fe51f4 and fb90634); the runs are not
recorded.

## 50 % clock and 2 % pulse outputs

A toggle flip-flop (transmission-gate master-slave, drawn from transistors, master open
in Φ1 and slave in Φ2, keepers weak, the loop slowed by a weak inverter into 100 fF)
gives CLK50 at f_core/2 = 20 kHz. Its duty is the ratio of two consecutive core periods,
i.e. 50 % independent of the pulse width. PULSE = Φ2 AND qm, where qm, the toggle's
master, holds CLK50's value from before this Φ2 while the slave toggles CLK50: PULSE is
every other Φ2 (1 µs at 20 kHz = 2 %), the one on which CLK50 falls. Both come from the
same Φ2 rising edge, PULSE through a NAND and an inverter, CLK50 through the slave's
gate and three inverters, so **PULSE rises with CLK50's falling edge** and the pulse
opens CLK50's low half: at typical (tt, 27 C, 1.2 V, code 7) PULSE rises 0.6 ns and
CLK50 falls 0.8 ns after Φ2, PULSE 0.24 ns first (the steady bench at typical when the check
was added in 4deaa9b; the run is not recorded). This is a property of the block: the
steady bench checks it (`relosc.benches.steady.pulse_after_clk50_fall_s`, PULSE's rising
edge minus CLK50's nearest falling edge, positive when PULSE is later), and a PULSE
nearer a CLK50 rising edge, more than 0.2 µs from a fall, or a CLK50 fall without its
PULSE, is a failed bench. The figure is the design check `pulse_after_clk50_fall_us`
(−0.2 .. 0.2 µs) of the short benches at typical (`make sim`,
`tests/test_benches.py::test_design_checks`). Both outputs are buffered by inverter
chains sized for 100 fF loads.

## Reference current, VCM and VTH

Iref comes from R itself into the virtual ground: no separate reference amplifier.
VCM = 0.6·VDD and VTH = 0.2·VDD come from a stack of five identical diode-connected
pmos, each in its own n-well with source-tied body (20 nA at 1.2 V, ratio set by
matching, not by absolute values); VCM only drives the op-amp's input gate. VCM's 1 pF of
decoupling is split 0.6 pF to VDD and 0.4 pF to VSS: a capacitive divider of the same
ratio, so VCM follows VDD at power-up and through supply steps at once instead of with the
diodes' RC (tens of us at ss, 0 C, 1.08 V: milestone-2 corner runs, fb90634; the runs are not
recorded).
(Charging C2 between VCM and VDD, the first plan, left C2's top plate floating while
its bottom plate swung; simulation showed the switch junctions forward-biased.)

## 4-bit trim

TRIM[3:0] switches cmim units of 1, 2, 4, 8 × 1.6 % of C2 (at code 7) in parallel
with C2. Every unit's bottom plate is on VSS, like C2's. A unit whose bit is 1 has its
top plate joined to C2's top plate (c2t) by a transmission gate, so it is discharged
with C2 in Φ1 and charged to VCM with it in Φ2; one whose bit is 0 has its top plate
held at VSS by an nmos (gate: the bit's complement) and moves no charge. f ∝ 1/C2(code)
with C2(code) = C2·(1 + 0.016·(code − 7)): the range corrects R·C from −11.4 % to
+12.6 % (`relosc.analysis.trim_range_rc(0.016, 7)`; that is −11.35/4.67 = −2.4σ and
+12.61/4.67 = +2.7σ of the kit's `_stat` spread, with σ(R·C) = `relosc.hand.SIGMA_RC_STAT` =
hypot(3.3 %, 3.3 %) = 4.67 %) with a worst residual of ±0.9 %
(`relosc.analysis.worst_trim_residual_frac(0.016, 7)` = 0.891 %).
The same code switches the one-shot's charging current, not C_P: a bit of 1 turns off
2^i pmos units of I_b/40, so C_P charges with (70 − code) units (see the Φ2 pulse width).

## Start-up

The β-multiplier has a start-up leg (a weak pmos that injects current into the
nmos diode until the loop conducts, then turns off). At power-up C1 is empty so
OUT starts near VCM, above VTH, and the first ramp reaches the threshold within
about 16 µs (the milestone-1a hand figure of db0aece: (VCM − VTH)/slope = (0.6 − 0.3) V /
19 mV/µs with that commit's VCM = VDD/2, VTH = VDD/4 and ramp; not redone since). The latch has no power-on reset: should it come up set (Φ2), PHI1 is
low, so the one-shot runs and ends Φ2 after one pulse width as in every period.
If OUT is ever below VTH at the end of Φ2 the latch fires again, so the loop
cannot stall low.

## Pins

| pin | dir | meaning |
|---|---|---|
| VDD | supply | 1.2 V (1.08..1.32 V) |
| VSS | ground | |
| TRIM[3:0] | in | frequency trim code, 7 = nominal |
| CLK50 | out | 20 kHz, 50 % duty |
| PULSE | out | 1 µs pulse at 20 kHz (2 %), rising with CLK50's falling edge |

There is no enable pin: the block is always on (`relosc.blocks.top.PINS`).
