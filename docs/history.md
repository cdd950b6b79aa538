# Project history, milestones 1a to 2 and issues 12-15

Moved from the README when issue 25 restructured it; the text is as it stood then. Figures name their runs where the text does; the README holds the current state.

Milestone 1a (issue 2, landed): foundation, gm/ID characterisation, hand analysis,
sizing code and the fixed specification table.

Milestone 1b (issue 3): every sub-block is an Hdl21 generator sized from
`relosc/sizing.py`; SPICE and CDL netlists; benches for period per code, duty, pulse,
power, supply steps, start-up, PHI2 settling and the step check; the planted faults.
At typical (tt, 27 C, 1.2 V) the short benches meet every spec row they measure
(`make sim` prints the check), and `docs/hand-vs-measured.md` sets each figure beside
the hand model: all agree within 10 %. The long form (`make sim-long`) measures all
16 trim codes and checks that each step lengthens the period by 0.8 .. 2 %: measured
1.24 .. 1.96 % (monotonic), 13.5 min.

**Specification honesty (issue 12).** `spec/relosc.toml` holds the specification's limits (the request's figures) over the
request's populations again: the untrimmed frequency over every MOS x RES x CAP corner, 0..85 C
and 1.08..1.32 V; the trimmed one at every corner at 27 C, 1.2 V and every Monte Carlo part;
power at every corner at 1.2 V, 0..85 C (the added passive row, and every `revised_because`,
are gone). Conditions are data (`[row.where]`, `[checker]`), compared in `tests/test_gates.py`
with what the check and `make corners` run; every limit has a case just inside and just
outside it there. The check now judges jitter at the upper 95 % bound of its estimate and
gives Monte Carlo yields with their interval. What it measured on 2026-12-17 (`make spec`,
8.1 min on 8 cores), and so what `spec/unmet.toml` lists:

| row | not met at | measured | limit |
|---|---|---|---|
| f_trimmed | ss/wcs/wcs and ff/bcs/bcs, 27 C, 1.2 V | -6.27 / +9.78 % | +-1 % |
| f_untrimmed | the 7 stacked res/cap parts the check runs | -17.5 .. +24.2 % | +-3 % |
| power | ff/bcs/bcs, 85 C, 1.2 V | 2.39 uW | 1.5 uW |
| jitter | typical (1 seed x 16 periods) | estimate 17.1 ns, upper 95 % bound 23.4 ns | 20 ns |
| area | not measured (no layout) | hand 0.0399 mm2 | 0.04 mm2 |

Drift (-0.66 % worst), supply sensitivity (0.57 %/V worst, MC part 3), duty (50.0 %), pulse
(1.02 .. 1.15 us) and start-up (0.49 periods) hold at every part the check runs. The frequency
rows' analysis and first design attempt (a 2.9 % trim step: the stacked extremes trim to
+0.7/+0.9 %, but a Monte Carlo part then sits at +1.33 %; the nominal frequency centred in the
passives' spread: -20.1/+20.2 %) are in `docs/unmet/`; no 4-bit trim meets +-1 % over the
stacked corners (16 codes span at most 1.02^15 = 1.35 in R*C, the corners 1.49). The list also
holds every cell, view, gate and planted fault of the request not built yet; `make unmet` prints
it at the end of every `make test` and fails if it is wrong either way. PULSE rises with
CLK50's falling edge (0.2 ns before it at typical), a design check of the typical bench.

**Sign-off spine (issues 13, 14).** The op-amp (interdigitated pair A B B A with dummies, mirror
load likewise, 93 x 60 um inside a closed p+ guard ring, pmos in one n-well with its tap ring)
and R (117 rppd segments of 0.5 x 99.8 um at 0.72 um pitch, a dummy each side, a tap ring,
88 x 105 um) are drawn by `relosc/layout/` from `relosc.sizing` with the kit's PCells. Both are
DRC-clean on the full deck and match in LVS with their pins (`docs/signoff/`); the op-amp's
dummies are compared too (tied drain = source to `tail` / `d1`, since the kit's deck purges a
device whose terminals share one net from the layout side only). The pair and the load are
drawn in an even number of fingers, and `relosc.sizing` now gives the netlist the same
(`_fingers_matched`: ng 3 -> 4 and 1 -> 2): in weak inversion the current per um moves with the
finger width, so the netlist draws what the layout has. Planted layout faults (since issue 26
patches in `tests/faults/` on a copy of the tree, see "Planted faults") are caught in
`make test`: the rppd leg opened (LVS), a GatPoly stub at
0.17 um (exactly one Gat.b; at 0.18 um it is clean), the guard ring deleted (ring check), o1
shorted to out (LVS); a 1 % W change fails LVS, a missing pin label the pin check. Extracted
(kpex), the op-amp settles in PHI2 in 0.430 us (schematic 0.456 us: the extracted fingers carry
their drawn junctions), holds OUT across the ramp with the same input error (-0.93 / -1.58 /
-1.98 mV at bottom / middle / top, within 0.01 mV of the schematic), and R is 5.947 MOhm
(schematic 5.946, designed 6: -0.9 %). The planted o1 route (1.16 pF) takes settling to 0.94 us
and fails. Finding for the supply work (issue 16): X sits 0.9 .. 2.0 mV below VCM while OUT
ramps, and the error grows by 1 mV over the ramp (a PHI1 open-loop gain of about 600).

