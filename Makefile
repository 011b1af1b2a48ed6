# =============================================================================
# Makefile : build, benches and sign-off of lumphase
# =============================================================================
PYTHON ?= python3
CONFIG := signoff/lumphase.toml
CONFIGS := $(filter-out %.limits.toml,$(sort $(wildcard signoff/*.toml)))
CORNER ?= tt_027C_1v80
JOBS   ?= $(shell nproc)

.PHONY: all deps build test lock bias tables slice logic clean

all: build

# -----------------------------------------------------------------------------
# Build
# -----------------------------------------------------------------------------
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

LOGIC_RTL := $(sort $(wildcard rtl/*.sv))

build: build/modulator.vvp build/logic_tb.vvp build/logic_reset.vvp

build/modulator.vvp: rtl/modulator.sv benches/cosim/modulator_cosim.sv
	mkdir -p build
	iverilog -g2012 -Wall -s modulator_cosim -o $@ $^

build/logic_tb.vvp: $(LOGIC_RTL) benches/logic/logic_tb.sv
	mkdir -p build
	iverilog -g2012 -Wall -s logic_tb -o $@ $^

build/logic_reset.vvp: $(LOGIC_RTL) benches/logic/reset_tb.sv
	mkdir -p build
	iverilog -g2012 -Wall -s reset_tb -o $@ $^

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------
test: deps build
	$(PYTHON) -m pytest -q
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^$$/d'
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

# -----------------------------------------------------------------------------
# Benches run by hand
# -----------------------------------------------------------------------------
lock: deps build
	signoff sim $(CONFIG) loop --corner $(CORNER) -j 1 --out build/signoff/lock
	$(PYTHON) -m lumphase.plots lock build/signoff/lock/spec/loop/$(CORNER) doc/lock_transient.png

bias:
	signoff sim $(CONFIG) bias --corner tt_027C_1v80 --at temp=-40,27,125 -j 3 --out build/signoff/bias-temperature

tables:
	$(PYTHON) tools/sweep_tables.py --out build/tables

logic: build
	$(PYTHON) -m lumphase.logic_bench

slice: build
	$(PYTHON) -m lumphase.loop --slice doc/loop_slice.rst

clean:
	rm -rf build
