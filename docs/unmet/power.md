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
   (I_b PTAT/R, 2 %/V), the PHI1 sink a constant 2.5 Iref instead of 1.8 .. 3.4 Iref riding on
   OUT, the PHI2 reference leg halved and the PHI2 devices sized for their current as built and
   re-sized for 0.6 us by the tanh model, the pulse comparator's PHI1 leak closed, the logic's
   keepers footed, the pbc line cascoded. Measured with the repository's benches on the working
   tree of issue 27 (runs not recorded; the full reports are re-measured after it): typical
   1.152 -> 0.977 uW, mos_ff/res_bcs/cap_bcs 85 C 1.2 V 2.389 -> 1.924 uW; at 85 C, 1.2 V and
   res_bcs (mid code): ff 1.90 / 1.93, fs 1.38 / 1.42, sf 1.44 / 1.47, tt 1.37 / 1.40 uW
   (cap_wcs / cap_bcs): the specification's 1.5 uW is still broken at ff, 85 C, and the issue's
   1.3 uW target at every corner listed. What is left at ff/bcs/bcs 85 C (about 1.6 uA, an
   operating-point trace of the block): the VCM/VTH divider 0.30 uA (diodes at a fixed VSG, the
   next issue's), the PHI1 sink 0.35 uA (PTAT, and the multiplier runs 1.52x its typical current
   there against PTAT/R's 1.33x: V(R_b)/(UT ln K) is 1.28 at ff 85 C against 1.10 at tt 27 C, with
   nbias at 1.7 UT; a 2 um nmos unit took it to 1.17 and the hot power to 1.77 uW, but moved the
   drift at 85 C from -1.20 to -1.45 %: not kept), the PHI2 op-amp 0.26 uA, the bias legs 0.24 uA.

Next: the divider replaced (the next issue, VCM), the multiplier's excess at ff 85 C (a
denser nmos unit with the drift held by other means), and the PHI1 sink's 2.5 Iref, which the
PHI2 -> PHI1 transition needs to recover in time (the next issue's PHI2 transient: a smaller
kick needs less sink).

Status: unmet; attempts recorded: 2 of the 3 needed before the row may stand as out of reach.
