# =============================================================================
# Makefile : set-up, tables, benches and sign-off of Vasel
# =============================================================================

PYTHON  ?= python3
VENV    := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CORNER  ?= tt
BENCH   ?= func

.PHONY: all setup gmid func sim test pytest signoff pending crossings ripple-tolerance trim clean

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
# Layout
# -----------------------------------------------------------------------------
# The drawn gm12 is built before any bench, because every configuration
# simulates its extraction in place of the schematic.

GDS := build/gds/gm12.gds

.PHONY: gds layout-png

gds: $(GDS)

$(GDS): layout/gm12.py | setup
	$(VENV)/bin/python layout/gm12.py --gds $@

layout-png: | setup
	$(VENV)/bin/python layout/gm12.py --gds $(GDS) --png doc/gm12_layout.png

func sim signoff crossings pytest: $(GDS)

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: pytest model-check pending signoff

pytest: setup gmid
	python3 -m pytest -q tests

# The amplifier's configuration runs first on every core. The block
# configurations then run in two streams that share the cores, the rrl on five
# and the others one after another on three, because each block configuration
# alone leaves most cores idle in its last wave. Each stream keeps its log,
# which is printed once both have ended.
signoff: setup gmid
	@set -u; status=0; mkdir -p build/logs; \
	echo "=== signoff run signoff/vasel.toml"; \
	signoff run signoff/vasel.toml || status=1; \
	signoff run -j 5 signoff/rrl.toml > build/logs/signoff_rrl.log 2>&1 & rrl=$$!; \
	( failed=0; for config in core support gm12; do \
	    echo "=== signoff run signoff/$$config.toml"; \
	    signoff run -j 3 signoff/$$config.toml || failed=1; \
	  done; exit $$failed ) > build/logs/signoff_blocks.log 2>&1 & blocks=$$!; \
	wait $$blocks || status=1; \
	wait $$rrl || status=1; \
	cat build/logs/signoff_blocks.log; \
	echo "=== signoff run signoff/rrl.toml"; cat build/logs/signoff_rrl.log; \
	exit $$status

# -----------------------------------------------------------------------------
# Crossings, outside CI
# -----------------------------------------------------------------------------
# Each block's shortest bench at the crossings of the ranges, one
# configuration after another, each log kept in build/crossings.

CROSSINGS := ss_hot_low,ff_cold_low,ff_hot_low,ss_cold_rc_low,ff_hot_rc_high
JOBS      ?= $(shell nproc)

crossings: setup gmid
	@mkdir -p build/crossings
	@set -u; status=0; \
	for job in "core core_op" "support support_bias support_fbnet support_clkgen support_clkgen_timing" "rrl rrl_gain"; do \
	  set -- $$job; config=$$1; shift; \
	  echo "=== crossings of $$config: $$*"; \
	  signoff sim crossings/$$config.toml $$* --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	    --out build/crossings/$$config > build/crossings/$$config.log 2>&1 || status=1; \
	  grep -E '^(row|Not a)' build/crossings/$$config.log || true; \
	done; exit $$status

# -----------------------------------------------------------------------------
# Ripple tolerance, outside CI
# -----------------------------------------------------------------------------
# The ripple figures of one finished ripple run (RUN, a run folder such as
# build/signoff/vasel.sim.ripple/spec/ripple/tt_sample_5) again at reltol
# 1e-4 and 1e-5 with a 50 ns largest step, against the reltol 1e-5 run.

RUN ?=

ripple-tolerance: setup
	@test -n "$(RUN)" || { echo "make ripple-tolerance needs RUN=<ripple run folder>" >&2; exit 1; }
	python3 -m vasel.tolerance $(RUN) build/tolerance --reltol 1e-4 --reltol 1e-5 --step 50n

# -----------------------------------------------------------------------------
# Real-number model
# -----------------------------------------------------------------------------
# The self-checking testbench on the typical parameter file, compiled and run
# in build/model. The package params.sv must come first.

MODEL_SOURCES := model/params.sv $(filter-out model/params.sv model/tb_%.sv,$(sort $(wildcard model/*.sv)))

.PHONY: model-check

model-check: build/model/tb_check.vvp
	cd build/model && vvp -n tb_check.vvp +params=$(CURDIR)/tests/cases/model_typical.params

build/model/tb_check.vvp: $(MODEL_SOURCES) model/tb_check.sv
	@mkdir -p build/model
	iverilog -g2012 -s tb_check -o $@ $^

pending:
	@echo "=== signoff/pending"
	@cat signoff/pending

# -----------------------------------------------------------------------------
# Trim of one sample, outside CI
# -----------------------------------------------------------------------------
# The trim of one sample at tt (SAMPLE 0 for the nominal sample, 1 to 10 for
# the mismatch samples of the signoff run) from its two bridge points in each
# range, with the header and netlist that signoff writes for that sample.

SAMPLE   ?= 0
TRIM_DIR ?= build/trim/sample_$(SAMPLE)

trim: setup $(GDS)
	python3 -m vasel.trim sample $(SAMPLE) --out $(TRIM_DIR) -j 2

# -----------------------------------------------------------------------------
# Model records, outside CI
# -----------------------------------------------------------------------------
# Bridge sweeps in both ranges at every trim code and output spectra with the
# RRL on and off, on the model with the parameters of one tt sample. The block
# runs and the model runs use JOBS cores, 3 unless JOBS is given on the
# command line, and the plots go to doc/.

RECORDS_DIR ?= build/records/sample_$(SAMPLE)

.PHONY: model-records

model-records: JOBS := 3
model-records: setup $(GDS)
	python3 -m vasel.records $(SAMPLE) --out $(RECORDS_DIR) -j $(JOBS) --plots doc \
	  --command "make model-records SAMPLE=$(SAMPLE)"

clean:
	rm -rf build
