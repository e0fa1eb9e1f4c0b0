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
# the platform's ring needs a margin of 17.5 um, and its TopMetal straps a core of about 54 um each way
export DIE_AREA = 0 0 93.12 94.5
export CORE_AREA = 17.76 18.9 75.36 75.6
export PLACE_DENSITY = 0.3

# routing
# tracks on the cells' own grid, which cuts the router's time to about a third
export MAKE_TRACKS = $(FANTAIL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FANTAIL_ROOT)/flow/fastroute.tcl

# fill without decaps, which are clean only when placed before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
