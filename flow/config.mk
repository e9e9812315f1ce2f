export DESIGN_NAME = dootick_logic
export DESIGN_NICKNAME = dootick_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(DOOTICK_ROOT)/rtl/dootick_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DOOTICK_ROOT)/flow/constraint.sdc

# slow corner for setup, fast corner for hold
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Synthesis maps on the typical Liberty. At ss_n40C_1v60 the full-adder and maj3
# cells cost about 1 ns a bit and stacked ORs, NORs and 4-input muxes 1 to 1.5 ns,
# so adders are left to the prefix map and those cells are not used.
export ADDER_MAP_FILE =
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or3b_* sky130_fd_sc_hd__or4_* \
    sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* sky130_fd_sc_hd__nor3_* \
    sky130_fd_sc_hd__nor3b_* sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__nor4b_* \
    sky130_fd_sc_hd__nor4bb_* sky130_fd_sc_hd__maj3_* sky130_fd_sc_hd__mux4_* \
    sky130_fd_sc_hd__a2111o_* sky130_fd_sc_hd__a2111oi_* sky130_fd_sc_hd__o2111a_* \
    sky130_fd_sc_hd__o2111ai_* sky130_fd_sc_hd__o311a_* sky130_fd_sc_hd__o311ai_* \
    sky130_fd_sc_hd__o32a_* sky130_fd_sc_hd__o32ai_* sky130_fd_sc_hd__o41a_* \
    sky130_fd_sc_hd__o41ai_* sky130_fd_sc_hd__o221ai_* sky130_fd_sc_hd__o2bb2a_*

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.65

# Run time on one thread: the placement skips its routability loop, and the repair its
# last gasp and its second pass after global routing, which took five of the flow's
# minutes for a few tenths of a ns. The final report still times the routed design.
export GPL_ROUTABILITY_DRIVEN = 0
export SKIP_LAST_GASP = 1
export SKIP_INCREMENTAL_REPAIR = 1

# Repair leaves headroom under the slew and capacitance limits, which routing eats into.
export SLEW_MARGIN = 20
export CAP_MARGIN = 20
export TNS_END_PERCENT = 100
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.1
