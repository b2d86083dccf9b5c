export PLATFORM    = sky130hd
export DESIGN_NAME = roval_seq

# SOURCES
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/roval_seq.sv
export SDC_FILE      = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# ss at 1.60 V and 100 C is slower than 1.62 V at 85 C, and ff at 1.95 V and -40 C is the fastest view in the kit.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# The cells fill about half of the core. A core narrower than 30 um would also be too narrow for the met4 and met5
# straps (PDN-0185).
export DIE_AREA  = 0 0 90 90
export CORE_AREA = 10 10 80 80

# LEGALISATION
export PRE_DETAIL_PLACE_TCL = $(DESIGN_DIR)/padding.tcl
export PRE_CTS_TCL          = $(DESIGN_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/padding.tcl

# TIMING REPAIR
# Port delays count from the built tree, so the repair after CTS runs in post_cts.tcl once the SDC has been read again.
# SDC_FILE is erased by then, hence the second name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(DESIGN_DIR)/post_cts.tcl
export ROVAL_SDC         = $(DESIGN_DIR)/constraint.sdc
export HOLD_SLACK_MARGIN = 0.1
