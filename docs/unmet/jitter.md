# jitter: rms period jitter at most 20 ns (unmet at its confidence bound)

Row `jitter` of `spec/relosc.toml`, at 1.2 V, 27 C, typical. Since issue 12 the row is
judged at the upper 95 % confidence bound of the estimate
(`relosc.confidence.rms_upper_bound`: rms * sqrt(dof / chi2_0.05(dof)) over the pooled
periods), not at the estimate.

## Measured

- Spec check (`make spec` on 4deaa9b, 2026-12-17: the run the README's status section records
  in that commit; short form, 1 seed x 16 CLK50 periods with the PHI1 op-amp and comparator
  trnoise sources, and the PHI2 term from `.noise` at X in quadrature): pooled 15.5 ns, PHI2
  term 7.16 ns, estimate sqrt(15.5^2 + 7.16^2) = 17.1 ns, **upper bound 23.4 ns** (15 degrees
  of freedom: the bound is `relosc.confidence.rms_upper_bound(1, 15)` = 1.44x the transient's
  rms, and sqrt((1.437 * 15.5)^2 + 7.16^2) = 23.4 ns). The README of 4deaa9b records the
  estimate and the bound; the pooled figure and the PHI2 term are from that run's spec report
  (`build/spec_report.json`, not committed).
- `make jitter` on a clean clone of 54957a0 (docs/jitter.md as committed in c2eaea9; 4 seeds x
  24 periods, all three sources in the transient): 17.7 ns mean over seeds, 13.1 .. 22.1 ns
  per seed.
- `make jitter` on 735e0a1 (the same netlist; `docs/reports/jitter.json`, the report the row
  is judged on since issue 25; 4 seeds x 24 periods, all three sources in the transient):
  pooled **18.4 ns**, 16.4 .. 21.3 ns per seed, **upper 95 % bound 20.9 ns** (95 degrees of
  freedom); each source alone 9.5 (op-amp PHI1), 8.8 (op-amp PHI2) and 10.6 ns (comparator),
  sqrt(9.5^2 + 8.8^2 + 10.6^2) = 16.8 ns against 16.8 ns for seed 1 with all of them.
- `make jitter` on dc0f153 (issue 27's netlist 2934efa: cascoded current sources, PHI1 sink
  1.8 Iref; `docs/reports/jitter.json`, `docs/jitter.md`): pooled **18.2 ns**, 16.0 .. 21.8 ns
  per seed, **upper 95 % bound 20.7 ns**; each source alone (seed 1) 12.2 (op-amp PHI1), 6.6
  (op-amp PHI2) and 15.3 ns (comparator), sqrt(12.2^2 + 6.6^2 + 15.3^2) = 20.6 ns against
  16.0 ns for seed 1 with all of them (single draws of 24 periods, about +-15 % each). The
  report also holds the CI sample's short form (seed 1 x 16 periods: 25.6 ns, outside its own
  95 % interval of the full estimate; the sample is held to that stored draw, the interval is
  printed as a score).

## Analysis

- The hand model (`relosc.hand.jitter_ns(Design(), relosc.sizing.derive())`, total (rss)) gives
  11.4 ns: the measured jitter is 17.7/11.4 = 1.5x it, so part of the noise is not understood
  (issue 16).
- More periods shrink the bound toward the estimate (400 periods: bound within 6 % of the
  estimate, `relosc.confidence.rms_upper_bound(1, 399)` = 1.062), but an estimate of
  17.1 .. 17.7 ns leaves about 1.6 ns for that (at 400 periods the estimate may reach
  20/1.062 = 18.8 ns): the design must lower the jitter itself. Breakdown from `make jitter`
  (the same run, on 54957a0): op-amp PHI1 source 10.4 ns, comparator 13.1 ns, op-amp PHI2
  6.6 ns (they add in quadrature to sqrt(10.4^2 + 13.1^2 + 6.6^2) = 18.0 ns).

## Attempts

None yet as a design change. Milestone 2 changed the bench (a noise source per op-amp
phase, sized from `.noise` at each operating point), which took the figure from 22 ns
(`make jitter`, docs/jitter.md as committed in 8036a96) to 17.7 ns (`make jitter` on
54957a0, above) by measuring right, not by a better circuit. Issue 16 carries the design
changes (comparator noise bandwidth and trip-point slope, op-amp noise at OUT in PHI1, C1/C2
and the ramp swing) and a 400-period estimate.

Status: unmet; attempts recorded: 0 of the 3 needed before the row may stand as out of reach.
