CHANNELS ?= 1

export DESIGN_NAME = cal_sar
export PLATFORM = sky130hd
ifeq ($(CHANNELS),1)
export DESIGN_NICKNAME = cal_sar
else
export DESIGN_NICKNAME = cal_sar$(CHANNELS)
export VERILOG_TOP_PARAMS = CHANNELS $(CHANNELS)
endif

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/cal_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/cal_sar.sdc

# TIMING CORNERS
SKY130_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# One channel is about a hundred cells and four are about two hundred. A fixed die keeps at
# least two met4 and two met5 straps over the core.
ifeq ($(CHANNELS),1)
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44
else ifeq ($(CHANNELS),4)
export DIE_AREA = 0 0 110 110
export CORE_AREA = 5.52 5.44 104.42 103.36
else
$(error no floorplan for $(CHANNELS) channels)
endif
export PLACE_DENSITY = 0.5

# EXTRACTION FOR THE SLACK REPORT
export SLOW_RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.max.calibre
export FAST_RCX_RULES = $(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.min.calibre
