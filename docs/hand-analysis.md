# relosc hand analysis (milestone 1a)

Made by `make hand` on commit d489fb3fb4ec+changes (2026-12-17).
Generated from `relosc/analysis.py`, `relosc/sizing.py` and
`relosc/hand.py`; every number below is computed there, none is typed in. The
topology is in [architecture.md](architecture.md). Design point: VDD 1.2 V,
CLK50 20 kHz from a 40 kHz core (toggle /2).

## Result: the table against the hand prediction

| row | the request's figure | limit (spec/relosc.toml) | hand prediction | verdict |
|---|---|---|---|---|
| Frequency after 4-bit trim | 20 kHz +-1 % after a 4-bit trim | -1 .. 1 % | -6.932 .. 9.448 % | FAILS |
| Frequency untrimmed over corners | 20 kHz +-3 % untrimmed over corners | -3 .. 3 % | -19.06 .. 25.16 % | FAILS |
| Temperature drift | drift at most +-1.5 % from 0 to 85 C | -1.5 .. 1.5 % | -0.8906 .. 0.42 % | holds |
| Supply sensitivity | supply sensitivity at most 1 %/V over 1.08 to 1.32 V | <= 1 %/V | 0 .. 1.262 %/V | FAILS |
| Duty of the 50 % clock | 50 % output duty 50 +-2 % | 48 .. 52 % | 49.95 .. 50.05 % | holds |
| Width of the 2 % pulse | 2 % pulse 1 us +-20 % | 0.8 .. 1.2 us | 0.8099 .. 1.199 us | holds |
| Total power | total power at most 1.5 uW | <= 1.5 uW | 0.8785 .. 1.125 uW | holds |
| rms period jitter | rms period jitter at most 20 ns | <= 20 ns | 0 .. 11.44 ns | holds |
| Start-up | start-up within 5 periods | <= 5 periods | 0 .. 0.5 periods | holds |
| Area | area at most 0.04 mm2 | <= 0.04 mm2 | 0 .. 0.04155 mm2 | FAILS |

Every limit is the specification's (spec/relosc.toml), over the population its row names (its
[row.where]); none is eased. A row the prediction does not meet is on the unmet list
(spec/unmet.toml), with its analysis and design attempts under docs/unmet/.

## Timing core

- PHI1: C2's top plate is held at VSS. PHI2: it joins X, C2 charges to VX = VCM and the
  charge C2*VCM leaves X through C1. Core period T = C2*VCM/Iref with Iref = (VDD - VCM)/R
  and VCM = 0.6*VDD (a 5-diode divider), so f_core = (1 - k_cm)/(k_cm*R*C2):
  VDD and the comparator drop out.
- R = 6 MOhm (rppd, 23077 squares at w = 0.5 um),
  C2 = 2.683 pF at the nominal code 7, C1 = 5 units of C2/4 (without trim) = 2.978 pF.
- Iref = 77.3 nA; OUT step C2*VCM/C1 = 0.649 V; ramp slope 25946 V/s.
- The event model `crossing_times_s` (tested) shows a comparator delay moves every
  PHI2 edge by the same amount and leaves the period at C2*VCM/Iref; a reset
  oscillator of the same C, V and I would gain the delay in each period.
- k_cm = 0.6 (not 0.5): at VCM = 0.5*VDD, C2 came to 4.2 pF and the block to
  0.044 mm2, above the area limit; at 0.6 C2 is 2/3 of that, the area fits and Iref is 20 % lower.

## PHI2 settling (paper eq. 9)

- In PHI2 the op-amp drives C1 in series with C2 (+Cx = 0.3 pF at X): feedback factor
  beta = C1/(C1+C2+Cx) = 0.500; load at OUT 1.64 pF.
- Budget: settle within 0.6 us (the pulse is at least 0.8 us). X starts
  C2/(C1+C2+Cx) = 0.450 of VCM away and must come within eps = 0.001 of VCM.
- OUT is high-impedance when C2 joins X: it follows X down to about ground, then slews up
  0.89 V (VTH + C2*VCM/C1) at I_tail/Cc: 384 ns.
- The pair's width is set by its offset (23.8 um), so it runs in weak inversion and its
  gm/ID follows from the tail current; slew time times loop bandwidth is then fixed by gm/ID, and
  the bandwidth and tail are solved together (`sizing.opamp_phi2_bandwidth`). Sizing gm1 alone and
  the tail for a separate slew budget gave 3x the gm1 intended and p2 below the loop bandwidth
  (ringing, 0.88 us).
- Two-stage Miller op-amp, Cc = 0.4 pF: gm1 = 14.15 uS, PHI2 tail 0.93 uA,
  gm2 = 58.0 uS (p2 at 2.0x the loop bandwidth), stage 2 3.87 uA.
