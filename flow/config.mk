export DESIGN_NAME = oribias_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/oribias_seq.sv
export SDC_FILE = $(DESIGN_DIR)/oribias_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# The kit's views nearest the logic supply's 1.62 to 1.98 V are at 1.60 and 1.95 V. Both
# corners are taken at -40 C, where these cells are slower at 1.60 V and faster at 1.95 V
# than at 100 C.
CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2

# FLOORPLAN
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5