**Benches (issue 15).** Every steady figure now comes from a settled window found in the part's
own waveform: from the first CLK50 period after which consecutive periods agree within
0.02 % and consecutive PULSE widths within 0.1 % (at ff, 27 C, 1.32 V the first pulse after
power-up is 2 % short while the period has already settled); a part not settled within
5 simulated periods is run for 10, then 20, then it is an error naming it; a period 25 % off
is a missed or doubled edge, an error, never settling. The supply-step bench holds each of
its three windows to the same criterion, and start-up is measured against a settled final
period at every part the spec check runs (all 9 extreme parts and typical). The same deck
measures period, duty, pulse and power with ngspice `meas` statements over its last two
periods, and every steady simulation fails unless they agree within 0.2 % (ngspice 45's
`meas AVG` read the supply current 0.48 % high with microsecond steps: the deck uses `INTEG`);
the supply row is checked against static points on the quarter-PHI2 fault (3 %/V, signs
kept); jitter against its transient sources alone in quadrature (within 40 %); settling and
start-up against the hand model (the settling model is now the weak-inversion pair's exact
tanh settling, `analysis.t_settle_tanh_s`: 0.416 us against 0.456 measured). Why a step can
skip an edge, and what it costs to avoid: `docs/speed.md` (a solver artefact, not a silicon
race). The benches run Gear at reltol 2e-4 with a 1 us step cap: 1.3-1.5x less CPU per
simulated CLK50 period than the reference deck, all figures within 0.01 % / 0.002 %-points /
0.02 % / 0.01 % of it (`tests/test_reference_deck.py` at tt and ss/wcs/wcs 85 C 1.08 V).
**The 5x target is not reached** (options alone cannot: 87 % of the time is device evaluation
at the PHI2 events), nor `make mc500` within 60 min: both are on the unmet list as targets.

Milestone 2 (issue 4): corners, temperature, Monte Carlo, noise-based jitter and the
specification check, which `make test` (and so CI) runs after pytest. **Over 40 Monte Carlo parts one row does not hold for every part**: supply
sensitivity, 97.5 % yield (seed 28: 1.02 %/V; see below). Reports: `docs/corners.md`,
`docs/mc.md`, `docs/jitter.md` (`docs/mc500.md` once `make mc500` has finished, see the times).

What the corner runs found, and what was changed for it:
- **Power over corners.** At ff and 85 C the first design drew 2.3 uW at typical passives
  (1.73 uW at tt, 85 C). An off sg13_lv_nmos of L >= 0.5 um leaks 12 nA/um at ff, 85 C;
  the nmos copies in weak inversion gain more from their drain voltage there; the divider's
  diodes sit at a fixed VSG (x16). Logic and switches were redrawn for leakage (narrow
  minimum-length nmos, 0.3 um pmos), the pulse comparator's bias line quartered:
  typical 1.25 -> 1.15 uW, ff/bcs/bcs 85 C 2.75 -> 2.39 uW. The row's conditions (typical
  and the extreme corners at 1.2 V) hold: 1.15 .. 1.31 uW. **Outside them it does not**:
  tt at 85 C draws 1.57 uW, ff/bcs/bcs at 85 C 2.39 uW (PTAT bias, DIBL of the nmos copies,
  leakage): a bias with temperature-stable currents and cascoded or pmos copies is the fix,
  not done here.
- **A simulator race.** With the trapezoidal rule one 7.6 ns step flipped the SR latch and the
  toggle flip-flop into their other states (a doubled or missed CLK50 edge) in about one
  deck in five at some corners. Every bench now integrates with Gear (1.2x the CPU), and the
  phases have a 20 ns gap the solver must step through (also margin against skew).
- **VCM at cold.** With a 8 nA divider, leakage at its taps moved f by +2.2 % at ss, 0 C and
  start-up took 4 to 7 periods; the divider stays at 20 nA and VCM's decoupling is a
  capacitive divider of its ratio (VCM follows VDD at once): start-up 0.46 .. 0.48 periods at
  the extreme parts.
- **Jitter.** The first bench sized one op-amp source at the PHI1 operating point and
  measured 22 ns. The op-amp now has a source per phase; the PHI2 one is sized from `.noise`
  at X with C2 joined (what C2 keeps when PHI2 ends) and checked statically (transient
  148 uV against `.noise` 146 uV at X). `make jitter`: 17.7 ns rms period jitter, mean of
  four seeds of 24 periods (13.1 .. 22.1 ns per seed); each source alone gives 10.4 (op-amp,
  PHI1), 6.6 (op-amp, PHI2) and 13.1 ns (comparator), which add in quadrature to 18.0 ns.
