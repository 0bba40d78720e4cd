# Trim decoder, OpenROAD flow on sky130hd

TRIMDEC_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
TRIMDEC_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ldo_trimdec
export PLATFORM = sky130hd

export VERILOG_FILES = $(TRIMDEC_ROOT)/rtl/ldo_trimdec.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(TRIMDEC_ROOT)/flow/ldo_trimdec.sdc

# time the slow and fast corners of the 1.62 to 1.98 V, 0 to 70 C range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TRIMDEC_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(TRIMDEC_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan wide enough for one met4 and one met5 strap
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.4

# Port buffers are left out because each one leaks on the always-on rail and the inputs are static.
export DONT_BUFFER_PORTS = 1
