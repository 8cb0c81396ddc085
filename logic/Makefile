# Sequencer build and tests

ROOT    := $(abspath $(CURDIR)/..)
BUILD   := $(ROOT)/build/logic
LIBRARY := $(ROOT)/build/sar_cosim.so

NGSPICE  ?= ngspice
VLNGGEN  ?= /usr/local/share/ngspice/scripts/vlnggen
VERILATOR ?= verilator
IVERILOG ?= iverilog
VVP      ?= vvp

RTL := $(CURDIR)/sar_sequencer.sv
COSIM := $(CURDIR)/sar_cosim.sv

.PHONY: all lint bench reset test flow power clean

all: $(LIBRARY)

# Build the d_cosim library
# vlnggen names its output after the first .v source. With only .sv sources it
# writes a hidden .so and _obj_dir in the working folder, so it runs in a
# folder of its own and the library is renamed afterwards.
$(LIBRARY): $(COSIM) $(RTL) Makefile
	@echo "building $@"
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && $(NGSPICE) -b $(VLNGGEN) -- --top-module sar_cosim $(COSIM) $(RTL) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -s $(BUILD)/cosim/.so || { cat $(BUILD)/cosim/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv $(BUILD)/cosim/.so $@
	@echo "built $@"

# Lint with every warning
lint:
	$(VERILATOR) --lint-only -Wall --top-module sar_cosim $(COSIM) $(RTL)

# Compile the testbenches
$(BUILD)/sequencer_tb.vvp: $(RTL) sar_sequencer_tb.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ $(RTL) sar_sequencer_tb.sv

$(BUILD)/reset_tb.vvp: $(RTL) sar_reset_tb.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $@ $(RTL) sar_reset_tb.sv

$(BUILD):
	mkdir -p $@

# Run the self-checking testbench, which prints failures = N
bench: $(BUILD)/sequencer_tb.vvp
	$(VVP) -n $< | tee $(BUILD)/sequencer_tb.log
	@grep -q '^failures = [0-9]*$$' $(BUILD)/sequencer_tb.log

# Run the reset test, which prints unknown_outputs = N
reset: $(BUILD)/reset_tb.vvp
	$(VVP) -n $< | tee $(BUILD)/reset_tb.log
	@grep -q '^unknown_outputs = [0-9]*$$' $(BUILD)/reset_tb.log

# Pass only on zero failures and zero unknown outputs
test: lint bench reset
	@grep -q '^failures = 0$$' $(BUILD)/sequencer_tb.log || { echo "testbench failed"; exit 1; }
	@grep -q '^unknown_outputs = 0$$' $(BUILD)/reset_tb.log || { echo "reset test failed"; exit 1; }
	@echo "logic tests passed"

# Place and route with the stock flow, printing slack and routing violations
flow:
	bash $(CURDIR)/flow/run.sh flow

# Route at the typical corner and report power from the testbench's activity
power:
	bash $(CURDIR)/flow/run.sh power

clean:
	rm -rf $(BUILD) $(LIBRARY)
