# tsuru-dendrite

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export PDK_ROOT
export TMPDIR ?= /tmp
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all tools rtl sim test tests logic crossings clean

all: tools rtl

# Stop early on a missing tool or kit
tools:
	@for tool in ngspice iverilog vvp yosys tclsh signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; \
	done
	@test -d $(KIT)/libs.tech/ngspice/models || { echo "error: the IHP SG13G2 kit is missing under $(KIT)"; exit 1; }
	@test -f $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib || { echo "error: sg13g2_stdcell Liberty is missing under $(KIT)"; exit 1; }
	@echo "tools and kit found"

rtl: build/cosim/spike_counter.vvp build/cosim/spike_counter_bench.vvp build/rtl/spike_counter.spice build/flow/spike_counter_routed.spice

build/cosim/spike_counter.vvp: rtl/spike_counter.sv
	@mkdir -p build/cosim
	@echo "building the counter for d_cosim"
	iverilog -g2012 -o $@ $<

build/cosim/spike_counter_bench.vvp: rtl/spike_counter.sv benches/spike_counter_bench.sv
	@mkdir -p build/cosim
	@echo "building the counter and its bench sequence for d_cosim, at a tick of 100 ns"
	sed 's|^`timescale .*|`timescale 100ns / 100ns|' rtl/spike_counter.sv > build/cosim/spike_counter_100ns.sv
	iverilog -g2012 -s spike_counter_bench -o $@ build/cosim/spike_counter_100ns.sv benches/spike_counter_bench.sv

build/rtl/spike_counter.spice: rtl/spike_counter.sv rtl/synth.tcl
	@mkdir -p build/rtl
	@echo "synthesising the counter onto sg13g2_stdcell"
	TMPDIR=/tmp yosys -q -c rtl/synth.tcl

build/flow/spike_counter_routed.spice: rtl/spike_counter.sv flow/config.mk flow/constraint.sdc flow/run.tcl
	@echo "placing and routing the counter with the stock OpenROAD flow"
	tclsh flow/run.tcl build/flow

# Run the main job: the whole neuron at typical
sim: all
	signoff sim signoff/neuron.toml spikes --corner tt

logic:
	bash tb/run.sh

# Run each block's shortest bench at the crossings of the ranges, outside CI
crossings: build/cosim/spike_counter.vvp build/cosim/spike_counter_bench.vvp
	tclsh benches/crossings.tcl


tests: all
	tclsh tests/run.tcl

# Run the known-answer tests, then sign-off on every configuration
test: tests
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "pending rows (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'

clean:
	rm -rf build
