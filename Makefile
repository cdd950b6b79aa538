# relosc: make targets named after what a designer runs.
# Set-up on a fresh machine: `make signoff` (main job so far), `make test` (tests).
PYTHON311 ?= python3
PYTHON312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12.1/bin/python3.12) python3.12)
VENV      := .venv
PY        := $(VENV)/bin/python
STAMP     := $(VENV)/.installed
PEX_STAMP := .venv-pex/.installed
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
# one thread per ngspice run (its OpenMP would start one per core)
export OMP_NUM_THREADS := 1
export PYTHONPATH := $(CURDIR)
SHELL     := /bin/bash

.PHONY: all venv check gmid mirror hand netlist sim sim-long faults hvm plot jitter corners corners-full temp mc mc500 supply-terms power two-run spec spec-full characterize unmet layout drc lvs ringcheck pex bench-speed test signoff clean distclean

all: hand

$(STAMP): requirements.txt
	@$(PYTHON311) -c 'import sys; assert sys.version_info[:2] == (3, 11), "need Python 3.11 as $(PYTHON311)"'
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

venv: $(STAMP)

# klayout-pex needs Python 3.12: a venv of its own, pinned in requirements-pex.txt
$(PEX_STAMP): requirements-pex.txt
	@$(PYTHON312) -c 'import sys; assert sys.version_info[:2] == (3, 12), "need Python 3.12 as $(PYTHON312)"'
	$(PYTHON312) -m venv .venv-pex
	.venv-pex/bin/pip install -q --upgrade pip
	.venv-pex/bin/pip install -q -r requirements-pex.txt
	touch $@

# tools, PDK_ROOT and kit files present?
check: $(STAMP)
	$(PY) -m relosc.env

# gm/ID characterisation of sg13_lv_nmos/pmos -> relosc/data/gmid_sg13_lv.csv (committed)
gmid: check
	$(PY) -m relosc.char.gmid_bench

# current-mirror table (copy/diode ratio versus drain voltage) -> relosc/data/mirror_sg13_lv.csv
mirror: check
	$(PY) -m relosc.char.mirror_bench

# hand analysis and sizing -> docs/hand-analysis.md (main job of milestone 1a)
hand: check
	$(PY) -m relosc.sizing
	$(PY) -m relosc.hand

# SPICE and CDL netlists of the design -> build/netlist/
netlist: check
	$(PY) -m relosc.blocks.regen

# short benches at typical (period per code, duty, pulse, power, supply steps, start-up,
# PHI2 settling, step check) -> build/bench/nominal-short.json, spec check printed
sim: check
	$(PY) -m relosc.benches.run --form short --design nominal
	$(PY) -m relosc.benches.report --form short

# long form: all 16 codes, 8 periods per window
sim-long: check
	$(PY) -m relosc.benches.run --form long --design nominal
	$(PY) -m relosc.benches.report --form long

# the deliberate test bugs of tests/faults/ (patches and view edits), each applied to a copy of
# the tree under build/faults/<fault>/ and caught by its gate: spec check (C2 half, PHI2 bias
# quarter: 6 simulations in the background), DRC, ring check, LVS, post-extraction settling
faults: check $(PEX_STAMP)
	$(PY) -m pytest tests/test_faults.py -q

# hand analysis versus measurement -> docs/hand-vs-measured.md (needs `make sim`)
hvm: sim

# one steady-state period as a PNG -> build/plot/period.png
plot: check
	$(PY) -m relosc.benches.plot

# period jitter from trnoise sources sized from .noise (op-amp and ramp comparator inputs),
# several seeds -> docs/jitter.md, build/jitter/jitter.json
jitter: check
	$(PY) -m relosc.benches.jitter

# corners: reduced MOS/RES/CAP x T x VDD cross (argument in relosc/benches/corners.py),
# each part trimmed as on a tester -> docs/corners.md, build/corners/corners.json
corners: check
	$(PY) -m relosc.benches.corners

# every row's whole population from spec/relosc.toml (405 parts, each trimmed: hours)
# -> docs/corners-full.md
corners-full: check
	$(PY) -m relosc.benches.corners --full

# temperature sweep only (-40 .. 125 C at typical) -> build/corners/temp.{json,md}
temp: check
	$(PY) -m relosc.benches.corners --temp-only

# Monte Carlo (local mismatch, fixed seeds) -> docs/mc.md, build/mc/
mc: check
	$(PY) -m relosc.benches.mc --runs 40

