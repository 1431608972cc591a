# ORFS design configuration of the sinc3 decimator on sky130hd
export DESIGN_NAME = pipsa_sinc3
export DESIGN_NICKNAME = pipsa_sinc3
export PLATFORM = sky130hd

PIPSA_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(PIPSA_FLOW)/../rtl/pipsa_sinc3.sv
export SDC_FILE = $(PIPSA_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The kit's full adder takes 0.75 ns a carry at the slow corner, so adders stay gates for ABC.
export ADDER_MAP_FILE :=

# slow and fast corners, the kit's sign-off pair
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
