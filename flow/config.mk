# ORFS configuration of tsense_ctrl on sky130hd

flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_dir := $(abspath $(flow_dir)/..)
kit_lib := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tsense_ctrl
export DESIGN_NICKNAME = tsense_ctrl
export PLATFORM = sky130hd

# slang defines SYNTHESIS, so the clock gate and the ring inverter come out as kit cells
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(project_dir)/rtl/clock_cells.sv $(project_dir)/rtl/tsense_ctrl.sv
export SDC_FILE = $(flow_dir)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 8000

# SDC_FILE is gone by the CTS stage, so the hook reads the constraints under this name
export TSENSE_SDC = $(flow_dir)/constraint.sdc

# The kit's standard corners, which bracket the product's range (ss and ff, 1.78 to 1.82 V,
# -20 to 100 C): at 1.8 V the cells are slowest hot and fastest cold, and ss at 100 C exists
# only at 1.60 V, so these views are slower and faster than any point of it.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(kit_lib)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# ORFS puts a clkdlybuf4s15_1 on every data input, 0.34 ns at the slow corner, and p[1] and
# p[2] have only 0.5 ns to their sampler flops. Only the outputs are buffered.
export BUFFER_PORTS_ARGS = -outputs

# repair
# With the ring tree gone, the count's copy into register A is the closest setup path. The
# wider margin makes the repair buffer it, where a margin of 0.1 left it at 0.13 ns.
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN = 0.15
export TNS_END_PERCENT = 100

# Timing repair after the tree runs in the hook, once the SDC has been read again with
# the tree built, so that the port delays count from the registers' mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_dir)/post_cts.tcl

# ORFS's own tree options, without the padding of every register branch to the clock gate's
# delay. That padding put two buffers ahead of the count, whose copy into register A must
# arrive by the ring's early edge, 2.0 ns after REF.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# conb_1 next to some cells breaks npc.2, so it is padded before every legalisation
export PRE_DETAIL_PLACE_TCL = $(flow_dir)/padding.tcl
export PRE_CTS_TCL = $(flow_dir)/pre_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(flow_dir)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(flow_dir)/padding.tcl
