# ORFS design configuration of the logic (pam4tx_logic) on asap7; paths from the project root
export DESIGN_NAME        = pam4tx_logic
export PLATFORM           = asap7
export PROJECT_ROOT      ?= $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/pam4tx_logic.sdc
export IO_CONSTRAINTS     = $(PROJECT_ROOT)/flow/io.tcl

# the analog of the slice is LVT, and so are the cells
export ASAP7_USE_VT       = LVT

# synthesis at the slow corner; repair and timing at both
export CORNER             = WC
export CORNERS            = WC BC
export WC_LIB_FILES       = $(WC_NLDM_LIB_FILES)
export BC_LIB_FILES       = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 5

# the platform's list, and the Q flop, whose clock-to-q is 20 ps longer than QN and an inverter at the
# d2g pins; override, because the platform sets the list after this file
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* DFFHQx4_ASAP7_75t_L

# d2g leaves its flops straight for the pins; ck2g is left out of the tree (flow/pre_cts.tcl)
export BUFFER_PORTS_ARGS  = -inputs
export PRE_CTS_TCL        = $(PROJECT_ROOT)/flow/pre_cts.tcl
export CTS_ARGS           = -sink_clustering_enable -repair_clock_nets -clk_nets ck1g

export CORE_UTILIZATION   = 55
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.70

export SKIP_LAST_GASP    ?= 1

# adders from the prefix carry network rather than chains of full-adder cells, which are too slow
# for the sequencer's sums at 1 GHz
export ADDER_MAP_FILE     =

# the trim decoder is a 4096-word case table that yosys infers as a ROM; it is mapped to gates
export SYNTH_MEMORY_MAX_BITS = 49152

# the bench reads its own figures from OpenSTA; the flow's metric reports only cost time
export SKIP_REPORT_METRICS = 1
