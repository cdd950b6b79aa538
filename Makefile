# relosc: make targets named after what a designer runs.
# Set-up on a fresh machine: `make hand` (main job so far), `make test` (tests).
PYTHON311 ?= python3
VENV      := .venv
PY        := $(VENV)/bin/python
STAMP     := $(VENV)/.installed
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)

.PHONY: all venv check gmid hand test signoff clean distclean

all: hand

$(STAMP): requirements.txt
	@$(PYTHON311) -c 'import sys; assert sys.version_info[:2] == (3, 11), "need Python 3.11 as $(PYTHON311)"'
	$(PYTHON311) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

venv: $(STAMP)

# tools, PDK_ROOT and kit files present?
check: $(STAMP)
	$(PY) -m relosc.env

# gm/ID characterisation of sg13_lv_nmos/pmos -> relosc/data/gmid_sg13_lv.csv (committed)
gmid: check
	$(PY) -m relosc.char.gmid_bench

# hand analysis and sizing -> docs/hand-analysis.md (main job of milestone 1a)
hand: check
	$(PY) -m relosc.sizing
	$(PY) -m relosc.hand

test: check
	$(PY) -m pytest tests -q

# grows milestone by milestone toward full sign-off
signoff: hand test

clean:
	rm -rf build

distclean: clean
	rm -rf $(VENV)
