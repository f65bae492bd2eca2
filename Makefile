#-------------------------------------------------------------------------------
# Makefile  Build targets for the channel and its trim logic
#-------------------------------------------------------------------------------

# Tools and places
NGSPICE    ?= ngspice
BUILD      := build
COSIM_DIR  := $(BUILD)/cosim
RTL        := rtl/trim_fsm.sv rtl/trim_fsm_cosim.sv
COSIM_TOP  := trim_fsm_cosim
COSIM_LIB  := $(COSIM_DIR)/$(COSIM_TOP).so
VERILATOR_FLAGS := --top-module $(COSIM_TOP) -Wall

# Yosys's abc hangs where TMPDIR is long
export TMPDIR := /tmp

.PHONY: all build test pytest signoff noise-cal cosim clean

CONFIGS    := $(wildcard signoff/*.toml)
SIGNOFF    ?= signoff
PYTHON     ?= python3

# Build everything and run the whole channel at typical
all: build
	$(SIGNOFF) sim signoff/channel.toml function noise power --corner tt --samples 0

build: cosim

# Unit tests, then every sign-off configuration
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	    $(SIGNOFF) run $$config; \
	done

# One-device noise factors at tt and ss 70 C (a recorded run, not in CI)
noise-cal:
	cd runs && $(NGSPICE) -b device_noise.spice > device_noise.log
	grep -E '_factor|_en_' runs/device_noise.log > runs/device_noise.txt


# d_cosim model, built by ngspice's vlnggen script with Verilator.
# vlnggen names its library after the first argument ending in .v and
# writes a bare ".so" for *.sv names, so the wrapper goes in through a .v
# link (Verilator reads every file as SystemVerilog).
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s $(abspath rtl/$(COSIM_TOP).sv) $(COSIM_DIR)/$(COSIM_TOP).v
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- $(VERILATOR_FLAGS) \
	    $(COSIM_TOP).v $(abspath $(filter-out rtl/$(COSIM_TOP).sv,$(RTL)))
	test -f $@

# Trim logic: Icarus benches, and the stock OpenROAD flow on sky130hd
FLOW_HOME  ?= /opt/orfs/flow

.PHONY: logic flow

logic:
	bash tests/logic/run_logic.sh

flow:
	FLOW_HOME=$(FLOW_HOME) bash flow/run_flow.sh

clean:
	rm -rf $(BUILD)
