# cahow_ctrl on the OpenROAD flow

CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(abspath $(CTRL_FLOW_DIR)/..)
STDCELL_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

# design
export DESIGN_NAME = cahow_ctrl
export DESIGN_NICKNAME = cahow_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(CTRL_ROOT)/rtl/cahow_ctrl.sv
export SDC_FILE = $(CTRL_FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 31250

# corners from the kit's Liberty, which bracket the IP's supply range
export SLOW_LIB_FILES = $(STDCELL_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export CDL_FILE = $(STDCELL_DIR)/cdl/sg13g2_stdcell.cdl

# floorplan of 45.12 by 45.36 um, 94 sites and 12 rows
export DIE_AREA = 0 0 45.12 45.36
export CORE_AREA = 2.88 3.78 42.24 41.58
export PLACE_DENSITY = 0.7
export PDN_TCL = $(CTRL_FLOW_DIR)/pdn.tcl

# tracks on the cells' grid, and a lighter layer adjustment
export MAKE_TRACKS = $(CTRL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl

# clock tree within Liberty's fanout limit of 8
# Only wake_clk gets a tree. clk drives the hold gate alone, and block_clk the synchroniser and
# the wake gate, so they need no buffer, and a buffer on clk would toggle in OFF and with rdy
# high from the supply that the amplifier shares.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -clk_nets wake_clk

# Fill without decaps, because write_cdl leaves decap cells out of the CDL and LVS would then
# find their devices in the layout only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
