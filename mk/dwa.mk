# DWA LOGIC
DWA_BUILD := build/dwa
DWA_LIBRARY := $(DWA_BUILD)/dwa_cosim.so

# A signoff bench builds and runs in its own folder, SIGNOFF_DIR.
DWA_BENCH_DIR ?= $(or $(SIGNOFF_DIR),$(DWA_BUILD)/bench)
DWA_RESET_DIR ?= $(or $(SIGNOFF_DIR),$(DWA_BUILD)/reset)
DWA_FLOW_DIR ?= build/flow

.PHONY: dwa dwa-bench dwa-reset dwa-flow delays

dwa: $(DWA_LIBRARY)

# vlnggen names its output after the first .v source, so for .sv sources it writes a bare
# .so and _obj_dir, which are cleared before and renamed after.
$(DWA_LIBRARY): rtl/dwa.sv rtl/dwa_cosim.sv
	rm -rf $(DWA_BUILD)/.so $(DWA_BUILD)/_obj_dir
	mkdir -p $(DWA_BUILD)
	cd $(DWA_BUILD) && ngspice vlnggen -- --top-module dwa_cosim ../../rtl/dwa_cosim.sv ../../rtl/dwa.sv > vlnggen.log 2>&1
	mv $(DWA_BUILD)/.so $@

# BENCHES
# Build output goes to a log, so that only the bench's own lines reach signoff.
dwa-bench:
	mkdir -p $(DWA_BENCH_DIR)
	verilator --binary --timing --timescale 1ns/1ps -Wall --build-jobs 1 --top-module dwa_bench \
		-Mdir $(DWA_BENCH_DIR)/obj rtl/dwa.sv tests/dwa/dwa_bench.sv \
		> $(DWA_BENCH_DIR)/verilator.log 2>&1 || { cat $(DWA_BENCH_DIR)/verilator.log >&2; exit 1; }
	$(DWA_BENCH_DIR)/obj/Vdwa_bench

dwa-reset:
	mkdir -p $(DWA_RESET_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $(DWA_RESET_DIR)/dwa_reset.vvp rtl/dwa.sv tests/dwa/dwa_reset.sv \
		> $(DWA_RESET_DIR)/iverilog.log 2>&1 || { cat $(DWA_RESET_DIR)/iverilog.log >&2; exit 1; }
	vvp -n $(DWA_RESET_DIR)/dwa_reset.vvp

# ROUTED LOGIC AND ITS DELAYS
# signoff compares its [[rebuilt]] files before any bench has run, so the flow is run here,
# ahead of signoff, and the dwa_flow bench prints the figures of this run.
DWA_FLOW_SOURCES := rtl/dwa.sv flow/dwa.sdc flow/dwa_config.mk flow/dwa_flow.sh \
	flow/dwa_sta.py flow/dwa_violations.py flow/dwa_drc.tcl

.PHONY: dwa-flow-figures

dwa-flow: $(DWA_FLOW_DIR)/figures.log

$(DWA_FLOW_DIR)/figures.log: $(DWA_FLOW_SOURCES)
	rm -f $@ $(DWA_FLOW_DIR)/dwa_delays.spice
	mkdir -p $(DWA_FLOW_DIR)
	flow/dwa_flow.sh $(DWA_FLOW_DIR) > $@.part
	mv $@.part $@

dwa-flow-figures: dwa-flow
	cat $(DWA_FLOW_DIR)/figures.log

delays: dwa-flow
	cp $(DWA_FLOW_DIR)/dwa_delays.spice spice/dwa_delays.spice
