# CALIBRATION LOGIC
IVERILOG ?= iverilog
VVP ?= vvp
IVERILOG_FLAGS := -g2012 -Wall

LOGIC_SOURCES := rtl/cal_sar.sv
LOGIC_BENCH_SOURCES := $(LOGIC_SOURCES) tb/cal_sar_tb.sv

.PHONY: rtl logic-bench

# loaded by d_cosim in cells/cal_sar.spice
rtl: build/cal_sar.vvp

build/cal_sar.vvp: $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s cal_sar -o $@ $(LOGIC_SOURCES)

build/cal_sar_tb.vvp: $(LOGIC_BENCH_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s cal_sar_tb -o $@ $(LOGIC_BENCH_SOURCES)

logic-bench: build/cal_sar_tb.vvp
	$(VVP) -n build/cal_sar_tb.vvp
