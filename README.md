# relosc — 20 kHz single-opamp relaxation oscillator with constant charge subtraction

An always-on clock for sensor front-ends on IHP SG13G2 (1.2 V): a 50 % duty clock
(CLK50, choppers and SAR) and a 1 µs / 2 % pulse (PULSE, switched-resistor bias),
built from sg13_lv_nmos/pmos, rppd and cap_cmim. The request is `../shared/brief.md`;
the principle is section IV.C of `../shared/seeds/000_25e01ea445d07560.txt`.

## Set-up on a fresh machine

Needs Python 3.11 as `python3`, ngspice, klayout and the kit in `$PDK_ROOT/ihp-sg13g2`
(default `PDK_ROOT=/opt/pdk`). Each command creates `.venv` from `requirements.txt` first.

```
make signoff     # main job: checks, sizing, hand analysis (grows toward full sign-off)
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
| ngspice through spicelib | `relosc/sim.py` |
| set-up checks | `relosc/env.py` (`make check`) |

## Make targets

| target | does |
|---|---|
| `make check` | names any missing tool, `PDK_ROOT` or kit file |
| `make gmid` | re-runs the gm/ID characterisation (nmos/pmos, L = 0.13..4 µm, 0/27/85 °C) |
| `make hand` | sizing printout and `docs/hand-analysis.md` |
| `make test` | pytest: analysis closed forms, gm/ID table against a fresh simulation, spec table |
| `make signoff` | everything that exists so far (milestone 1a: `hand` + `test`) |

Later milestones add `sim`, `corners`, `mc`, `mc500`, `layout`, `drc`, `lvs`, `pex`, `datasheet`.

## Packages

Python 3.11 venv of its own with hdl21 7.0.0, ihp-hdl21 7.0.0, spicelib 1.6.4, numpy,
scipy, pytest, matplotlib (pinned in `requirements.txt`); all are served by PyPI as
named in the brief. The spec table is TOML, read by the standard library.

## Status

Milestone 1a (issue 2): foundation, gm/ID characterisation, hand analysis,
sizing code and the fixed specification table. The table was confirmed or revised
once, from hand analysis, in `docs/hand-analysis.md`; it is now fixed.

| job | time on this machine (8 cores) |
|---|---|
| `make test` (venv present) | about 7 s |
| `make gmid` | about 1 s of ngspice |
