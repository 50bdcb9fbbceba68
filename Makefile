# ============================================================================
# Makefile  build, typical run, tests and sign-off of gpio_out
# ============================================================================

PDK_ROOT    ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE  ?= python3
export PYTHON_EXE
export TMPDIR ?= /tmp

CONFIG      := signoff/gpio_out.toml
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES     := func startup brownout_ramp brownout_loss delay glitch dcd static power
CELL_SPICE  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

COSIM       := build/ring_counter_cosim.vvp
COUNTER_SP  := build/ring_counter_cells.sp
COUNTER_V   := build/ring_counter_cells.v
COUNTER32_V := build/ring_counter_cells_w32.v
COUNTER32_SP:= build/ring_counter_cells_w32.sp
LOGIC_RTL   := model/gpio_out_model.sv rtl/ring_counter_top.sv rtl/ring_counter.sv rtl/count_iso.sv

CORE_GDS    := build/layout/ls_core.gds
CORE_SPICE  := spice/ls_core.sp spice/lvl_up.sp spice/predrv.sp spice/vdd_sense.sp
MAGICRC     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all build typical test check signoff clean
.PHONY: layout rules layout_png crossings band counter_cells sizing logic plots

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
# Layout of the level shifter core
# ----------------------------------------------------------------------------
layout: $(CORE_GDS)

$(CORE_GDS): layout/ls_core.tcl $(CORE_SPICE)
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ls_core.tcl </dev/null
	@test -f $@

rules: $(CORE_GDS)
	$(PYTHON_EXE) layout/rules.py $(CORE_GDS) ls_core

layout_png: $(CORE_GDS)
	$(PYTHON_EXE) layout/plot_layout.py $(CORE_GDS) doc/ls_core_layout.png

# signoff/ls_core.toml judges the built GDS
signoff: $(CORE_GDS)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: build
	tclsh tests/run.tcl

signoff: build
	@for config in $(CONFIGS); do \
	    signoff run $$config || exit 1; \
	done

# CI draws the plots into build/ to show that the last run can be read.
check: test rules signoff
	@$(MAKE) -s plots PLOTS_DIR=build/plots
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Datasheet plots from the last sign-off run
# ----------------------------------------------------------------------------
PLOTS_RUN   ?= build/signoff/gpio_out
PLOTS_DIR   ?= doc/plots

plots:
	@mkdir -p $(PLOTS_DIR)
	tclsh tools/plots.tcl $(PLOTS_RUN) $(PLOTS_DIR)

# ----------------------------------------------------------------------------
# Logic bench and reset test around the timed model
# ----------------------------------------------------------------------------
logic:
	@mkdir -p build
	@iverilog -g2012 -o build/gpio_out_tb.vvp tb/gpio_out_tb.sv $(LOGIC_RTL)
	@iverilog -g2012 -o build/gpio_out_reset_tb.vvp tb/gpio_out_reset_tb.sv $(LOGIC_RTL)
	@vvp -n build/gpio_out_tb.vvp
	@vvp -n build/gpio_out_reset_tb.vvp

# ----------------------------------------------------------------------------
# First-cut sizing, run once outside CI
# ----------------------------------------------------------------------------
sizing:
	tclsh tools/sizing.tcl

# ----------------------------------------------------------------------------
# Counter on the kit's cells behind its header, run once outside CI
# ----------------------------------------------------------------------------
$(COUNTER32_V): rtl/ring_counter.sv flow/synth_cells.tcl
	@mkdir -p build
	COUNTER_WINDOW=32 COUNTER_NETLIST=$@ yosys -q -c flow/synth_cells.tcl

$(COUNTER32_SP): $(COUNTER32_V) tools/verilog_spice.tcl
	tclsh tools/verilog_spice.tcl $(COUNTER32_V) $(CELL_SPICE) $@

counter_cells: build $(COUNTER32_SP)
	@for corner in ss_cold ff_hot; do \
	    signoff sim records/counter_cells.toml counter --corner $$corner || exit 1; \
	done

# ----------------------------------------------------------------------------
# Crossing corners, run once outside CI
# ----------------------------------------------------------------------------
CROSSINGS   := records/crossings.toml

crossings: build $(CORE_GDS)
	@status=0; for bench in delay glitch startup brownout_ramp brownout_loss; do \
	    signoff sim $(CROSSINGS) $$bench || status=1; \
	done; exit $$status

# ----------------------------------------------------------------------------
# Production-test band at the tester's condition, run once outside CI
# ----------------------------------------------------------------------------
# The planted weak pull-up is applied to a copy of the sources, never to the
# product. The record is written to records/band.rst.
BAND         := records/band.toml
BAND_CORNERS := tt ss ff sf fs
BAND_SAMPLES := 14
BAND_RUNS    := build/band
BAND_COPY    := $(BAND_RUNS)/weak_pullup

# signoff sim draws mismatch samples only at tt unless a corner is named,
# so each corner is its own run.
band: $(CORE_GDS)
	@rm -rf $(BAND_RUNS)
	@mkdir -p $(BAND_COPY)/build
	@date +%s > $(BAND_RUNS)/start
	@for corner in $(BAND_CORNERS); do \
	    echo "ring at $$corner, $(BAND_SAMPLES) mismatch samples"; \
	    signoff sim $(BAND) ring --corner $$corner --samples $(BAND_SAMPLES) -j 3 \
	        --out $(BAND_RUNS)/product_$$corner > $(BAND_RUNS)/product_$$corner.log || exit 1; \
	done
	@cp -r spice bench tools records tests $(BAND_COPY)
	@cp -r build/layout $(BAND_COPY)/build
	cd $(BAND_COPY) && patch -p1 --quiet < tests/faults/weak_pullup.patch
	@for corner in tt ss; do \
	    (cd $(BAND_COPY) && signoff sim records/band.toml ring --corner $$corner \
	        --samples 0 --out $(CURDIR)/$(BAND_RUNS)/weak_pullup_$$corner \
	        > $(CURDIR)/$(BAND_RUNS)/weak_pullup_$$corner.log) & \
	done; wait
	@date +%s > $(BAND_RUNS)/end
	tclsh tools/band.tcl $(BAND_RUNS) records/band.rst

clean:
	rm -rf build spec
