# =============================================================================
# Makefile : set-up, tables, benches and sign-off of Vasel
# =============================================================================

PYTHON  ?= python3
VENV    := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := vasel core support rrl
CORNER  ?= tt
BENCH   ?= func

.PHONY: all setup gmid func sim test pytest signoff pending clean

all: test

# -----------------------------------------------------------------------------
# Set-up
# -----------------------------------------------------------------------------

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# -----------------------------------------------------------------------------
# gm/ID tables
# -----------------------------------------------------------------------------

gmid: build/gmid/tt_27.csv build/gmid/ss_-20.csv build/gmid/ff_85.csv

build/gmid/tt_27.csv: vasel/gmid.py vasel/spice.py | setup
	python3 -m vasel.gmid build --process tt --temp 27
build/gmid/ss_-20.csv: vasel/gmid.py vasel/spice.py | setup
	python3 -m vasel.gmid build --process ss --temp -20
build/gmid/ff_85.csv: vasel/gmid.py vasel/spice.py | setup
	python3 -m vasel.gmid build --process ff --temp 85

# -----------------------------------------------------------------------------
# Main job: the func bench at typical, with a plot of the output
# -----------------------------------------------------------------------------

func: setup gmid
	signoff sim signoff/vasel.toml func --corner tt
	python3 -m vasel.plot func build/signoff/vasel.sim.func/spec/func/tt doc/func_tt.png \
	  --run "signoff sim func --corner tt of commit $$(git rev-parse --short HEAD 2>/dev/null)"

sim: setup
	signoff sim signoff/vasel.toml $(BENCH) --corner $(CORNER)

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: pytest pending signoff

pytest: setup gmid
	python3 -m pytest -q tests

# The configurations run side by side, each with its own log, so that the
# block configurations do not wait behind the longest run of vasel.toml.
signoff: setup gmid
	@mkdir -p build
	@set -u; pids=""; for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml > build/signoff_$$config.log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "=== signoff run signoff/$$config.toml"; cat build/signoff_$$config.log; done; \
	exit $$status

pending:
	@echo "=== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