- **Supply sensitivity under mismatch.** At typical 0.08 %/V; over 40 parts the mean is
  0.33 %/V, sigma 0.27, and one part reaches 1.02 %/V (97.5 % yield; `make mc500` measures
  500 parts: `docs/mc500.md`). This was first read as op-amp offset: VCM is a fixed fraction
  k of VDD, so an offset Vos gives Vos/(k(1-k)VDD^2), 0.29 %/V per mV (hand 3-sigma: 0.94 %/V).
  The diagnostic `make supply-terms` (`docs/supply-terms.md`) shows more: the typical
  0.08 %/V is the small difference of large terms. Over PHI1 tail currents of 40, 60 and
  80 nA the sensitivity is -0.08, -1.12 and -1.57 %/V, which S = -3.06 + 119/I_tail[nA] %/V
  fits: the ramp term (X sits Cc*Iref/(C1*gm1) above VCM, R_ramp = 3.5 % of R) shrinks as the
  tail, a bias mirror whose drain sits at VCM - VGS, draws more current at a higher VDD.
  Replacing parts by ideal sources in the bench's copy of the netlist gives each part's
  share: the bias generator (its current rises with VDD) +1.26 %/V, the VCM/VTH divider
  -1.37 %/V (VCM is kicked by the op-amp's bias change at PHI2 and recovers through diodes
  at VSG = VDD/5 in weak inversion, whose current changes severalfold over 1.08 .. 1.32 V;
  VCM decoupling 0.25 / 1 / 4 pF: -1.47 / -0.08 / +0.75 %/V), the PHI1 tail's drain-voltage
  dependence +1.45 %/V, and with all three ideal -1.54 %/V remain, a fourth term not yet
  found. A few % of tail mismatch moves the ramp term by tenths of %/V: that,
  more than the offset, is the spread. An op-amp chopper (the pair's inputs and the mirror's
  sides swapped on alternate core periods) was built and measured with the supply bench in
  this milestone and not kept: it removed the offset's share, but eight chopped parts still
  spread over -0.18 .. +1.27 %/V (the variant is not on `main`). The limit stays; the design
  must make each term small rather than the sum: a bias current and a PHI1 tail that do not
  move with VDD (cascodes), a bias change at PHI2 that does not kick VCM (or a VCM that is
  not a weak-inversion diode stack), the fourth term found, then the sizing again. Not done in this
  milestone.
- **Supply sensitivity outside the row's conditions** (27 C): at ss, 0 C the frequency
  rises 1.5 % from 1.2 to 1.08 V (-5.9 %/V over the static points), fs, 0 C -2.1 %/V,
  fs, 85 C -1.4 %/V; at 27 C every MOS corner is within -0.77 .. +0.27 %/V. The cold, slow
  corners are where the divider's diodes carry least current (the VCM term above).

Times on this machine (8 vCPUs; `nproc` 8, the machine notes say the kind has 2 cores, and
two runs side by side slowed each other by up to 1.5x, so the vCPUs share the host):

| job | time measured |
|---|---|
| `.ci/run` (clean clone, empty HOME, `taskset -c 0,1`), at 02d58df | **52.9 min** (pytest 12.8 min, spec check 39.2 min: 10 extreme parts with start-up, the cold-slow part runs 5, 10 and 20 periods before it settles; 4 Monte Carlo parts; jitter with its two sources alone); 94 min of CPU. Issue 15's target of 30 min is not reached (unmet list) |
| the same at 7248b01 (before the settled windows; other runs on the other 6 cores) | 32.5 min (pytest 11.5 min, spec 19 min) |
| `make spec` alone (typical reused from the tests; 10 extreme parts with start-up, 4 Monte Carlo parts, jitter with its sources alone) | 17.1 min on 6 cores, 39.2 min on 2 (in the CI run above) |
| `make corners` (78 parts, each trimmed, start-up at 11) | 24.6 min on 6 cores (`taskset -c 2-7`) |
| `make mc` (40 parts: steady, picked code, supply steps) | 18.3 min on 6 cores |
| `make mc500` | **not run to the end** (about 1500 simulations of 45-55 CPU s: about 2.6 h on 8 cores); on the unmet list as a target. It resumes from `build/mc/sims.jsonl` |
| `make pex` | 1.3 min on 8 cores (three extractions of about 25 s, nine simulations) |
| `make bench-speed` | 2.2 min on 8 cores |
| `make drc` / `make lvs` | 17 s and 12 s of DRC per cell, 3-4 s of LVS |
| `make jitter` (11 transients) | 34 min (8 cores), before issue 15 (its decks keep reltol 1e-4) |
| `make supply-terms` (15 supply-step simulations) | 18.3 min on 2 cores, before issue 15 |
| `make gmid`, `make mirror` | about 1 s of ngspice each |
