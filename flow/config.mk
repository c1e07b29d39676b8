# trova_sar on sky130hd through the stock OpenROAD flow
#   make -C $FLOW_HOME DESIGN_CONFIG=$PWD/flow/config.mk WORK_HOME=$PWD/build/flow

TROVA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
TROVA_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trova_sar
export PLATFORM = sky130hd
export VERILOG_FILES = $(TROVA_ROOT)/rtl/trova_sar.sv
export SDC_FILE = $(TROVA_ROOT)/flow/trova_sar.sdc

# SDC_FILE is unset by the time the clock tree is built, so the hooks read it under this name
export TROVA_SDC = $(TROVA_ROOT)/flow/trova_sar.sdc
export TROVA_PADDING_TCL = $(TROVA_ROOT)/flow/padding.tcl

export NUM_CORES = 2

# synthesis
# The flow reads the period from the SDC as if it were in ps, so it is given
# here. The logic has half a period to spare, so ABC maps for area.
export ABC_CLOCK_PERIOD_IN_PS = 41667
export ABC_AREA = 1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# buffers
# The logic's current counts against the converter's supply budget, and the
# block has slack to spare, so the clock tree is built of small buffers. The
# stock tree (eleven clkbuf_4, a dummy load and delay buffers) took the
# converter from 41.4 to 45.6 uA at tt and VSW's droop from 13 to 23 mV.
# The ports stay unbuffered: each drives or is driven by a clamp or latch
# beside the block, and 29 port buffers lengthened the kit-gate benches by
# about a third.
export DONT_USE_CELLS += sky130_fd_sc_hd__clkbuf_16 sky130_fd_sc_hd__buf_16 \
  sky130_fd_sc_hd__buf_12 sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__buf_8
export DONT_BUFFER_PORTS = 1
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -buf_list {sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2} \
  -sink_clustering_size 30 -sink_clustering_max_diameter 100 \
  -dont_use_dummy_load -no_insertion_delay

# timing corners
# The stock flow repairs one corner, so it gets both extremes of the kit's Liberty.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(TROVA_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(TROVA_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# timing repair after the tree
# Repair runs in the POST_CTS hook instead, once the SDC is read again with
# propagated clocks, so that port budgets count from the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TROVA_ROOT)/flow/post_cts.tcl

# tie cell padding before every legalisation
export PRE_DETAIL_PLACE_TCL = $(TROVA_PADDING_TCL)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(TROVA_PADDING_TCL)
export PRE_CTS_TCL = $(TROVA_PADDING_TCL)
export PRE_GLOBAL_ROUTE_TCL = $(TROVA_PADDING_TCL)
export PRE_DETAIL_ROUTE_TCL = $(TROVA_PADDING_TCL)

# per-corner slack and the netlist for simulation
export POST_FINAL_REPORT_TCL = $(TROVA_ROOT)/flow/final.tcl
