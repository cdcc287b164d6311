# Kavlin-Core logic (kavlin_ctrl) through the installed OpenROAD flow on ASAP7 cells at 250 MHz.
# Read by `make -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=<this file>` from a run folder outside the
# sources (flow/run.sh; the bench `flow`). Each setting carries its reason.

# the project's root, two levels up from this file (the flow includes it by its absolute path)
KAVLIN_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# the logic's top (architecture, section 7)
export DESIGN_NAME     = kavlin_ctrl
# run folders are named after the top
export DESIGN_NICKNAME = kavlin_ctrl
# the specification's kit
export PLATFORM        = asap7

# every module of rtl/ (one a file); the benches under rtl/tb are not in this list
export VERILOG_FILES   = $(sort $(wildcard $(KAVLIN_ROOT)/rtl/*.sv))
# SystemVerilog (logic, always_ff, int parameters): Yosys's built-in slang front end
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE        = $(KAVLIN_ROOT)/flow/kavlin_ctrl.sdc

# Synthesis maps at the slow corner (WC: SS, 0.63 V, 100 C), so that ABC sizes for the corner
# that limits setup; the platform's default would be the fast one.
export CORNER          = WC
# Placement, the clock tree and routing time and repair both corners in one session: setup is
# set by the slow corner, hold by the fast one (BC: FF, 0.77 V, 25 C).
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# Hold is repaired to +25 ps, not 0: the flow's estimate before routing and its last report
# after extraction differ by up to about 25 ps on a small block (the tool notes of this machine).
export HOLD_SLACK_MARGIN  = 25
# Setup likewise to +25 ps, for the same difference between the placement-time estimate and the
# routed, extracted netlist.
export SETUP_SLACK_MARGIN = 25

# Floorplan: about 2,000 cells of ASAP7 fit in a square core at 40 % utilisation with room for
# the hold buffers the fast corner asks for and an easy route (no congestion, DRC 0 first time).
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
# um of ring between core and die for the I/O pins' access
export CORE_MARGIN       = 2
# the platform's own value: cells spread, wires short
export PLACE_DENSITY     = 0.60

# The detailed router's only seed, fixed, so that a rerun gives the same layout and figures.
export OR_SEED           = 1

# The corner report of the final, extracted layout (worst setup and hold slack at each corner
# apart, power at 250 MHz): written into the run's reports by the flow's own final step.
export POST_FINAL_REPORT_TCL = $(KAVLIN_ROOT)/flow/corner_report.tcl

# The final report's static IR-drop analysis of VDD and VSS (the platform sets both nets'
# voltages) is left out: no figure of the bench reads it, and the logic's supply grid is the
# platform's own.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
