export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

export KORVEL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(KORVEL_FLOW)/../rtl/sequencer.sv
export SDC_FILE      = $(KORVEL_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# kit views, not the platform's older copies
# slow: ss at 1.08 V and 125 C, the kit's slowest view at the bottom of the supply range
# fast: ff at 1.32 V and -40 C, its fastest view at the top of the range
# Both lie outside 0 to 70 C, on the pessimistic side. The 1.35 V and 1.65 V views are for the 1.5 V supply.
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(TYP_LIB_FILES)
export CORNERS        = slow fast

# floorplan
# The platform's power ring needs a core of about 100 um, far more than the logic fills.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 20 20 120 120
export PLACE_DENSITY = 0.60

# tracks on the cells' grid
export MAKE_TRACKS   = $(KORVEL_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(KORVEL_FLOW)/fastroute.tcl

# clock tree
# Liberty's fanout limit of 8 holds on clock nets too, so leaves are kept to 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT   = 100

# decaps left out of the fill list, since they broke the detailed router's rules here
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
