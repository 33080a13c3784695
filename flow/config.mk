# tempo_cal through ORFS on sky130hd (read by flow/run.sh)
export DESIGN_NAME     = tempo_cal
export DESIGN_NICKNAME = tempo_cal
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(TEMPO_ROOT)/rtl/tempo_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TEMPO_ROOT)/flow/tempo_cal.sdc
# SDC_FILE is unset after CTS; post_cts.tcl reads it under this name
export TEMPO_SDC          = $(TEMPO_ROOT)/flow/tempo_cal.sdc

# Repaired at both ends of the kit: slow for setup, fast for hold (-40 C
# is the slower end at 1.60 V for these paths, the faster one at 1.95 V)
HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair after the tree with the SDC read again (propagated clocks)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TEMPO_ROOT)/flow/post_cts.tcl

# Every cell leaks in power-down (the budget: ~0.5 uA by the Liberty at ff,
# 100 C, 1.95 V). Drive 1 only, and no combinational cell leaking more than
# 2.3 nA there but one buffer of each use: NAND, NOR, AOI and OAI cells and
# the low-power inverter (0.14 nA against 3.9 for inv_1) remain.
export DONT_USE_CELLS += $(shell python3 $(TEMPO_ROOT)/flow/leaky_cells.py \
    $(HD_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib 2.3)
# ABC's speed script, not its area script: it maps to wider NAND, NOR, AOI
# and OAI cells, which leak less per function than two-input gates (487 nA
# against 499 nA for the whole netlist when this was chosen)
export ABC_AREA = 0
# No placement-time buffering, no port buffers (the loads are ~20 fF)
export GPL_TIMING_DRIVEN = 0
export DONT_BUFFER_PORTS = 1
# No clock tree: LCLK, tempo_clocks' inverter, drives the 19 clock pins of
# this 50 um core directly (27 fF of wire and ~35 fF of pins); only
# CAL_START's net, one pin, is given to CTS
export CTS_ARGS = -clk_nets CAL_START -buf_list sky130_fd_sc_hd__clkbuf_1 \
    -root_buf sky130_fd_sc_hd__clkbuf_1 -dont_use_dummy_load
# The netlist of the synthesis is kept, not re-buffered for timing
export REMOVE_ABC_BUFFERS = 1

# 20 flip-flops and ~60 small gates: a small fixed core, room for the grid
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5
export EQUIVALENCE_CHECK = 0
# The 3-bit pair count maps better without the platform's adder cells
export ADDER_MAP_FILE :=
