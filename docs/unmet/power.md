# power: total power at most 1.5 uW (unmet)

Row `power` of `spec/relosc.toml`: at most 1.5 uW over every MOS x RES x CAP corner at
1.2 V and 0..85 C (and the Monte Carlo parts). The spec check (`make spec` on 4deaa9b,
2026-12-17: the run the README's status section records in that commit) measured 1.153 uW at
typical and 0.7 .. 1.28 uW at every other part it runs, but
**2.39 uW at mos_ff/res_bcs/cap_bcs, 85 C, 1.2 V** (the part the check added when the row's
population was restored to every corner at 1.2 V; before, the check ran the stacked
extremes at 1.2 V only, where the block draws at most 1.31 uW: `make corners`, the row's
conditions in docs/corners.md as committed in 7efa934). The README of 4deaa9b records the
2.39 uW; the 1.153 uW and the 0.7 .. 1.28 uW are from that run's spec report
(`build/spec_report.json`, not committed).

## Analysis

- The bias is a weak-inversion beta multiplier: I_b = n*UT*ln(K)/R_b is proportional to
  absolute temperature and inverse to rppd's sheet: 85 C and res_bcs give
  (358/300)/0.9 = 1.33x (`relosc.hand.kelvin_ratio(85) / 0.9`). Every mirrored current follows.
- Iref = (VDD - VCM)/R is 1/0.9 = 1.11x at res_bcs.
- The hand budget scaled this way (`relosc.hand.power_uw(d, x, relosc.hand.kelvin_ratio(85) / 0.9,
  1 / 0.9)` with `d = Design()`, `x = relosc.sizing.derive(d)`: the `power` prediction of
  `relosc.hand`) gives 1.56 uW at res_bcs 85 C: the currents alone already break the row.
- Measured 2.39 uW is 2.39 - 1.56 = 0.8 uW more again: at mos_ff and 85 C an off sg13_lv_nmos
  of L >= 0.5 um leaks about 12 nA per um (docs/architecture.md, section Leakage: kit-model
  figures whose run is not recorded), the nmos copies in weak inversion gain current from
  their drain voltage (`make mirror`, the table committed in 931bc50), and the divider's
  diodes at a fixed VSG carry 16x their typical current (300 nA at ff, 85 C; from the
  milestone-2 corner runs, whose run is not recorded).

## Attempts

1. **Milestone 2 design pass** (commit 4fe51f4, measured by the corner bench): logic and
   switches redrawn for leakage (narrow minimum-length nmos, 0.3 um pmos), the pulse
   comparator's bias line quartered. Measured at ff/bcs/bcs, 85 C, 1.2 V: 2.75 -> 2.39 uW;
   typical 1.25 -> 1.15 uW. The "after" figures are `make corners` on the design of 4fe51f4
   (docs/corners.md as committed in 7efa934: 2.390 and 1.153 uW); the "before" figures were
   measured by the corner runs on the design before 4fe51f4 and are recorded only in the
   README's milestone-2 findings (committed in fb90634): their run is not recorded. Not
   enough: the bias currents and the divider still grow with temperature.

2. **Where it goes, measured branch by branch** (`make power` on c153b17, `docs/power.md`:
   the steady bench on a flattened copy of the netlist with a 0 V source in each VDD branch,
   the branches adding up to the VDD source and to `docs/reports/spec-full.json`'s figure of
   the same part): at mos_ff/res_bcs/cap_bcs 85 C 1.2 V against typical, the VCM/VTH divider
   303 against 19 nA (x15.7), the op-amp's stage-2 pmos 641 against 342 nA, its input stage
   186 against 96 nA, the beta multiplier and the nbias2 leg 158 and 159 against 101 and
   102 nA (x1.56 each, against PTAT/R's x1.33), the pulse comparator 181 against 92 nA, the
   phase logic 68 against 27 nA. This replaces the figures above whose run was not recorded
   (the divider's 300 nA). A measurement, not a design attempt: the count of attempts stays.

3. **Issue 27, current sources that hold still** (docs/architecture.md, section "Current
   sources (issue 27)", with the step table): the beta multiplier and every nmos copy cascoded
   (I_b PTAT/R, 2 %/V), the PHI1 sink a constant 1.8 Iref instead of 1.8 .. 3.4 Iref riding on
   OUT, the PHI2 reference leg halved and the PHI2 devices sized for their current as built and
   re-sized for 0.6 us by the tanh model, the pulse comparator's PHI1 leak closed, the logic's
   keepers footed, the pbc line cascoded. The step table's runs are of the working tree of
   issue 27 (not recorded): typical 1.152 -> 0.929 uW, mos_ff/res_bcs/cap_bcs 85 C 1.2 V
   2.389 -> 1.830 uW. `make power` on e98b660 (docs/power.md), the design as committed: 1.840 uW
   at that part and the mid code, of which the VCM/VTH divider draws 0.303 uA (0.364 uW, x15.7
   its typical current: diodes at a fixed VSG); without it the part would draw 1.476 uW. The
   rest at that part: the op-amp's stage-2 pmos 0.456 uA (0.179 in PHI1, the sink less Iref:
   the multiplier runs 1.59x its typical current there against PTAT/R's 1.33x), the bias legs
   0.231, the input stage 0.126, the comparators 0.113 and 0.101, the logic 0.068 uA.
   Tried and not kept: the divider at 10 and 12 nA (1.74, 1.69 uW at the hot part) moved the
   supply sensitivity by -0.6 to -1.0 %/V (its diodes restore VCM after the PHI2 kick with a
   conductance that grows steeply with VDD); the nbias unit at 2 um (1.73 uW) put Monte Carlo
   seed 6 at -0.87 %/V and the drift at 85 C at -1.01 %. The spec report on the new netlist
   (docs/reports/spec-full.json) holds the row's verdict over the checker's population.

   `make corners` on e98b660 (docs/reports/corners.json) finds one more part of the row's
   population over the limit: mos_ff/res_typ/cap_typ 85 C 1.2 V, 1.712 uW (the unmet list holds
   it with the checker's part).

4. **A switched-capacitor VCM/VTH reference in place of the divider** (a prototype on the
   issue-27 netlist, kept on the branch `issue27-scref`, not merged; its runs are the
   repository's step benches on that branch, not recorded): each tap held by a capacitive
   divider of its ratio (k*C_h to VDD, (1 - k)*C_h to VSS) and refreshed by a flying one
   (k*C_f from m to a, (1 - k)*C_f from m to VSS): in PHI2 m is reset to VSS with a at VSS;
   after PHI2 a rises (phi2b through two inverters) with m floating, so m = k*VDD (its charge is
   zero), and in PHI1 m joins the tap through a transmission gate. No DC current: with C_f 1 pF,
   C_h 0.3 pF at VCM (0.3 and 0.1 pF at VTH) the hot part drew 1.511 uW at the mid code
   (1.464 uW with the start-up switch mst at L = 4 um), typical 0.924 uW, drift +0.23 / -0.20 %,
   VCM within 2e-4 of its settled value in four core periods. Not kept: S = -0.86 %/V at
   typical and -0.73, -0.83, -1.71 %/V at Monte Carlo seeds 1, 2, 6. During PHI2 VCM sits on
   C_h alone and falls 0.9 .. 1.9 mV (alternating between the two core periods of a CLK50
   period), but it is not the supply term: with the PHI2 -> VCM kick cap at 0.1 fF and at 9 fF
   (4.5 fF in the design) S was -0.82 and -0.94 %/V at typical. The fall during PHI2 depends
   on VDD (3.5 .. 4.2 mV at 1.08 V, 0.1 .. 0.8 mV at 1.32 V, typical part, power-up transients of
   0.2 ms), and VCM before PHI2 sits at 0.6024 .. 0.6033 VDD at 1.08 V and 0.6001 .. 0.6007 VDD
   at 1.32 V. Nor is it the switches' charge or the refresh's strength: S stayed -1.03, -0.87,
   -0.85 and -0.96 %/V with the switches at L = 0.5 um, at twice the width, with the
   transmission gate's pmos as wide as its nmos, and with C_f = 2 pF (-0.86 %/V as drawn; the
   same step benches, typical); with the hold dividers alone (1.3 pF at VCM, no refresh) it was
   -2.08 %/V. The term is not isolated yet. With C_h = C_f =
   1 pF the supply bench did not settle (core periods alternating 24.992 / 24.997 us). VTH sat 0.6 % above its ratio at
   typical and 6.7 % below it at ff 85 C (cause not isolated; its flying top plate is 60 fF).

Next: the reference of attempt 4 with the PHI2 kick cancelled or taken by a flying divider that
stays connected through PHI2 (two flying dividers swapped each core period), VTH's flying caps
larger than the switches' leakage, and the start-up switch at L = 4 um: the next issue's first
item (VCM reference), which this row waits for; then the multiplier's excess at ff 85 C, with
the drift and the Monte Carlo spread held.

Status: unmet; attempts recorded: 3. The analysis does not show the row out of reach: without the
divider's current the hot part is at 1.48 uW, and attempt 4's reference reached 1.46 .. 1.51 uW there.
