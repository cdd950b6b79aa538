# relosc — 20 kHz single-opamp relaxation oscillator with constant charge subtraction

An always-on clock for sensor front-ends on IHP SG13G2 (1.2 V): a 50 % duty clock
(CLK50, choppers and SAR) and a 1 µs / 2 % pulse (PULSE, switched-resistor bias),
built from sg13_lv_nmos/pmos, rppd and cap_cmim. The request is `../shared/brief.md`;
the principle is the biofuel-cell analog front-end paper ("From Battery Enabled to Natural
Harvesting: Enzymatic BioFuel Cell Assisted Integrated Analog Front-End in 130nm CMOS for
Long-Term Monitoring"), section IV.C, "On-Chip Nanowatt Relaxation Oscillator Using
Single-Opamp Constant Charge Subtraction".

## Set-up on a fresh machine

Needs Python 3.11 as `python3`, ngspice, klayout and the kit in `$PDK_ROOT/ihp-sg13g2`
(default `PDK_ROOT=/opt/pdk`). Each command creates `.venv` from `requirements.txt` first.

```
make signoff     # main job: sizing, hand analysis, netlists, benches, faults, plot, tests
make test        # the tests; .ci/run runs exactly this
```

## Where things are

| what | where |
|---|---|
| spec table: the brief's limits, each row's conditions as data (`[row.where]`), what the check runs (`[checker]`), what the brief asks to be built (`[[deliverable]]`) | `spec/relosc.toml`, loader `relosc/spec.py` |
| the unmet list: every row not met at a part the check runs, every deliverable not built | `spec/unmet.toml`, check `relosc/unmet.py` (`make unmet`), analysis and attempts per row `docs/unmet/<row>.md` |
| confidence bounds (rms jitter, Monte Carlo yield) | `relosc/confidence.py` |
| architecture, block diagram | `docs/architecture.md` |
| hand analysis (generated: `make hand`) | `docs/hand-analysis.md`, from `relosc/hand.py` |
| hand-analysis functions | `relosc/analysis.py` (`t_settle_s`, `period_s`, jitter, drift, power, area, trim) |
| sizes: the one source of truth | `relosc/sizing.py` (`Design`, `derive`, `size_gm_id`) |
| gm/ID table of the kit (`make gmid`) | `relosc/data/gmid_sg13_lv.csv`, bench `relosc/char/gmid_bench.py`, lookup `relosc/gmid.py` |
| mirror table: copy/diode current versus drain voltage (`make mirror`) | `relosc/data/mirror_sg13_lv.csv`, bench `relosc/char/mirror_bench.py`, lookup `relosc/mirror.py` |
| generators (Hdl21) of every sub-block | `relosc/blocks/`: `opamp.py`, `comparator.py`, `bias.py` (bias, divider), `core.py` (R, C1, C2, trim, switches), `oneshot.py`, `logic.py` (gates, latch, phases, toggle, outputs), `top.py` (`relosc`, SPICE/CDL writers) |
| netlists (`make netlist`) | `build/netlist/<design>/relosc.{spice,cdl}` |
| benches | `relosc/benches/`: `steady.py` (period per code, duty, pulse, power, from a settled window, held to the deck's own `meas` statements; the reference deck of before issue 15), `supply.py`, `startup.py` (start-up, read from the steady bench's own power-up run), `settling.py`, `run.py` (parallel runner), `report.py` (spec check, hand versus measured), `plot.py` |
| hand versus measured (generated: `make hvm`) | `docs/hand-vs-measured.md` |
| ngspice through spicelib | `relosc/sim.py` (an aborted analysis is a failure even with exit 0) |
| layout generators (KLayout Python, the kit's SG13_dev PCells through the pip `klayout` module), one per cell, sizes from `relosc.sizing` | `relosc/layout/`: `common.py` (PCells, layers, vias, tap ring), `opamp.py` (op-amp in its guard ring), `rref.py` (R: rppd serpentine with dummies) |
| sign-off: DRC (kit's full deck), LVS (kit's deck, verdict from its log), pin check, guard-ring check, the flow per cell, parasitic extraction (kpex) | `relosc/signoff/`: `drc.py`, `lvs.py`, `pins.py`, `rings.py`, `flow.py`, `pex.py`; short logs `docs/signoff/<cell>-{drc,lvs,ring}.txt` |
| post-extraction benches (op-amp settling and operating point, R) beside the schematic | `relosc/benches/post_pex.py` (with `opamp_dc.py`, `rref_dc.py`, `settling.py`), table `docs/signoff/pex.md` |
| set-up checks | `relosc/env.py` (`make check`) |

## Make targets

| target | does |
|---|---|
| `make check` | names any missing tool, `PDK_ROOT` or kit file |
| `make gmid` | re-runs the gm/ID characterisation (nmos/pmos, L = 0.13..4 µm, 0/27/85 °C) |
| `make hand` | sizing printout and `docs/hand-analysis.md` |
| `make mirror` | re-runs the current-mirror characterisation |
| `make netlist` | SPICE + CDL of the design |
| `make sim` | short benches at typical, spec check printed, `docs/hand-vs-measured.md` |
| `make sim-long` | the same, long form (16 codes, 8 periods per window, trim steps checked) |
| `make faults` | `pytest tests/test_faults.py`: every planted fault of `tests/faults/` (see "Planted faults") applied to a copy of the tree under `build/faults/<fault>/tree` and caught by its gate; the 6 spec-fault simulations run in the background, each bench a subprocess of its own, beside the DRC, LVS, ring-check and extraction runs (15 tests, 5.1 min on this 8-vCPU machine while another characterization loaded it, load about 9; the simulations ended behind the foreground runs); and the check that no fault switch is left in `relosc/` |
| `make plot` | one steady period as `build/plot/period.png` |
| `make jitter` | period jitter: noise sources sized from `.noise` (op-amp in PHI1, op-amp in PHI2, ramp comparator), static checks, 4 seeds x 24 periods and each source alone -> `docs/jitter.md` |
| `make corners` | reduced MOS/RES/CAP x T x VDD cross (the reduction is argued in `relosc/benches/corners.py`), the power row's corners at 1.2 V, each part trimmed as on a tester, temperature sweep -40 .. 125 C: `docs/corners.md` (`--report` re-renders it from `build/corners/corners.json`) |
| `make temp` | the temperature sweep alone |
| `make mc` | 40 fixed-seed Monte Carlo parts (MOS, rppd and cmim mismatch), each trimmed and with its supply steps: `docs/mc.md`, histograms in `build/mc/` |
| `make mc500` | the same with 500 parts: `docs/mc500.md`. Every finished simulation is kept in `build/mc/sims.jsonl` (keyed by the netlist and bench sources), so an interrupted run resumes where it stopped; `--report` re-renders a report from `build/mc/mc-<runs>.json` |
| `make supply-terms` | diagnostic: supply sensitivity against the PHI1 tail current and VCM's decoupling (design variants, typical and two Monte Carlo parts), and each part's share (bias generator, divider, PHI1 tail replaced by ideal sources in the bench's netlist copy) -> `docs/supply-terms.md` |
| `make corners-full` | every row's whole population from `spec/relosc.toml` (5 MOS x 3 RES x 3 CAP x 0/27/85 C x 1.08/1.2/1.32 V = 405 parts, each trimmed): `docs/corners-full.md`. Not run yet; at about 70 s of one core per simulation and two simulations a part, about 2 h on 8 cores |
| `make spec` | the specification check, then the unmet list. What it simulates is `spec/relosc.toml`'s `[checker]`: typical (the short benches), 10 extreme parts (each at the mid code, with its start-up from that run's own power-up, then at the code a tester picks, simulated from the length the mid-code run needed to settle), drift at 0 and 85 C, 4 Monte Carlo parts (seeds 1, 2, 3, 6; `make mc` runs 40), jitter (short form: 1 seed x 16 periods with the PHI2 term from `.noise` at X, unless `make jitter` measured this netlist). Each row is judged on every measured part of its population, the jitter row at the upper 95 % bound of its estimate; Monte Carlo yields with their 95 % interval; `build/spec_report.json` |
| `make unmet` | prints the unmet list (`spec/unmet.toml`) beside the last spec report; fails on a row failing at a part the list does not hold (a regression), and on an entry that now passes or is built (a stale list) |
| `make layout` | GDS and LVS netlist (CDL, dummies included) of each cell laid out so far: `build/layout/<cell>.{gds,cdl}`, area printed |
| `make drc` | the kit's full DRC deck (`run_drc.py`, `--no_density`: cells are not a finished tile) on each cell, one after another, judged only on a complete run (see "Sign-off gates"); `docs/signoff/<cell>-drc.txt`, written also when the run fails, with the reason |
| `make lvs` | the kit's LVS (`run_lvs.py`, strict port mode, verdict from its log) with the pin, port-order and finger checks; `docs/signoff/<cell>-lvs.txt`, written also when the run fails |
| `make ringcheck` | the op-amp's guard ring read from its GDS: a closed p+ ring with Metal1 all along, labelled vss, every MOS gate in one of its windows, each side and tap bar contacted at the kit's 0.36 um pitch to within 1.04 um of its ends (`relosc/signoff/rings.py`); `docs/signoff/opamp-ring.txt` |
| `make pex` | makes `.venv-pex` (Python 3.12, `requirements-pex.txt`: klayout-pex) once, extracts the op-amp and R (kpex 2.5D, R and C, MIM kept as devices, 2 threads, TICER at 1 ps) into `build/pex/`, and runs the post-extraction benches beside the schematic ones: PHI2 settling with the extracted op-amp, its PHI1 input error at the ramp's ends, R. `docs/signoff/pex.md`; about 1.5 min. (`python -m relosc.benches.post_pex --settling`: the op-amp's extraction and settling alone, as `tests/faults/o1_route.patch` is checked) |
| `make bench-speed` | a benchmark, not a test: CPU s of ngspice per simulated CLK50 period of the steady, supply-step and start-up benches beside the reference decks of before issue 15, run side by side; `docs/speed.md` with each deck's figures and what was tried; about 2.5 min on 8 cores |
| `make test` | pytest (analysis, tables, netlists, short benches at typical, the planted faults of `tests/faults/` on copies of the tree, static noise checks, Monte Carlo seeds, every gate just past its limits, the spec file against what the check runs), then the specification check, then `make unmet`, last, whatever failed before it |
| `make signoff` | everything that exists so far |

Later milestones add `layout`, `drc`, `lvs`, `pex`, `datasheet`.

## Sign-off gates: what each compares, with what tolerance, and what it does not

Each gate has tests that move its input just past its limit and that remove or garble its
input (`tests/test_drc_gate.py`, `test_lvs_gate.py`, `test_rings.py`, `test_pex.py`,
`test_signoff_logs.py`); a gate that cannot run is a failure with its reason, never a pass.

| gate | compares | tolerance | a failed run is |
|---|---|---|---|
| DRC (`relosc/signoff/drc.py`) | every rule of the kit's two decks, `main` (the rule tables) and `sg13g2_maximal` (about 270 more rules), no density (a cell is not a finished tile) | 0 violations | the cell missing, unreadable or without shapes; a deck not started or its KLayout log not ending "completed in"; a traceback, exception or "Error parsing" in the run; an exit code that disagrees with the verdict line or with the report; no merged `<gds>_<top>_full.lyrdb`, one that does not parse, or one that lacks a category of a rule the main deck ran (but MIM.gR and Seal.l, which the kit writes only in a condition) or a maximal rule's printed count |
| LVS (`relosc/signoff/lvs.py`, kit deck `run_lvs.py`) | the netlists after the deck combines parallel fingers and series rppd segments: MOS W, L, m; rppd w, l (a series chain by its summed length), ps, b, m; cmim area and perimeter; top-level labels in strict port mode (the deck's default; `--ignore_top_ports_mismatch` is never passed and a log without "strict port mode" is a failed run) | KLayout's default relative 1e-6 (the deck sets none): a size x (1 +- 5e-7) matches, x (1 +- 2e-6) fails, tested for a MOS W and L, the rppd chain's w and summed l, a cmim side | no GDS, CDL or `.SUBCKT`, an unreadable GDS, no verdict or two in the deck's log |
| fingers (`lvs.fingers`) | each matched MOS: the layout's gate count (the device and those combined into it, from the `.lvsdb`) against the summed `ng` of the CDL devices the deck combines into its twin | exact | no matched MOS pair while the CDL has MOS |
| port order (`lvs.port_order`) | the CDL's `.subckt` line against the cell's interface (the block generator's port list, which a parent instantiates by position) | exact order | no `.SUBCKT` |
| pins (`relosc/signoff/pins.py`) | the names of the extracted top cell's ports against the interface: none missing, none extra | exact set | no extracted netlist or no subcircuit in it (an empty layout) |
| guard ring (`relosc/signoff/rings.py`) | a closed p+ ring (Activ under pSD) with Metal1 all along and a `vss` label, every MOS gate in one of its windows; contacts per side and per tap bar | neighbouring contacts at most 0.36 um (+1 nm) apart; the contacted run within 1.04 um of each end of a piece | a missing, empty or unreadable GDS, no such cell |
| extraction (`relosc/signoff/pex.py`) | kpex's netlist holds `.SUBCKT <cell>` with every interface port (and nothing else but kpex's `sub!`), at least one kit device instance, and its `.ENDS` | exact | kpex exit non-zero or any of these missing |

Not compared by any gate: the MOS source/drain junction areas and perimeters (AS, AD, PS, PD).
The schematic netlist gives none (the kit's model estimates them from w and ng), so LVS has
nothing to hold the drawn ones against; only the post-extraction benches use the drawn values.
It is on the unmet list (`lvs_mos_junctions`). Resistance and capacitance values are not compared
as such: they follow from the compared w, l and area, perimeter.

## Planted faults

Each is a deliberate test bug in `tests/faults/`, never a switch in the product: `relosc/`
has no parameter, design, keyword or constant for any of them (`tests/test_faults.py` greps
it for the old names). A source fault is a unified diff (`<name>.patch`, applied with
`patch -p1 --forward --batch` to a copy of `relosc/` and `spec/` under
`build/faults/<name>/tree`; a patch that does not apply cleanly, with fuzz or reversed, fails
naming the fault); a view fault is a script whose `apply(path)` edits a copy of a generated
view. The flow then runs on the copy in a subprocess (cwd and `PYTHONPATH` the copy), and the
gate must fail; the same flow on the unchanged tree passes in `tests/test_layout.py`,
`tests/test_pex.py` and the CI sample's typical benches. `tests/faultlib.py` is the harness;
`make faults` runs them. Measured on 2026-12-17 (tt, 27 C, 1.2 V):

| fault | breaks | gate (flow on the copy) | measured | limit |
|---|---|---|---|---|
| `c2_half.patch` | C2's units and trim units at half capacitance (`relosc/sizing.py`) | spec check: `run --benches fixed_code7` | f_untrimmed +97.4 % (39.48 kHz); best trim code in the trim model still far off | -3 .. +3 %; trimmed +-1 % |
| `phi2_quarter.patch` | the op-amp's PHI2 bias devices mt2, ms2 at a quarter width (`relosc/sizing.py`) | `t_settle`, `supply_freqs`, `fixed_code7`, `static_vdd1.08`, `static_vdd1.32` benches | PHI2 settling never within 1e-3 (inf); supply sensitivity -6.82 %/V (static points -6.82 %/V) | 0.8 us; 1 %/V |
| `poly_spacing.patch` | a GatPoly stub 0.17 um below the op-amp's first gate bar | DRC, full deck | {Gat.b: 1}; the same at 0.18 um: 0 | exactly one Gat.b; clean at 0.18 |
| `ring_deleted.patch` | the op-amp's substrate guard ring not drawn (a Metal1 strip where its right side was; LVS still matches) | `rings.check` | "no closed p+ ring" | a closed ring |
| `rppd_open.patch` | R's serpentine with the Metal1 joint 10 left out | LVS | no match | match |
| `o1_out_short.patch` | a Metal3 bridge between the o1 and out verticals | LVS | no match | match |
| `o1_route.patch` | o1's route 800 um long, 10 um wide between vss plates (1.160 pF on o1; LVS still matches) | `post_pex --settling`: the copy's GDS and CDL extracted | PHI2 settling 0.937 us | 0.8 us |
| `lvs_w_past.py` | Mmin1's w in the op-amp CDL x (1 + 2e-6) | LVS | no match | relative 1e-6 |
| `lvs_ports_swapped.py` | inp and inm swapped in the op-amp CDL's `.SUBCKT` line | LVS port order (the deck itself matches) | port order FAIL | exact order |

## Packages

Python 3.11 venv of its own with hdl21 7.0.0, ihp-hdl21 7.0.0, spicelib 1.6.4, numpy,
scipy, pytest, matplotlib (pinned in `requirements.txt`); all are served by PyPI as
named in the brief. The spec table is TOML, read by the standard library.

## Status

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

**Specification honesty (issue 12).** `spec/relosc.toml` holds the brief's limits over the
brief's populations again: the untrimmed frequency over every MOS x RES x CAP corner, 0..85 C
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
holds every cell, view, gate and planted fault of the brief not built yet; `make unmet` prints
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
