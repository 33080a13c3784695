# tempo_cal timing constraints: logic clock 4 MHz, edge stores, ports

# Logic clock: tempo_clocks' LCLK, 250 ns
create_clock -name clk -period 250 [get_ports CLK]

# CAL_START and PD clock only their edge stores (req_n, intr_n); their
# outputs reach the CLK domain as asynchronous clears and data, taken at
# CLK falls by run_n and held half a period before any CLK rise uses them
create_clock -name cal_start -period 250 [get_ports CAL_START]
create_clock -name pd -period 250 [get_ports PD]

# Crossings: bounded in delay (10 ns, far inside the half period), no hold
# relation between unrelated clocks
foreach {from to} {clk cal_start clk pd cal_start clk pd clk cal_start pd pd cal_start} {
  set_max_delay 10 -from [get_clocks $from] -to [get_clocks $to]
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty 0.25 [all_clocks]
set_clock_transition 0.2 [all_clocks]
set_input_transition 0.2 [all_inputs]

# COMP: the comparator's latch, strobed at a PH2 rise (LCLK's fall, 124 ns
# after its rise) and decided within 20 ns: valid 100 ns before the CLK
# rise that takes it; it changes only at a strobe
set_input_delay -clock clk -max 150 [get_ports COMP]
set_input_delay -clock clk -min 120 [get_ports COMP]

# Outputs, ~20 fF each. CAL_FIRST falls within 2 ns of the CLK rise that
# starts a second period (ph rises): the PH1 rise 2 ns after LCLK must not
# reset the integrating outputs; its rise only starts that reset late. The pair count k moves CAL_FIRST only at
# the search's end, where ph falls with it and CAL_EN turns the reset on
# anyway; TRIM settles inside the first period's output reset (PH1,
# 122 ns); CAL_EN and CAL_DONE change once, at the end, where a late CAL_EN
# moves the first track by a period: 10 ns for these. run_n, on CLK falls,
# moves CAL_FIRST only through its clear (a CAL_START edge): 10 ns.
set_load 0.02 [all_outputs]
set_max_delay 2 -rise_from [get_clocks clk] -fall_to [get_ports CAL_FIRST]
set_max_delay 10 -rise_from [get_clocks clk] -rise_to [get_ports CAL_FIRST]
set_max_delay 10 -from [get_cells k*] -to [get_ports CAL_FIRST]
set_max_delay 10 -rise_from [get_clocks clk] -to [get_ports {TRIM[*] CAL_EN CAL_DONE}]
set_max_delay 10 -fall_from [get_clocks clk] -to [all_outputs]
set_min_delay 0 -from [get_clocks clk] -to [all_outputs]

# 5% derate, in the flow and in the timing of the routed result
set_timing_derate -early 0.95
set_timing_derate -late 1.05
