# jitter: rms period jitter at most 20 ns (unmet at its confidence bound)

Row `jitter` of `spec/relosc.toml`, at 1.2 V, 27 C, typical. Since issue 12 the row is
judged at the upper 95 % confidence bound of the estimate (`relosc/confidence.py`:
rms * sqrt(dof / chi2_0.05(dof)) over the pooled periods), not at the estimate.

## Measured

- Spec check (`make spec`, 2026-12-17; short form, 1 seed x 16 CLK50 periods with the PHI1
  op-amp and comparator trnoise sources, and the PHI2 term from `.noise` at X in
  quadrature): pooled 15.5 ns, PHI2 term 7.16 ns, estimate 17.1 ns, **upper bound 23.4 ns**
  (15 degrees of freedom: the bound is 1.44x the transient's rms).
- `make jitter` (docs/jitter.md, 4 seeds x 24 periods, all three sources in the transient):
  17.7 ns mean over seeds, 13.1 .. 22.1 ns per seed.

## Analysis

- The hand model (`relosc/hand.py`, jitter) gives 11.4 ns: the measured jitter is 1.5x it,
  so part of the noise is not understood (issue 16).
- More periods shrink the bound toward the estimate (400 periods: bound within 6 % of the
  estimate), but an estimate of 17.1 .. 17.7 ns leaves about 1.6 ns for that: the design must
  lower the jitter itself. Breakdown from `make jitter`: op-amp PHI1 source 10.4 ns,
  comparator 13.1 ns, op-amp PHI2 6.6 ns (they add in quadrature to 18.0 ns).

## Attempts

None yet as a design change. Milestone 2 changed the bench (a noise source per op-amp
phase, sized from `.noise` at each operating point), which took the figure from 22 to
17.7 ns by measuring right, not by a better circuit. Issue 16 carries the design changes
(comparator noise bandwidth and trip-point slope, op-amp noise at OUT in PHI1, C1/C2 and
the ramp swing) and a 400-period estimate.

Status: unmet; attempts recorded: 0 of the 3 needed before the row may stand as out of reach.
