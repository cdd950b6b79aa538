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
| benches | `relosc/benches/`: `steady.py` (period per code, duty, pulse, power, from a settled window, held to the deck's own `meas` statements; the reference deck of before issue 15), `supply.py`, `power.py` (VDD current by branch, on a flattened copy of the netlist), `startup.py` (start-up, read from the steady bench's own power-up run), `settling.py`, `run.py` (parallel runner), `report.py` (spec check, hand versus measured), `plot.py` |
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
| `make power` | power breakdown: the steady bench (mid code, its settled window) on a copy of the netlist, flattened, with a 0 V source in each VDD branch (`BRANCHES` in `relosc/benches/power.py`; a VDD-connected device in no branch is an error naming it), at typical and at the power row's worst part in `docs/reports/spec-full.json` (mos_ff/res_bcs/cap_bcs 85 C 1.2 V today; again at the code the report picked there, for its figure): each branch's current and power, its PHI1 and PHI2 shares, growth hot/typ, the branches held to the VDD source within 0.5 % -> `docs/power.md`; 1.1 .. 1.5 min in three runs (its three simulations side by side on 6 cores) |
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

