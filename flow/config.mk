export FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
# the SDC reads the bench's and the limits file's figures from the project's root
export DULMAC_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = $(DULMAC_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/sequencer.sdc

# ABC takes picoseconds, the SDC nanoseconds
export ABC_CLOCK_PERIOD_IN_PS := $(shell awk '$$1 == "set" && $$2 == "period" {print $$3 * 1000}' $(SDC_FILE))

# corners
# The stock flow repairs one corner unless it is given both.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
# The repair sees only the slow corner's output limits, and the routed controls fill a larger share of the
# limit at the fast corner, so the slow corner is repaired with a margin that carries to the fast one.
export SETUP_SLACK_MARGIN = 0.1

# registers
# Map the registers that reset to 1 onto reset flops with inverters, because the kit's set flops are the
# slowest from CLK to Q (1.27 ns for dfstp_1 into 8.7 fF at the slow corner, 0.77 ns for dfrtp_1).
export DONT_USE_CELLS += sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
  sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 \
  sky130_fd_sc_hd__dfbbp_1 sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2

# floorplan
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.5

# legalisations
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl

# ports
# The registers drive the ports themselves. The column's kit buffers follow every control, and an output
# buffer here would add about 0.25 ns at the slow corner to a clock-to-output limit of 1.295 ns.
export DONT_BUFFER_PORTS = 1
