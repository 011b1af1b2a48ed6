# =============================================================================
# Makefile : build, benches and sign-off of lumphase
# =============================================================================
PYTHON ?= python3
CONFIG := signoff/lumphase.toml
CORNER ?= tt_027C_1v80
JOBS   ?= $(shell nproc)

.PHONY: all deps build test lock loop-channels loop-reltol bias tables slice logic arbiter-groups clean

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
# The ring's short configuration and the tests run on one core beside the
# clock generator's sign-off, whose last runs leave cores idle.
test: deps build
	@echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | sed '/^$$/d'
	status=0; \
	signoff run signoff/ring.toml -j 1 > build/signoff-ring.log 2>&1 & ring=$$!; \
	$(PYTHON) -m pytest -q > build/pytest.log 2>&1 & tests=$$!; \
	signoff run $(CONFIG) -j $(JOBS) || status=1; \
	wait $$tests || status=1; cat build/pytest.log; \
	wait $$ring || status=1; cat build/signoff-ring.log; \
	exit $$status

# -----------------------------------------------------------------------------
# Benches run by hand
# -----------------------------------------------------------------------------
lock: deps build
	signoff sim $(CONFIG) loop --corner $(CORNER) -j 1 --out build/signoff/lock
	$(PYTHON) -m lumphase.plots lock build/signoff/lock/spec/loop/$(CORNER) doc/lock_transient.png

# the loop bench on the other two grades at typical, one core each
loop-channels: deps build
	LUMPHASE_LOOP_CHANNEL=10+2/3 signoff sim $(CONFIG) loop --corner tt_027C_1v80 -j 1 \
		--out build/signoff/loop-533 > build/loop-533.log 2>&1 & \
	LUMPHASE_LOOP_CHANNEL=14+1/50 signoff sim $(CONFIG) loop --corner tt_027C_1v80 -j 1 \
		--out build/signoff/loop-701 > build/loop-701.log 2>&1 & \
	wait
	grep "locked\|error_first\|error_last\|spread_lsb\|run_s" \
		build/signoff/loop-533/spec/loop/tt_027C_1v80/command.log \
		build/signoff/loop-701/spec/loop/tt_027C_1v80/command.log

# the transistor run of the last 'make lock' repeated at the project's reltol
loop-reltol: build
	$(PYTHON) -m lumphase.loop --repeat-xtor build/signoff/lock/spec/loop/$(CORNER) --xtor-reltol 1e-4

bias:
	signoff sim $(CONFIG) bias --corner tt_027C_1v80 --at temp=-40,27,125 -j 3 --out build/signoff/bias-temperature

tables:
	$(PYTHON) tools/sweep_tables.py --out build/tables

logic: build
	$(PYTHON) -m lumphase.logic_bench

# arbiter offset with the mismatch of one device group at a time, typical
arbiter-groups:
	signoff sim $(CONFIG) pfd --corner tt_027C_1v80 -j 1 --out build/signoff/arbiter-groups
	$(PYTHON) tools/arbiter_groups.py build/signoff/arbiter-groups/spec/pfd/tt_027C_1v80 --samples 4 \
		--out build/arbiter_groups

slice: build
	$(PYTHON) -m lumphase.loop --slice doc/loop_slice.rst

clean:
	rm -rf build
