# relosc — 20 kHz single-opamp relaxation oscillator with constant charge subtraction

An always-on clock for sensor front-ends on IHP SG13G2 (1.2 V): a 50 % duty clock
(CLK50, choppers and SAR) and a 1 µs / 2 % pulse (PULSE, switched-resistor bias),
built from sg13_lv_nmos/pmos, rppd and cap_cmim. The request is the platform group's
(2026-12-16), kept beside the project, not in it. The principle is the biofuel-cell analog
front-end paper ("From Battery Enabled to Natural Harvesting: Enzymatic BioFuel Cell
Assisted Integrated Analog Front-End in 130nm CMOS for Long-Term Monitoring"), section
IV.C, "On-Chip Nanowatt Relaxation Oscillator Using Single-Opamp Constant Charge
Subtraction". Pins: VDD, VSS, TRIM[3:0] (7 = nominal), CLK50, PULSE
(`docs/architecture.md`).

## Set-up on a fresh machine

Needs Python 3.11 as `python3`, pyenv's Python 3.12 (for klayout-pex), ngspice, KLayout
with `$PYTHON_EXE`, GNU patch, and the kit in `$PDK_ROOT/ihp-sg13g2` (default
`PDK_ROOT=/opt/pdk`); `make check` names whatever is missing. Each command makes `.venv`
(`requirements.txt`) and `.venv-pex` (`requirements-pex.txt`) first.

```
make signoff     # main job: every view, every sign-off step, the CI sample held to the full reports
make test        # the tests, then the specification check and the unmet list; .ci/run runs this
```

## What CI costs (measured)

`.ci/run` on a clean clone of 25be438 (`git clone`, `HOME=$(mktemp -d)`, `taskset -c 0,1
bash .ci/run`, this 8-vCPU host with other work on the 6 other cores): **green in 23.3 min**
(23 min 16 s wall; 44.1 min user + 0.7 min sys CPU), 450 tests passed. `make test` prints each
step's time (bash `time`, children included) and writes every test's in
`build/pytest-junit.xml`; the sample's tasks record theirs in `build/sample/sample.json`.

| step | wall | CPU (user + sys) |
|---|---|---|
| apt, `.venv` and `.venv-pex` (pip, empty cache), `make check` | 1.1 min | (not timed separately) |
| pytest (the CI sample and the fault benches in the background) | 22.1 min | 43.1 + 0.6 min |
| specification check (reads the sample the tests measured) | 2.9 s | 2.7 s |
| unmet list | 1.5 s | 1.5 s |

The 15 slowest tests (wall, on 2 cores shared with the background sample and fault benches):

| s | test |
|---|---|
| 221.9 | setup `test_benches.py::test_every_short_bench_measures` (waits for the CI sample) |
| 164.3 | `test_faults.py::test_poly_spacing_is_exactly_one_gat_b_and_clean_at_the_rule` (two DRC runs of the op-amp) |
| 115.3 | `test_faults.py::test_o1_route_fails_post_extraction_settling` |
| 109.9 | setup `test_pex.py::test_post_extraction_gate[t_settle_pex]` |
| 92.6 | `test_power.py::test_typical_branches_add_up_to_the_steady_power` |
| 62.9 | setup `test_layout.py::test_opamp_signs_off` |
| 50.6 | `test_drc_gate.py::test_a_damaged_deck_run_is_a_failed_run[sg13g2_maximal.drc-cut]` |
| 48.5 | `test_drc_gate.py::test_a_damaged_deck_run_is_a_failed_run[sg13g2_maximal.drc-exit]` |
| 48.3 | setup `test_drc_gate.py::test_a_complete_run_with_violations_is_judged` |
| 46.3 | setup `test_layout.py::test_rref_signs_off` |
| 45.4 | `test_jitter.py::test_static_check_phi2_opamp_source_reproduces_noise_at_x` |
| 29.2 | `test_drc_gate.py::test_a_damaged_deck_run_is_a_failed_run[ihp-sg13g2.drc-exit]` |
| 23.4 | setup `test_jitter.py::test_static_check_with_a_trnoise_source_reproduces_noise` |
| 21.8 | `test_lvs_gate.py::test_every_size_just_inside_the_tolerance_matches[1]` |
| 20.4 | `test_lvs_gate.py::test_every_size_just_inside_the_tolerance_matches[-1]` |

The CI sample, CPU of each task (its worker and ngspice), 25.8 min in all: jitter short form
6.3, typical's supply steps 2.1, each Monte Carlo part's supply steps 2.1 and 1.9 and its
trimmed power-up 2.1 and 2.0, the fast hot part 1.9, typical trimmed 1.7, the half-step check
1.5, the slow hot part 1.5, the reference decks 1.2 and 1.0, the jitter static check 0.4,
PHI2 settling 0.1. The run before (6befdcd's design of CI) took 67.2 min; ngspice's OpenMP
threads (one per core unless a deck says `num_threads=1`) spinning against each other on 2
cores had made a 5 s static check take 186 s; every run is now one thread
(`OMP_NUM_THREADS=1`, `relosc/sim.py`). About 6.7 of CI's 30 minutes are left for the
extracted block's benches.

Long jobs, out of CI (times measured on this 8-vCPU host): `make spec-full` 9.8 min on 5 cores
shared with other work (e98b660; 22 min on b1faa3a's design),
`make jitter` 27 min on 6 cores shared with other work (dc0f153; 45 min on 735e0a1), `make power` 1.1 .. 1.5 min, `make pex` about 1.5 min,
`make faults` 5.1 min, `make bench-speed` about 2.5 min, `make corners` 33 min on 5 cores
shared with other work (e98b660; 78 parts; 59 min on f1a4b7f's design), `make mc` 27 min on 5
cores shared with other work (e98b660; 80 simulations), `make supply-terms` 25.5 min on one
core (c08c93d).

## Status

Made by `make spec` on dc0f153 (the issue-27 netlist 2934efa, with the reports
below): every row judged over the checker's population from `docs/reports/spec-full.json`
(`make spec-full` on e98b660, netlist 2934efa), the CI sample reproducing it, and the jitter row
from `docs/reports/jitter.json` (`make jitter` on dc0f153, the same netlist; the sample repeats its
short form). Limits are the specification's (`spec/relosc.toml`).

| row | limit | typical | worst (part) | verdict |
|---|---|---|---|---|
| frequency after the 4-bit trim | -1 .. 1 % | -0.40 | 9.12 (mos_ff/res_bcs/cap_bcs 27 C 1.2 V) | FAIL at 2 of 7 parts |
| frequency untrimmed | -3 .. 3 % | -0.40 | 23.6 (mos_ff/res_bcs/cap_bcs 0 C 1.32 V) | FAIL at 7 of 15 parts |
| temperature drift 0 .. 85 C | -1.5 .. 1.5 % | -0.77 | -1.10 (mos_ss/res_wcs/cap_wcs) | pass |
| supply sensitivity | <= 1 %/V | 0.133 | 0.661 (Monte Carlo seed 6) | pass (`make mc`: 39 of 40 parts, 1.002 at seed 29) |
| duty of CLK50 | 48 .. 52 % | 50.0 | 50.0 | pass |
| PULSE width | 0.8 .. 1.2 us | 1.021 | 1.151 (mos_ss/res_wcs/cap_wcs 27 C 1.2 V) | pass |
| power | <= 1.5 uW | 0.929 | 1.83 (mos_ff/res_bcs/cap_bcs 85 C 1.2 V) | FAIL at 1 of 10 parts |
| rms period jitter (upper 95 % bound) | <= 20 ns | 20.68 (estimate 18.2) | 20.68 | FAIL |
| start-up | <= 5 periods | 0.50 | 3.36 (mos_ss/res_typ/cap_typ 0 C 1.08 V) | pass |
| area | <= 0.04 mm2 | | | not measured (needs the whole layout) |

Views: the op-amp (redrawn for issue 27's cascoded current sources: 7831 um2) and R are laid
out, DRC-clean (both decks), LVS-matched in strict port mode, the op-amp's guard ring checked,
both extracted and their post-extraction benches passing (`docs/signoff/`; the extracted op-amp
settles in 0.655 us against the schematic's 0.572 us, limit 0.8 us). The other cells and the top
are not drawn. Characterization (not judged by the checker; its misses are listed), on this
netlist: `make corners` on e98b660 (`docs/reports/corners.json`, `docs/corners.md`, 78 parts)
finds the rows as the check does (power 0.79 .. 1.83 uW at 1.2 V); `make mc` on e98b660
(`docs/reports/mc-40.json`, `docs/mc.md`, 40 parts): supply sensitivity |S| mean 0.34, sigma
0.26 %/V, 39 of 40 parts within 1 %/V (seed 29 at 1.002 %/V), power 0.86 .. 1.11 uW. The unmet
list (`make unmet`) holds 34 row entries (22 of them at parts of `make corners` and `make mc`
the checker does not run), 18 items not built and 3 targets of issue 27 not reached (power 1.3
uW at every corner, each supply term within 0.3 %/V, every Monte Carlo part within 0.7 %/V); why
each row is not met and what was tried is in `docs/unmet/<row>.md`. No release while it holds
them.

## Specification, full reports and the CI sample

`spec/relosc.toml` holds one row per line of the request's table, each with the
specification's limit (the request's figure printed beside it, labelled as the request's),
the population it holds over as data (`[row.where]`: MOS/RES/CAP sections, temperature and
supply ranges, trim code, Monte Carlo), and `[checker]`: the checker's population (typical,
10 extreme parts, 4 Monte Carlo seeds, the drift points, jitter) and the CI sample inside it.

- **Full reports** (`docs/reports/*.json`, committed, each keyed by the SHA-1 of the netlist it
  measured, with its command, commit and date; `relosc/reports.py`): `make spec-full` (the
  whole checker population), `make jitter` (4 seeds x 24 periods with each source alone and
  the static checks), `make corners`, `make mc`; `make characterize` runs all four. Rows are
  judged over the checker population from `spec-full` and `jitter`; `corners` and `mc` are
  characterization: not judged by the checker, but every figure they hold outside its row's
  limit at a part of the row's population must be on the unmet list (`make unmet`,
  `relosc.unmet.characterization_fails`), as long as the report measured this netlist.
- **One power-up per part**: each part runs from the VDD ramp at the mid trim code until its
  window has settled; the transient then stops, the deck picks the tester's code from that
  window's period (in ngspice's control language, `relosc.benches.steady.pick_deck`), steps
  the trim inputs and resumes until settled again. A run starts at the length the report
  recorded for that part, the longest first (`tests/test_reports.py` holds this to the two
  power-ups it replaced, at typical and four sample parts).
- **The CI sample** (`relosc/benches/sample.py`, one process pool started in the background as
  soon as pytest has collected, shared by the tests and the spec check): typical's short
  benches, the extreme parts `sample_parts` (mos_ff/res_bcs/cap_bcs 85 C 1.2 V: power and the
  shortest pulse; mos_ss/res_wcs/cap_wcs 85 C 1.08 V: the longest pulse, the lowest untrimmed
  frequency), the Monte Carlo seeds `sample_mc_seeds` (3, 6: nearest the supply row), the
  jitter short form (1 seed x 16 periods) and the reference decks. Each figure is held to the
  spec's limits and to the full report's figure for the same part: frequency 0.01 %-points,
  duty 0.05 %-points, pulse and power 0.5 %, start-up 0.05 periods, supply sensitivity
  0.02 %/V, trim code exact; jitter: the short form `make jitter` ran and stored (same seed,
  periods and deck) repeated within 1 % (pooled rms and PHI2 term; whether one 16-period
  draw's 95 % interval holds the full estimate is printed in docs/jitter.md as a score, not
  judged: a single draw falls outside it one time in twenty), and the report's static checks (each noise source's transient against `.noise`,
  recomputed, within 20 %) passing, the comparator's repeated by the sample (trrandom, seed 1)
  within 1 %. A current report the sample does not reproduce fails CI naming the part and the
  figure. A report of another netlist (or none) leaves its parts "not measured on this
  design": `make unmet` prints them with the command that re-measures them, CI does not fail
  on them, and no release is cut while they stand.
- **Nothing is trusted**: a planned part or figure that is missing, NaN or not a number fails
  by name; `make unmet` recomputes every verdict from the values and the spec's limits
  (never a `passes` flag), requires every row with the planned parts of its population, and
  counts a spec report of another netlist as no measurement.

## Where things are

| what | where |
|---|---|
| specification: each row's limit (the request's figure beside it) and population as data (`[row.where]`), the checker's population and CI's sample (`[checker]`), what the request asks to be built (`[[deliverable]]`) | `spec/relosc.toml`, loader `relosc/spec.py` |
| the unmet list: every row not met at a part of its population, every deliverable not built, every target not reached | `spec/unmet.toml`, check `relosc/unmet.py` (`make unmet`), analysis and attempts per row `docs/unmet/<row>.md` |
| full reports (keyed by netlist, command, commit) and the CI sample | `docs/reports/*.json` (`relosc/reports.py`), `relosc/benches/spec_check.py`, `relosc/benches/sample.py` |
| project history (milestones 1a to 2, issues 12-15) | `docs/history.md` |
| confidence bounds (rms jitter, Monte Carlo yield) | `relosc/confidence.py` |
| architecture, block diagram | `docs/architecture.md` |
| hand analysis (generated: `make hand`) | `docs/hand-analysis.md`, from `relosc/hand.py` |
| hand-analysis functions | `relosc/analysis.py` (`t_settle_s`, `period_s`, jitter, drift, power, area, trim) |
| sizes: the one source of truth | `relosc/sizing.py` (`Design`, `derive`, `size_gm_id`) |
| gm/ID table of the kit (`make gmid`) | `relosc/data/gmid_sg13_lv.csv`, bench `relosc/char/gmid_bench.py`, lookup `relosc/gmid.py` |
| mirror table: copy/diode current versus drain voltage (`make mirror`) | `relosc/data/mirror_sg13_lv.csv`, bench `relosc/char/mirror_bench.py`, lookup `relosc/mirror.py` |
| generators (Hdl21) of every sub-block | `relosc/blocks/`: `opamp.py`, `comparator.py`, `bias.py` (bias, divider), `core.py` (R, C1, C2, trim, switches), `oneshot.py`, `logic.py` (gates, latch, phases, toggle, outputs), `top.py` (`relosc`, SPICE/CDL writers) |
| netlists (`make netlist`) | `build/netlist/<design>/relosc.{spice,cdl}` |
| benches | `relosc/benches/`: `steady.py` (the part trimmed in one power-up; period, duty, pulse, power from settled windows, held to the deck's own `meas` statements; the reference deck of before issue 15), `supply.py`, `power.py` (VDD current by branch, on a flattened copy of the netlist: `make power`), `startup.py` (start-up, read from the steady bench's own power-up run), `settling.py`, `run.py` (typical's benches), `sweep.py` (parts in a pool), `pool.py`, `sample.py` (the CI sample), `spec_check.py`, `report.py` (hand versus measured), `plot.py` |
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
| `make jitter` | period jitter: noise sources sized from `.noise` (op-amp in PHI1, op-amp in PHI2, ramp comparator), static checks, 4 seeds x 24 periods and each source alone -> `docs/reports/jitter.json` (the row is judged on it) and `docs/jitter.md` (`--report` re-renders it from the report) |
| `make corners` | reduced MOS/RES/CAP x T x VDD cross (the reduction is argued in `relosc/benches/corners.py`), the power row's corners at 1.2 V, each part trimmed as on a tester, temperature sweep -40 .. 125 C: `docs/reports/corners.json`, `docs/corners.md` (`--report` re-renders it from `build/corners/corners.json`) |
| `make temp` | the temperature sweep alone |
| `make mc` | 40 fixed-seed Monte Carlo parts (MOS, rppd and cmim mismatch), each trimmed and with its supply steps: `docs/reports/mc-40.json`, `docs/mc.md`, histograms in `build/mc/` |
| `make mc500` | the same with 500 parts: `docs/mc500.md`. Every finished simulation is kept in `build/mc/sims.jsonl` (keyed by the netlist and bench sources), so an interrupted run resumes where it stopped; `--report` re-renders a report from `build/mc/mc-<runs>.json` |
| `make supply-terms` | diagnostic: supply sensitivity against the PHI1 tail current and VCM's decoupling (design variants, typical and two Monte Carlo parts), and each part's share (bias generator, divider, PHI1 tail replaced by ideal sources in the bench's netlist copy) -> `docs/supply-terms.md` |
| `make two-run` | the two-power-up procedure the one-power-up bench replaced (a power-up at the mid code, the tester's code from its period, a second power-up at that code) on the CI sample's parts: `tests/cases/two_run_figures.json`, keyed by the netlist; the tests hold the sample's one-power-up figures to it and fail when it measured another netlist; about 4 min |
| `make power` | power breakdown: the steady bench (mid code, its settled window) on a copy of the netlist, flattened, with a 0 V source in each VDD branch (`BRANCHES` in `relosc/benches/power.py`; a VDD-connected device in no branch is an error naming it), at typical and at the power row's worst part in `docs/reports/spec-full.json` (mos_ff/res_bcs/cap_bcs 85 C 1.2 V today; again at the code the report picked there, for its figure): each branch's current and power, its PHI1 and PHI2 shares, growth hot/typ, the branches held to the VDD source within 0.5 % -> `docs/power.md`; 1.1 .. 1.5 min in three runs (its three simulations side by side on 6 cores) |
| `make corners-full` | every row's whole population from `spec/relosc.toml` (5 MOS x 3 RES x 3 CAP x 0/27/85 C x 1.08/1.2/1.32 V = 405 parts, each trimmed): `docs/corners-full.md`. Not run yet; at about 70 s of one core per simulation and two simulations a part, about 2 h on 8 cores |
| `make spec` | the specification check (CI's part of it): the sample of `[checker]` re-measured (`relosc.benches.sample`, or its results from the tests' run of the same netlist and benches), held to `docs/reports/spec-full.json` and `jitter.json`, every row judged over the checker population from them, the jitter row at the upper 95 % bound, Monte Carlo yields with their 95 % interval -> `build/spec_report.json`; then `make unmet`. Exit 1 when the sample does not reproduce a current report |
| `make spec-full` | the checker's whole population (10 extreme parts trimmed in one power-up each, 4 Monte Carlo parts with their supply steps, the drift points, typical's short benches) -> `docs/reports/spec-full.json` |
| `make characterize` | `spec-full`, `corners`, `mc`, `jitter`: every full report of this netlist |
| `make unmet` | prints the unmet list (`spec/unmet.toml`) beside the last spec report, and the reports not of this netlist; recomputes every verdict from the report's values and the spec's limits, and fails on a row failing at a part the list does not hold (a regression), on an entry that now passes or is built (a stale list), on a row or planned part missing from the report, and on a report of another netlist |
| `make layout` | GDS and LVS netlist (CDL, dummies included) of each cell laid out so far: `build/layout/<cell>.{gds,cdl}`, area printed |
| `make drc` | the kit's full DRC deck (`run_drc.py`, `--no_density`: cells are not a finished tile) on each cell, one after another, judged only on a complete run (see "Sign-off gates"); `docs/signoff/<cell>-drc.txt`, written also when the run fails, with the reason |
| `make lvs` | the kit's LVS (`run_lvs.py`, strict port mode, verdict from its log) with the pin, port-order and finger checks; `docs/signoff/<cell>-lvs.txt`, written also when the run fails |
| `make ringcheck` | the op-amp's guard ring read from its GDS: a closed p+ ring with Metal1 all along, labelled vss, every MOS gate in one of its windows, each side and tap bar contacted at the kit's 0.36 um pitch to within 1.04 um of its ends (`relosc/signoff/rings.py`); `docs/signoff/opamp-ring.txt` |
| `make pex` | makes `.venv-pex` (Python 3.12, `requirements-pex.txt`: klayout-pex) once, extracts the op-amp and R (kpex 2.5D, R and C, MIM kept as devices, 2 threads, TICER at 1 ps) into `build/pex/`, and runs the post-extraction benches beside the schematic ones: PHI2 settling with the extracted op-amp, its PHI1 input error at the ramp's ends, R. `docs/signoff/pex.md`; about 1.5 min. (`python -m relosc.benches.post_pex --settling`: the op-amp's extraction and settling alone, as `tests/faults/o1_route.patch` is checked) |
| `make bench-speed` | a benchmark, not a test: CPU s of ngspice per simulated CLK50 period of the steady, supply-step and start-up benches beside the reference decks of before issue 15, run side by side; `docs/speed.md` with each deck's figures and what was tried; about 2.5 min on 8 cores |
| `make test` | pytest (the CI sample in one background pool; the planted faults of `tests/faults/` on copies of the tree, their simulations in the background too; every layout and sign-off gate with its just-past and broken-input cases; static noise checks; the spec file against what the check runs), the 15 slowest tests printed; then the specification check on the sample just measured; then `make unmet`, last, whatever failed before it |
| `make signoff` | the main job: `hand`, `netlist`, `layout`, `drc`, `lvs`, `ringcheck`, `pex` (their short logs in `docs/signoff/`) and `spec` (the CI sample held to the full reports, then the unmet list) |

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
`make faults` runs them. Measured by `make faults` on 85cb96d (tt, 27 C, 1.2 V):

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
named in the request. The spec table is TOML, read by the standard library.