mc500: check
	$(PY) -m relosc.benches.mc --runs 500

# diagnostic: supply sensitivity against the op-amp's PHI1 tail current -> docs/supply-terms.md
supply-terms: check
	$(PY) -m relosc.benches.supply_terms

# the two-power-up procedure on the CI sample's parts (mid code, then the picked code), which
# the one-power-up bench is held to -> tests/cases/two_run_figures.json (about 4 min)
two-run: check
	$(PY) -m relosc.benches.two_run

# power breakdown: the steady bench on a copy of the netlist with a 0 V source in each VDD
# branch, at typical and the power row's worst part, the branches held to the total (0.5 %)
# -> docs/power.md
power: check
	$(PY) -m relosc.benches.power

# the specification check (CI): the fixed sample of spec/relosc.toml's [checker] re-measured
# (relosc.benches.sample), held to the committed full reports, every row judged over its
# population from them -> build/spec_report.json; then the unmet list holds it
spec: check
	$(PY) -m relosc.benches.spec_check
	$(PY) -m relosc.unmet

# the checker's whole population (every extreme part trimmed in one power-up, the Monte Carlo
# parts with their supply steps, the drift points, typical) -> docs/reports/spec-full.json
spec-full: check
	$(PY) -m relosc.benches.spec_check --full

# the full characterization, each a committed report under docs/reports/ keyed by the netlist
characterize: spec-full corners mc jitter

# the unmet list (spec/unmet.toml) beside the last spec report, printed in full; fails on a
# regression (a row failing where the list does not say so) and on a stale list
unmet: $(STAMP)
	$(PY) -m relosc.unmet

# layout of each cell drawn so far (op-amp, reference resistor R) from relosc.sizing, with
# the CDL LVS compares it to -> build/layout/<cell>.{gds,cdl}
layout: check
	$(PY) -m relosc.signoff.flow layout

# the kit's full DRC deck on each cell (one after another), short logs docs/signoff/<cell>-drc.txt
drc: check
	$(PY) -m relosc.signoff.flow drc

# the kit's LVS deck and the pin check on each cell, short logs docs/signoff/<cell>-lvs.txt
lvs: check
	$(PY) -m relosc.signoff.flow lvs

# the guard ring around the op-amp, read from its GDS -> docs/signoff/opamp-ring.txt
ringcheck: check
	$(PY) -m relosc.signoff.flow ringcheck

# parasitic extraction (kpex, R and C, MIM kept) of the op-amp and R and their post-extraction
# benches beside the schematic ones, with a planted parasitic that must fail
# -> build/pex/, docs/signoff/pex.md
pex: check $(PEX_STAMP)
	$(PY) -m relosc.benches.post_pex

# benchmark (not a test): CPU s per simulated CLK50 period of the steady, supply-step and
# start-up benches beside the reference decks of before issue 15 -> docs/speed.md
bench-speed: check
	$(PY) -m relosc.benches.speed

# the tests (CI runs this): pytest (the CI sample in one pool: typical, the sample's extreme and
# Monte Carlo parts, the jitter short form, the reference decks; the deliberate test bugs of
# tests/faults/ on copies of the tree, their benches beside the sample; static noise checks,
# every layout gate, gates just past their limits, ...), then the
# specification check, which reuses the sample just measured, then the unmet list, last,
# whatever failed before it
# each step's wall and CPU time (its children's included) printed after it
test: check $(PEX_STAMP)
	@rc=0; mkdir -p build; W="s wall, %U s user + %S s sys CPU"; \
	TIMEFORMAT="time of pytest: %R $$W"; \
	time { $(PY) -m pytest tests -q -rxX --durations=15 --junitxml=build/pytest-junit.xml || rc=1; }; \
	TIMEFORMAT="time of the specification check: %R $$W"; \
	time { $(PY) -m relosc.benches.spec_check || rc=1; }; \
	TIMEFORMAT="time of the unmet list: %R $$W"; \
	time { $(PY) -m relosc.unmet || rc=1; }; \
	exit $$rc

# the main job: every view, every sign-off step (short logs in docs/signoff/) and the CI sample
# held to the committed full reports (make spec, then the unmet list); the tests are
# `make test`, the full characterization `make characterize`
signoff: hand netlist layout drc lvs ringcheck pex spec

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV) .venv-pex
