# tempo_cal timing constraints: logic clock 4 MHz, edge stores, ports

# Logic clock: tempo_clocks' LCLK, 250 ns
create_clock -name clk -period 250 [get_ports CLK]

# CAL_START clocks its edge store (req_n), whose output reaches the CLK
# domain as an asynchronous clear and as data, taken at CLK falls by run_n
# and held half a period before any CLK rise uses it
create_clock -name cal_start -period 250 [get_ports CAL_START]

# Crossings: bounded in delay (10 ns, far inside the half period), no hold
# relation between unrelated clocks
foreach {from to} {clk cal_start cal_start clk} {
  set_max_delay 10 -from [get_clocks $from] -to [get_clocks $to]
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

# PD and RATE are asynchronous. PD presets and clears registers; the first
# CLK edge after it is a fall, at least half a period before any rise. RATE
# is taken at CLK falls by a first stage that has half a period to resolve.
set_input_delay 0 -clock clk [get_ports {PD RATE}]
set_max_delay 10 -from [get_ports {PD RATE}]
set_false_path -hold -from [get_ports {PD RATE}]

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
# reset the integrating outputs; its rise only starts that reset late, and
# it falls through nothing else (where done rises, ph falls). TRIM
# settles inside the first period's output reset (PH1, 122 ns); CAL_EN and
# CAL_DONE change once, at the end, where a late CAL_EN moves the first
# track by a period: 10 ns for these. run_n, on CLK falls, moves CAL_FIRST
# only through its clear (a CAL_START edge): 10 ns.
set_load 0.02 [all_outputs]
set_max_delay 10 -rise_from [get_clocks clk] -to [get_ports CAL_FIRST]
set_max_delay 2 -from [get_cells ph*] -fall_to [get_ports CAL_FIRST]
set_max_delay 10 -rise_from [get_clocks clk] -to [get_ports {TRIM[*] CAL_EN CAL_DONE}]
set_max_delay 10 -fall_from [get_clocks clk] -to [all_outputs]
# SKIP, THR and VEN go to the clock block: SKIP, latched while PH1 is low,
# changes at CLK falls 126 ns before the next PH1 rise and must reach S2
# within PH2 (124 ns); THR sets the bias; VEN's rise is delayed by ~40 ns
# there. 10 ns for each.
set_max_delay 10 -rise_from [get_clocks clk] -to [get_ports {SKIP THR VEN}]
set_min_delay 0 -from [get_clocks clk] -to [get_ports {TRIM[*] CAL_EN CAL_FIRST CAL_DONE}]
# No hold relation at SKIP's, THR's and VEN's receivers: a latch open while
# PH1 is low, a bias line, an RC
set_false_path -hold -to [get_ports {SKIP THR VEN}]

# 5% derate, in the flow and in the timing of the routed result
set_timing_derate -early 0.95
set_timing_derate -late 1.05