- Paper form: gm_eff = beta*gm1*(C1||C2)/Cc = 24.94 uS gives
  t_s = (C1||C2)*ln(dx0/eps)/gm_eff = 346 ns of linear settling after the slew.
- PHI1 (low power): tail 40 nA, stage-2 sink 139 nA (must carry Iref = 77 nA
  while OUT ramps down).
- gm/ID sizing (`size_gm_id`, table `relosc/data/gmid_sg13_lv.csv`): input pair nmos
  L = 2 um, W = 23.8 um (offset target 0.8 mV), at
  0.46 uA per side: gm/ID 30.6; stage-2 pmos L = 0.5 um at gm/ID 15:
  W = 4.18 um, gm/gds 118.

## Untrimmed frequency over corners

f = (1-k_cm)/(k_cm*R*C2) follows the passives. At the kit's bcs/wcs corners rppd and
cmim each move +-10 %, so R*C spans 0.81 .. 1.21 and f moves
-17.4 / +23.5 % from them alone. No untrimmed oscillator whose period is an rppd-cmim
product meets the specification's +-3 % over those corners: the row is unmet
([unmet/f_untrimmed.md](unmet/f_untrimmed.md)). What the principle does hold is everything
else: over the MOS corners, 0..85 C and 1.08..1.32 V at typical passives the prediction is
-1.701 .. 1.706 % (drift, 3-sigma op-amp offset against VDD - VCM, supply).

## Trim: step, range, population

- 16 codes of step s cover about +-8*s; +-1 % needs s <= 2 %, and +-20 % (stacked
  corners) would need s = 2.6 %, i.e. +-1.3 % residual: a 4-bit trim cannot hold
  +-1 % over the stacked corners ([unmet/f_trimmed.md](unmet/f_trimmed.md)).
- Chosen: s = 1.6 % of C2 per LSB, nominal code 7: the range brings back
  R*C from 0.8865 to 1.1261 (-2.43 / +2.70 sigma of the kit's `_stat`
  spread, sigma(R*C) = 4.7 %: 98.9 % of parts); the worst quantisation
  residual there is +-0.89 % (step / 2 at the fast end). At the stacked
  corners the best code leaves -6.932 / 9.448 %.
- The trim joins binary-weighted cmim units to C2's top plate through transmission gates
  (a unit whose bit is 0 is held at VSS by an nmos and moves no charge); the same code
  scales the one-shot's charging current for the pulse.

## Temperature drift 0..85 C

f ~ 1/(R*C): rppd +152 ppm/K, cmim +2.9 ppm/K give 0.42 % at 0 C and
-0.8906 % at 85 C against 27 C; the op-amp offset drift and the
settling error add under 0.1 %. Limit +-1.5 % confirmed.

## Supply sensitivity

Ideally zero: Iref and the subtracted charge both scale with VDD. What remains is
the op-amp offset Vos: X sits at VCM + Vos, so Iref ~ (VDD - VCM - Vos)/R while the
subtracted charge is C2*(VCM + Vos). With VCM = k*VDD, f ~ ((1-k)*VDD - Vos)/(k*VDD + Vos), i.e.
Vos/(k*(1-k)*VDD^2) per volt; 3-sigma Vos = 4.31 mV gives 1.26 %/V. The finite
gain and eps terms are 0.001-level and do not move with VDD while the bias is
supply-independent (beta multiplier). A PHI2 bias at 1/4 width leaves eps near
1e-1..1e-2 and makes it supply-dependent. Limit 1 %/V confirmed.

## Power budget (typical, 1.2 V)

| part | average supply current (nA) |
|---|---|
| reference R (Iref) | 77.3 |
| op-amp stage-2 PMOS, PHI1 (I2 - Iref) | 61.8 |
| op-amp kick charge C2*VCM via stage 2 | 77.3 |
| op-amp stage-1 tail, PHI1 | 40.0 |
| op-amp PHI2 bias (tail + stage 2) x duty | 191.6 |
| bias generator (2 branches) | 80.0 |
| comparator (ramp, tail + load) | 30.0 |
| comparator (pulse, while PHI1 is low: n_pc pbc units) + C_P charge | 69.1 |
| PHI2 bias reference leg (nbias2) | 40.0 |
| PHI2 cascode bias leg (ncas2) | 10.0 |
| start-up sense leg (pmos I_b/8) | 5.0 |
| pulse-comparator bias line (pbc, cascoded nmos copy) | 10.0 |
| VCM / threshold divider | 20.0 |
| logic (dynamic) | 20.0 |

