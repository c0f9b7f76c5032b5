# bobgrad sequencer on sky130hd for the stock OpenROAD flow

export DESIGN_NAME = bobgrad_sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = sky130hd

export BOBGRAD_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(BOBGRAD_ROOT)/rtl/bobgrad_sequencer.sv
export SDC_FILE = $(BOBGRAD_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# small fixed die
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.40
export PLACE_DENSITY = 0.45

# slow and fast corners
# These are the kit's views nearest the specification's ss 1.62 V and ff 1.98 V
# corners. At 1.60 V the ss view at -40 C is slower than at 100 C, and the ff
# view at -40 C leaves the least hold slack. The hold margin covers the 5 %
# derate that our own timing adds after the flow.
SKY130_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 1

# tie cell padding before each legalisation
export PRE_DETAIL_PLACE_TCL = $(BOBGRAD_ROOT)/flow/padding.tcl
export PRE_CTS_TCL = $(BOBGRAD_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(BOBGRAD_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(BOBGRAD_ROOT)/flow/padding.tcl
