export DESIGN_NAME = topaz_ctrl
export PLATFORM = ihp-sg13g2

TOPAZ_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
TOPAZ_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export VERILOG_FILES = $(sort $(wildcard $(TOPAZ_FLOW)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SYNTH_CANONICALIZE_TCL = $(TOPAZ_FLOW)/synth_attributes.tcl
export SDC_FILE = $(TOPAZ_FLOW)/topaz_ctrl.sdc

export CORNERS = slow fast
export SLOW_LIB_FILES = $(TOPAZ_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(TOPAZ_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib

export CORE_UTILIZATION = 40
export HOLD_SLACK_MARGIN = 0.1
export PRE_FLOORPLAN_TCL = $(TOPAZ_FLOW)/keep_delay_lines.tcl
export PRE_CTS_TCL = $(TOPAZ_FLOW)/release_delay_lines.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TOPAZ_FLOW)/post_cts.tcl

# the liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree builder would take the delay lines' latency as insertion delay of
# their first cells and hold every register back to match it, which moves the
# phase window by the whole line.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE)

export MAKE_TRACKS = $(TOPAZ_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(TOPAZ_FLOW)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
