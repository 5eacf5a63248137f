# ==============================================================================
# Makefile                     Benches, tests and sign-off of Sulmo-Clock
# ==============================================================================
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The Python packages live in a virtual environment under build/, since a
# distribution's own python3 is often externally managed (PEP 668). Every
# recipe runs with that environment first on PATH, so the benches' python3
# under signoff is the environment's too. BASE_PYTHON, which makes it, is the
# python3 that PATH gives before that change.
BASE_PYTHON := $(shell command -v python3)
VENV        := $(CURDIR)/build/venv
export VIRTUAL_ENV := $(VENV)
export PATH        := $(VENV)/bin:$(PATH)
PYTHON      := python3

.PHONY: setup loop osc divider test plots results pending clean lint synth reset-test \
        crossings startup-ramp reach

setup: $(VENV)/installed

# made again from nothing whenever requirements.txt changes
$(VENV)/installed: requirements.txt
	@test -n "$(BASE_PYTHON)" || { echo "no python3 on PATH"; exit 1; }
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# Whole transistor loop at the typical corner, printing its figures
loop: setup
	signoff sim signoff/sulmo.toml loop --corner tt

osc divider: setup
	signoff sim signoff/sulmo.toml $@ --corner tt

# Unit tests, logic checks, then every configuration whole; SIGNOFF FAIL fails the target.
# The configurations run side by side, each logged whole, so that the short one
# fills cores that the long one leaves idle at its end.
test: setup lint synth reset-test
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	    test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; \
	echo "---- signoff/pending"; cat signoff/pending; exit $$status

# Datasheet plots from the last whole sign-off run (generated, committed)
plots:
	$(PYTHON) -m sulmo.plots build/signoff/sulmo/spec

# README and doc/results.rst tables from the last whole sign-off run (generated, committed)
RUN ?= the last sign-off run in build/signoff
results:
	$(PYTHON) -m sulmo.results build/signoff "$(RUN)"

pending:
	@cat signoff/pending

# Every other block's shortest bench once at the four crossings, and the
# oscillator and buffer reach at the kit's skewed processes, outside CI
CROSSINGS       := ss_cold ff_hot_low_supply ss_hot_rc_low ff_cold_rc_high
BLOCK_BENCHES   := rdd pump phases divider osc_off
SKEWED          := fs sf
SKEWED_BENCHES  := osc reach

crossings: setup
	@mkdir -p build/crossings; status=0; for corner in $(CROSSINGS); do \
	    signoff sim signoff/crossings/blocks.toml $(BLOCK_BENCHES) --corner $$corner --samples 0 \
	        --out build/crossings/$$corner > build/crossings/$$corner.txt 2>&1 || status=1; \
	    cat build/crossings/$$corner.txt; done; \
	for corner in $(SKEWED); do \
	    signoff sim signoff/crossings/skewed.toml $(SKEWED_BENCHES) --corner $$corner --samples 0 \
	        --out build/crossings/$$corner > build/crossings/$$corner.txt 2>&1 || status=1; \
	    cat build/crossings/$$corner.txt; done; exit $$status

# Band 3's fastest ring point against one phase buffer's reach, outside CI
reach: setup
	signoff sim signoff/sulmo.toml reach --corner tt,ss,ff --out build/reach

# Start-up on a 1 us supply ramp with EN high, at the three corners, outside CI
startup-ramp: setup
	signoff sim signoff/sulmo.toml startup_ramp --corner tt,ss,ff --out build/startup_ramp

clean:
	rm -rf build

# ==============================================================================
# Logic
# ==============================================================================
RTL         := $(addprefix rtl/,sulmo_ctrl.sv sulmo_ctrl_regs.sv sulmo_ctrl_seq.sv \
                 sulmo_ctrl_count.sv sulmo_ctrl_watchdog.sv sulmo_ctrl_dcc.sv \
                 sulmo_ctrl_reset.sv sulmo_ctrl_sync.sv)
LOGIC_BUILD := build/rtl
LIBERTY     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

lint:
	verilator --lint-only -Wall --top-module sulmo_ctrl $(RTL)

# Fails on any latch, before or after mapping, and on an unmapped flip-flop.
# yosys-abc hangs on a long TMPDIR.
synth:
	@test -f $(LIBERTY) || { echo "missing Liberty file $(LIBERTY)"; exit 1; }
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/synth.log -p "read_slang $(RTL); \
	    synth -top sulmo_ctrl; select -assert-none t:\$$_DLATCH*; \
	    dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); opt_clean; \
	    select -assert-none t:\$$_* t:sky130_fd_sc_hd__dl*; \
	    tee -o $(LOGIC_BUILD)/stat.txt stat -liberty $(LIBERTY); \
	    write_verilog -noattr $(LOGIC_BUILD)/sulmo_ctrl_netlist.v"
	@cells=$$(awk '/cells$$/ {print $$1}' $(LOGIC_BUILD)/stat.txt | tail -1); \
	test -n "$$cells" || { echo "no cell count in $(LOGIC_BUILD)/stat.txt"; exit 1; }; \
	latches=$$(awk '/sky130_fd_sc_hd__dl|_DLATCH/ {n += $$1} END {print n + 0}' $(LOGIC_BUILD)/stat.txt); \
	echo "cells = $$cells"; echo "latches = $$latches"; test "$$latches" = 0

reset-test:
	mkdir -p $(LOGIC_BUILD)
	iverilog -g2012 -o $(LOGIC_BUILD)/reset_test.vvp tb/reset_test.sv $(RTL)
	vvp -n $(LOGIC_BUILD)/reset_test.vvp | tee $(LOGIC_BUILD)/reset_test.log
	@grep -qx 'unknown_outputs = 0' $(LOGIC_BUILD)/reset_test.log
