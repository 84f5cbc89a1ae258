export DESIGN_NAME = lpf_cal_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES      = $(LPF_ROOT)/rtl/lpf_cal_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LPF_ROOT)/flow/constraint.sdc

# SDC_FILE is unset by clock tree synthesis, so the hook reads it under this name
export LPF_SDC = $(SDC_FILE)

# CORNERS
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# FLOORPLAN
export CORE_UTILIZATION = 30
export MAKE_TRACKS      = $(LPF_ROOT)/flow/make_tracks.tcl

# Pins on the left and right edges must pass between the via stacks that join
# the Metal1 rails to the ring, where detailed routing spent most of its time.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too. The tree gets no
# dummy loads, whose floating outputs fall under Liberty's minimum capacitance.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE)

# TIMING REPAIR
# The flow's own repair after the tree is replaced by the hook, which reads the
# SDC again so that the port delays count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(LPF_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(LPF_ROOT)/flow/fastroute.tcl
export OR_SEED       = 1

# Fillers without the decap cells, placed before detailed routing
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(LPF_ROOT)/flow/pre_detail_route.tcl
