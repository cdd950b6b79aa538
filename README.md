# relosc — 20 kHz single-opamp relaxation oscillator with constant charge subtraction

An always-on clock for sensor front-ends on IHP SG13G2 (1.2 V): a 50 % duty clock
(CLK50, choppers and SAR) and a 1 µs / 2 % pulse (PULSE, switched-resistor bias),
built from sg13_lv_nmos/pmos, rppd and cap_cmim. The request is `../shared/brief.md`;
the principle is section IV.C of `../shared/seeds/000_25e01ea445d07560.txt`.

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
| spec table (brief figure beside ours) | `spec/relosc.toml`, loader `relosc/spec.py` |
| architecture, block diagram | `docs/architecture.md` |
| hand analysis (generated: `make hand`) | `docs/hand-analysis.md`, from `relosc/hand.py` |
| hand-analysis functions | `relosc/analysis.py` (`t_settle_s`, `period_s`, jitter, drift, power, area, trim) |
| sizes: the one source of truth | `relosc/sizing.py` (`Design`, `derive`, `size_gm_id`) |
| gm/ID table of the kit (`make gmid`) | `relosc/data/gmid_sg13_lv.csv`, bench `relosc/char/gmid_bench.py`, lookup `relosc/gmid.py` |
| mirror table: copy/diode current versus drain voltage (`make mirror`) | `relosc/data/mirror_sg13_lv.csv`, bench `relosc/char/mirror_bench.py`, lookup `relosc/mirror.py` |
| generators (Hdl21) of every sub-block | `relosc/blocks/`: `opamp.py`, `comparator.py`, `bias.py` (bias, divider), `core.py` (R, C1, C2, trim, switches), `oneshot.py`, `logic.py` (gates, latch, phases, toggle, outputs), `top.py` (`relosc`, SPICE/CDL writers) |
| netlists (`make netlist`) | `build/netlist/<design>/relosc.{spice,cdl}` |
| benches | `relosc/benches/`: `steady.py` (period per code, duty, pulse, power), `supply.py`, `startup.py`, `settling.py`, `run.py` (parallel runner), `report.py` (spec check, hand versus measured), `plot.py` |
| hand versus measured (generated: `make hvm`) | `docs/hand-vs-measured.md` |
| ngspice through spicelib | `relosc/sim.py` (an aborted analysis is a failure even with exit 0) |
| set-up checks | `relosc/env.py` (`make check`) |

## Make targets

| target | does |
|---|---|
| `make check` | names any missing tool, `PDK_ROOT` or kit file |
| `make gmid` | re-runs the gm/ID characterisation (nmos/pmos, L = 0.13..4 µm, 0/27/85 °C) |
| `make hand` | sizing printout and `docs/hand-analysis.md` |
| `make mirror` | re-runs the current-mirror characterisation |
| `make netlist` | SPICE + CDL of the nominal design and of the two planted faults |
| `make sim` | short benches at typical, spec check printed, `docs/hand-vs-measured.md` |
| `make sim-long` | the same, long form (16 codes, 8 periods per window, trim steps checked) |
| `make faults` | benches of the planted faults (C2 half, PHI2 bias quarter) and their checks |
| `make plot` | one steady period as `build/plot/period.png` |
| `make jitter` | period jitter: noise sources sized from `.noise` (op-amp in PHI1, op-amp in PHI2, ramp comparator), static checks, 4 seeds x 24 periods and each source alone -> `docs/jitter.md` |
| `make corners` | reduced MOS/RES/CAP x T x VDD cross (the reduction is argued in `relosc/benches/corners.py`), the power row's corners at 1.2 V, each part trimmed as on a tester, temperature sweep -40 .. 125 C: `docs/corners.md` (`--report` re-renders it from `build/corners/corners.json`) |
| `make temp` | the temperature sweep alone |
| `make mc` | 40 fixed-seed Monte Carlo parts (MOS, rppd and cmim mismatch), each trimmed and with its supply steps: `docs/mc.md`, histograms in `build/mc/` |
| `make mc500` | the same with 500 parts: `docs/mc500.md` |
| `make spec` | the specification check: every row beside the brief's figure; typical, the extreme parts its rows' conditions name, 4 Monte Carlo parts, jitter; margin, pass/fail; `build/spec_report.json`; exits 1 on a failure |
| `make test` | pytest (analysis, tables, netlists, short benches at typical, planted faults, static noise checks, Monte Carlo seeds, spec-table logic), then `make spec` |
| `make signoff` | everything that exists so far |

Later milestones add `layout`, `drc`, `lvs`, `pex`, `datasheet`.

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

Milestone 2 (issue 4, in progress): corner, temperature, Monte Carlo and specification
runners exist (`make corners`, `make temp`, `make mc`, `make mc500`, `make spec`). The
first `make spec` (13.7 min) fails rows at the extreme parts, which is what it is for:
start-up at ff, 0 C, 1.32 V takes 3.9 periods (beyond the benches' 80 us settling
window, which then spoils that part's supply figure), power reaches 1.78 uW at
ff/bcs/bcs, 0 C, 1.32 V, and one Monte Carlo part's trimmed run showed a second PHI2 edge
1 us after the first, once (it did not repeat with more nodes saved; such a window is now an error).
The jitter bench (`make jitter`, about 13 min) sizes trnoise sources from `.noise`, passes
its static check (0.92 of the `.noise` rms) and measures 22 ns rms period jitter over four
runs (limit 20 ns, hand 10 ns; `docs/jitter.md`). Most of it is the op-amp source held on C2 at
the end of PHI2, which needs a `.noise` at the PHI2 operating point to size properly.
Until these are mended `make spec` stays out of `make test`.

| job | time on this machine (8 cores) |
|---|---|
| `make test` (venv present; includes the short benches of the design and both faults) | about 8 min (CI, clean clone, 121 tests) |
| `make sim` | about 2.5 min |
| `make sim-long` | about 13.5 min |
| `make spec` | about 14 min (first run) |
| `make gmid`, `make mirror` | about 1 s of ngspice each |