Total 0.878 uW against 1.5 uW. At the worst combination (85 C PTAT bias,
res_bcs: bias x1.33, Iref x1.11) the estimate is 1.12 uW.
Every nmos copy is cascoded (issue 27: docs/architecture.md, "Current sources"), so the copies
carry their sizing at every drain voltage and the bias scales as PTAT/R: the corner estimate
scales currents only. It has no leakage (an off sg13_lv_nmos of L >= 0.5 um leaks 12 nA/um at
mos_ff, 85 C), no growth of the VCM/VTH divider's diodes (x16 from typical to ff, 85 C: about
300 nA there) and no excess of the beta multiplier over PTAT/R at mos_ff (its V(R_b) runs 1.28x
UT*ln K at ff, 85 C against 1.10x at tt, 27 C). The measured figures over corners are in
[corners.md](corners.md).

## Jitter

CLK50's period spans two core periods. Decision noise at the comparator moves an
edge by sigma/slope but is not remembered by the charge balance (first-order
shaping), so it enters as sqrt(2)*sigma/slope; resistor current noise
integrates over the period. Noise at X when PHI2 ends is different: C2 keeps VCM plus
that noise, the subtracted charge is off by C2*v_n and the balance remembers it, so each
core period moves by T*v_n/VCM (kT/C2 and the op-amp's PHI2 noise, two per CLK50 period).

| contribution | rms (ns) |
|---|---|
| op-amp noise at OUT (PHI1) | 8.67 |
| comparator decision noise | 3.16 |
| op-amp noise kept on C2 (PHI2) | 5.52 |
| R current noise over the period | 3.40 |
| kT/C2 sampling | 1.93 |
| total (rss) | 11.44 |

Op-amp output noise n*kT*(1+r)/(beta*Cc) = 159 uV rms (PHI1, beta = 1);
comparator preamp (gain 30, node 50 fF) 58 uV rms;
op-amp noise at X in PHI2 n*kT*(1+r)*beta/Cc = 112 uV rms (beta = 0.50; the PHI2
term was added at milestone 2, when the jitter bench showed it; kT/C2 is now referred to VCM,
the voltage C2 is charged to, not VDD). The jitter bench (`make jitter`) replaces these with
sources sized from .noise. Limit 20 ns confirmed.

## Start-up

At power-up OUT rises above VCM = 0.72 V (the stage-2 pmos conducts before its sink),
to about the top of its ramp range, VTH + C2*VCM/C1 = 0.89 V, well above the threshold
0.24 V. The bias starts (about 5 us) during the 10 us VDD ramp; VCM sits on a
capacitive divider of the diodes' ratio (1 pF in all), so it follows VDD up at
once instead of settling with the diodes' RC (tens of us at ss, 0 C, where start-up took 4 to 7
periods with VCM's cap to VSS alone); then OUT ramps to the
threshold, and the first PHI2 edge is already charge-balanced, so the period is right from
there: 0.50 CLK50 periods from the end of the VDD ramp. Limit 5 periods confirmed.

## Area budget

| part | um^2 |
|---|---|
| rppd R (with dummies) | 12209 |
| rppd R_b bias/pulse (with dummies) | 2096 |
| cmim C1 | 2168 |
| cmim C2 + trim array | 2573 |
| cmim C_P + trim array | 1381 |
| cmim dummies (ring, 8 units of C2/8) | 2299 |
| small cmim (start-up, soft PHI2 end, toggle delay, phase gaps, VCM kick) | 401 |
| cmim VCM (two, its capacitive divider), nbias2 and ncas2 decoupling | 2004 |
| op-amp, comparators, logic, bias, wiring | 3000 |
| MOS added in issue 27 (cascodes, feet, ncas2 leg, re-drawn PHI2 copies), with wiring | 953 |
| sum | 29085 |
| bounding box (sum / 0.7 fill) | 41550 |
| bounding box, the MOS rows under the cmim ((sum - MOS) / 0.7) | 35902 |

0.0415 mm^2 against 0.04 mm^2 with every part side by side; with the MOS rows under the
cmim arrays (the kit's MIM rules name no layer below Metal5) 0.0359 mm^2. The
rppd reference (w = 0.5 um, 23077 squares) is the largest item. The limit holds
only with the MOS rows under the cmim (issue 27 added 953 um^2 of MOS and 0.5 pF of
ncas2 decoupling); the layout decides.

## Pulse width

PHI2 ends when C_P = 1.358 pF, charged by the bias current I_b, reaches
V(R_b) = I_b*R_b (R_b = 0.986 MOhm): t = R_b*C_P + t_comp, independent of I_b.
After the shared trim the spread is the comparator delay (+-50 % of 150 ns),
3-sigma offset on 39 mV, 2 % mirror error and 1 % R_b/R mismatch:
0.8099 .. 1.199 us. Untrimmed it would follow R*C (-19/+21 %), which is
why the row's condition names the trim code.
