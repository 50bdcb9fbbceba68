# ============================================================================
# Makefile  build, typical run, tests and sign-off of gpio_out
# ============================================================================

PDK_ROOT    ?= /opt/pdk
export PDK_ROOT
export TMPDIR ?= /tmp

CONFIG      := signoff/gpio_out.toml
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES     := func startup delay dcd static power
CELL_SPICE  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

COSIM       := build/ring_counter_cosim.vvp
COUNTER_SP  := build/ring_counter_cells.sp
COUNTER_V   := build/ring_counter_cells.v

.PHONY: all build typical test check signoff clean

# ----------------------------------------------------------------------------
# Whole circuit at typical
# ----------------------------------------------------------------------------
all: typical

typical: build
	@for bench in $(BENCHES); do \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# ----------------------------------------------------------------------------
# Build from source
# ----------------------------------------------------------------------------
build: $(COSIM) $(COUNTER_SP)

$(COSIM): bench/ring_counter_cosim.sv rtl/ring_counter.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

$(COUNTER_V): rtl/ring_counter.sv flow/synth_cells.tcl
	@mkdir -p build
	yosys -q -c flow/synth_cells.tcl

$(COUNTER_SP): $(COUNTER_V) tools/verilog_spice.tcl
	tclsh tools/verilog_spice.tcl $(COUNTER_V) $(CELL_SPICE) $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: build
	tclsh tests/run.tcl

signoff: build
	@for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

check: test signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
