# Sequencer flow configuration

export DESIGN_NAME = romsi_sequencer
export PLATFORM = sky130hd

# sources
SEQUENCER_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(SEQUENCER_FLOW)/../rtl/romsi_sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc

# Pass the constraints to the post-CTS script under a name of their own, because the flow
# unsets SDC_FILE before that script runs.
export SEQUENCER_SDC = $(SEQUENCER_FLOW)/constraint.sdc

# Give synthesis the 20 ns period, which the flow cannot read from this SDC.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# Time the slow and fast corners in every repair. These two views bound the macro's slow
# (ss, 1.7 V, 0 C) and fast (ff, 1.9 V, 70 C) corners from outside.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.5

# Repair hold to a margin of 0.1 ns. The flow times both corners in one session, and the
# margin covers the small difference from timing one corner at a time.
export HOLD_SLACK_MARGIN = 0.1

# Repair timing after the tree in the post-CTS script, which reads the SDC again once the tree
# is built, in place of the flow's own repair step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_FLOW)/post_cts.tcl

# Build the tree without dummy loads. Once mode_held was added, CTS balanced a leaf with a
# dummy buffer whose output has no net, so no corner could annotate it with parasitics. These are
# the flow's own CTS arguments plus that option.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load

# run limits
export NUM_CORES = 2
export OR_SEED = 1
