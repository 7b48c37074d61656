# ------------------------------------------------------------------------------
# dufcal_logic.sdc  Timing constraints of the dufcal logic
# ------------------------------------------------------------------------------

set period 62.5

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# The engine clock gets no clock of its own. OpenSTA carries clk through the
# latch clock gate engine_gate and checks GATE against CLK from the cell's own
# gating arcs.

# COMP_CLK (compare & ~clk) is forwarded to the comparator as a clock. It is
# declared on its port as an inverted copy of clk, and -combinational keeps its
# latency to the gate path alone instead of tracing through the compare register.
create_generated_clock -name comp_clk -source [get_ports clk] -divide_by 1 \
  -invert -combinational [get_ports comp_clk]

# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

# Every output drives a receiver of about 10 fF
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# ------------------------------------------------------------------------------
# Comparator decisions
# ------------------------------------------------------------------------------

# The SR latch holds its decision through the high half of the clock. The
# comparator evaluates from the falling edge (31.25 ns) and resolves within
# 12 ns, so a decision arrives 31.25 ns to 43.25 ns after the rising edge.
set comparator [get_ports {comp_p comp_n}]
set_input_delay -clock clk -max 43.25 $comparator
set_input_delay -clock clk -min 31.25 $comparator

# ------------------------------------------------------------------------------
# Reset and start request
# ------------------------------------------------------------------------------

# Both inputs are asynchronous and enter through synchronisers (rst_n releases
# the two-stage reset synchroniser, cal_start the three-stage start one). The
# setup and recovery checks are replaced by a 10 ns bound on the route to the
# first stage, and the hold and removal checks are dropped.
set asynchronous [get_ports {rst_n cal_start}]
set_input_delay -clock clk 0 $asynchronous
set_max_delay -ignore_clock_latency -from $asynchronous 10
set_false_path -hold -from $asynchronous

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# The analog blocks and the host act on the clock edge after an output changes.
# Every output must settle within 6.25 ns (a tenth of the period) of the edge
# that launches it, which leaves the DAC 25 ns to settle before the comparator
# evaluates. The receivers hold nothing past the edge, so the minimum is zero.
# The budgets count from the edge at the clk pin, where the analog blocks see
# it too, so the latency of the clock tree counts against the logic.
set budget [expr {$period - 6.25}]
set rising [get_ports {code[*] valid cal_done cal_fail cal_sel zero drv_en d[*] att[*] gng_en}]
set_output_delay -clock clk -max $budget $rising
set_output_delay -clock clk -min 0      $rising

# SAMPLE is launched on the falling edge, so its budget counts from that edge
set_output_delay -clock clk -clock_fall -max $budget [get_ports sample]
set_output_delay -clock clk -clock_fall -min 0      [get_ports sample]

# TOP_RESET rises from a rising-edge register and falls from a falling-edge
# one, so each edge gets the budget from the edge that launches it. The
# pairs of opposite edges would demand that a change settle before it is
# launched, and are dropped for setup.
set top_reset [get_ports top_reset]
set_output_delay -clock clk -max $budget $top_reset
set_output_delay -clock clk -min 0      $top_reset
set_output_delay -clock clk -clock_fall -max $budget -add_delay $top_reset
set_output_delay -clock clk -clock_fall -min 0      -add_delay $top_reset
set_false_path -setup -rise_from [get_clocks clk] -through $top_reset -fall_to [get_clocks clk]
set_false_path -setup -fall_from [get_clocks clk] -through $top_reset -rise_to [get_clocks clk]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05
