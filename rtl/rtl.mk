# CALIBRATION LOGIC
IVERILOG ?= iverilog
VVP ?= vvp
IVERILOG_FLAGS := -g2012 -Wall

LOGIC_SOURCES := rtl/cal_sar.sv
LOGIC_BENCH_SOURCES := $(LOGIC_SOURCES) tb/cal_sar_tb.sv

.PHONY: rtl logic-bench logic4-bench

# loaded by d_cosim in cells/cal_sar.spice and cells/cal_sar4.spice
rtl: build/cal_sar.vvp build/cal_sar4.vvp

build/cal_sar.vvp: $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s cal_sar -o $@ $(LOGIC_SOURCES)

build/cal_sar4.vvp: $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -P cal_sar.CHANNELS=4 -s cal_sar -o $@ $(LOGIC_SOURCES)

# Compiled on every run, so a copied build folder can never hold a stale bench.
logic-bench:
	@mkdir -p build
	$(IVERILOG) $(IVERILOG_FLAGS) -s cal_sar_tb -o build/cal_sar_tb.vvp $(LOGIC_BENCH_SOURCES)
	$(VVP) -n build/cal_sar_tb.vvp

logic4-bench:
	@mkdir -p build
	$(IVERILOG) $(IVERILOG_FLAGS) -P cal_sar_tb.CHANNELS=4 -s cal_sar_tb -o build/cal_sar4_tb.vvp $(LOGIC_BENCH_SOURCES)
	$(VVP) -n build/cal_sar4_tb.vvp
