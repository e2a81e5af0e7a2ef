# Mask control flow, IHP SG13G2

export DESIGN_NAME = pixel_ctrl
export PLATFORM = ihp-sg13g2

flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_dir := $(abspath $(flow_dir)/..)

export VERILOG_FILES = $(project_dir)/rtl/pixel_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(flow_dir)/constraint.sdc

# Repair at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Die and core
# The platform's TopMetal ring needs 17.5 um between core and die edge.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 17.5 17.5 42.5 42.5
export PLACE_DENSITY = 0.5
export PDN_TCL = $(flow_dir)/pdn.tcl

# Fill after routing
# Decap cells are left out of the fill because they are placed after the detailed router has checked
# the layout.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Tracks on the cells' grid
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
