export DESIGN_NAME = fantail_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FANTAIL_ROOT)/rtl/fantail_ctrl.sv
export SDC_FILE = $(FANTAIL_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at the kit's slow and fast libraries
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# 34 sites by 22 rows (1,357 um2), so that a later sequencer of about 600 um2 fills at most half
# Rows start on multiples of 3.78 um from the die's origin, so the first starts one row up
# rather than on the die's lower edge.
export DIE_AREA = 0 0 18.24 87.78
export CORE_AREA = 0.96 3.78 17.28 86.94
export PLACE_DENSITY = 0.3

# power and pins
export PDN_TCL = $(FANTAIL_ROOT)/flow/pdn.tcl
export IO_CONSTRAINTS = $(FANTAIL_ROOT)/flow/io.tcl

# routing
# tracks on the cells' own grid, which cuts the router's time to about a third
export MAKE_TRACKS = $(FANTAIL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FANTAIL_ROOT)/flow/fastroute.tcl

# fill without decaps, which are clean only when placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
