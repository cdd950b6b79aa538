# power: total power at most 1.5 uW (unmet)

Row `power` of `spec/relosc.toml`: at most 1.5 uW over every MOS x RES x CAP corner at
1.2 V and 0..85 C (and the Monte Carlo parts). The spec check (`make spec`, 2026-12-17)
measured 1.153 uW at typical and 0.7 .. 1.28 uW at every other part it runs, but
**2.39 uW at mos_ff/res_bcs/cap_bcs, 85 C, 1.2 V** (the part the check added when the row's
population was restored to every corner at 1.2 V; before, the check ran the stacked
extremes at 1.2 V only, where the block draws at most 1.31 uW).

## Analysis

- The bias is a weak-inversion beta multiplier: I_b = n*UT*ln(K)/R_b is proportional to
  absolute temperature and inverse to rppd's sheet: 85 C and res_bcs give
  (358/300)/0.9 = 1.33x (`hand.kelvin_ratio`). Every mirrored current follows.
- Iref = (VDD - VCM)/R is 1/0.9 = 1.11x at res_bcs.
- The hand budget scaled this way (`relosc/hand.py`, `power` prediction) gives 1.56 uW at
  res_bcs 85 C: the currents alone already break the row.
- Measured 2.39 uW is 0.8 uW more again: at mos_ff and 85 C an off sg13_lv_nmos of
  L >= 0.5 um leaks about 12 nA per um (docs/architecture.md, Leakage), the nmos copies in
  weak inversion gain current from their drain voltage (`make mirror`), and the divider's
  diodes at a fixed VSG carry 16x their typical current (300 nA at ff, 85 C).

## Attempts

1. **Milestone 2 design pass** (commit 4fe51f4, measured by the corner bench): logic and
   switches redrawn for leakage (narrow minimum-length nmos, 0.3 um pmos), the pulse
   comparator's bias line quartered. Measured at ff/bcs/bcs, 85 C, 1.2 V: 2.75 -> 2.39 uW;
   typical 1.25 -> 1.15 uW. Not enough: the bias currents and the divider still grow with
   temperature.

Next (issue 17): a bias whose currents are flat over temperature (a PTAT and a CTAT share,
or a reference tied to R), cascoded or pmos copies where the drain voltage adds current, a
divider whose current does not grow 16x.

Status: unmet; attempts recorded: 1 of the 3 needed before the row may stand as out of reach.
