# supply_sens: at most 1 %/V over 1.08 to 1.32 V (unmet at one Monte Carlo part)

Row `supply_sens` of `spec/relosc.toml`: typical, 27 C, and every Monte Carlo part (local
mismatch). Typical measures 0.07 %/V (added in 02d58df with the settled-window benches; the
run that measured it is not recorded). `make mc` (40 parts, settled windows, 2026-12-17;
docs/mc.md as committed in 02d58df): mean 0.34 %/V, sigma 0.25, and one part outside:
**seed 6, 1.005 %/V** (yield 97.5 %, 95 % interval 86.8 .. 99.9 %:
`relosc.confidence.yield_interval_pct(39, 40)`). The spec check runs seed 6 beside seeds
1..3, so CI holds the figure. Before the benches settled their windows (issue 15) seed 28 was
the part outside (1.02 %/V; `make mc`, docs/mc.md as committed in a8937be); with the pair
drawn in 4 fingers and settled windows it measures within the limit (`make mc`, docs/mc.md
as committed in 02d58df).

## Analysis (README, docs/supply-terms.md)

The typical 0.07 %/V is the small difference of large terms (`make supply-terms`,
docs/supply-terms.md as committed in 54957a0, its table of ideal sources): the bias
generator's current rising with VDD (+1.26 %/V), the VCM/VTH divider kicked at PHI2 and
recovering through diodes in weak inversion (-1.37 %/V), the PHI1 tail's drain-voltage
dependence (+1.45 %/V) and a fourth term (-1.54 %/V) not yet found. A few % of tail mismatch
moves the ramp term by tenths of %/V: the spread. The post-extraction op-amp bench adds a
finding (`make pex`, docs/signoff/pex.md as committed in 7248b01): X sits 0.9 .. 2.0 mV below
VCM while OUT ramps (-0.93 / -1.59 / -1.99 mV at the ramp's bottom / middle / top), an error
that moves with the ramp: PHI1 open-loop gain about 600 (OUT's swing C2*VCM/C1 = 0.649 V,
`relosc.sizing.derive().dv_out_v`, over the error's change of 1.986 - 0.930 = 1.06 mV).

## Attempts

1. **Op-amp chopper** (milestone 2, measured with the supply bench, not kept): the pair's
   inputs and the mirror's sides swapped on alternate core periods removed the offset's share,
   but eight chopped parts still spread over -0.18 .. +1.27 %/V. The variant is not in the
   repository and its run is not recorded; the figures are those the README's milestone-2
   findings give (since 21e9000).

2. **Issue 27, current sources that hold still** (docs/architecture.md, section "Current
   sources (issue 27)", with the step table; runs of the issue's working tree, not recorded):
   with the beta multiplier and every nmos copy cascoded the bias and tail terms vanished and S
   at typical went to -1.0 .. -3.7 %/V, the terms they had balanced left alone: the VCM kick
   (-1.36 %/V) and, with a cascoded PHI1 sink, the stage-2 margin sink - Iref, which a constant
   sink leaves to shrink as Iref grows with VDD (at 1.2 Iref the part lost control at 1.32 V).
   Then a 4.5 fF cmim from PHI2 to VCM was added, which puts back the charge the op-amp's
   input gate takes from VCM at PHI2's edges, and the sink set to 1.8 Iref (2.5 Iref gave
   +0.28 %/V at typical, 1.8 Iref -0.13 %/V; docs/architecture.md, step table). On the design as committed (netlist 2934efa,
   e98b660): `make spec-full` (docs/reports/spec-full.json) gives S = -0.133 %/V at typical
   and |S| = 0.114, 0.028, 0.316, 0.661 %/V at the checker's Monte Carlo seeds 1, 2, 3, 6: the
   row's population passes (before: 1.005 %/V at seed 6). `make mc` (40 parts,
   docs/reports/mc-40.json, docs/mc.md): |S| mean 0.34, sigma 0.26 %/V, at most 1.002 %/V
   (seed 29, over the limit by 0.002 %/V; 39 of 40 parts within it), 5 parts over the issue's
   0.7 %/V target (seeds 29, 23, 20, 14, 35). `make supply-terms` (docs/supply-terms.md, on
   c08c93d): bias +0.19, divider -0.13 %/V; the charge budget's parts PHI2 +0.32, first 2 us of
   PHI1 +0.35, rest of the ramp -0.31, C2 at PHI2's end -0.29 %/V.

Next: the Monte Carlo spread (sigma 0.26 %/V; the op-amp's offset, sigma 0.30 %/V by the
operating-point Monte Carlo of the next issue's text, is its largest share) and the PHI2 ->
PHI1 transition (the first 2 us of PHI1): the next issue (VCM and the PHI2 transient, offset
under 0.5 mV).

Status: unmet; attempts recorded: 2 of the 3 needed before the row may stand as out of reach.
