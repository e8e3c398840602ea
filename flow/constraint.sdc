# ----------------------------------------------------------------------------
# constraint.sdc    timing of figmar_bist at 100 MHz
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Macro pin figures
# ----------------------------------------------------------------------------
# The figmar macro's pin figures at CLK. Setup and hold apply to CE, WE, A
# and D and are the pin_timing bench's worst over ss and ff, rounded to the
# failing side. Q changes no earlier than q_min (the bench's earliest, ff)
# and is valid by q_max (the specification's access limit).

set macro_setup_ns 0.29
set macro_hold_ns  -0.18
set macro_q_max_ns 3.5
set macro_q_min_ns 0.88

current_design figmar_bist

# ----------------------------------------------------------------------------
# Clock and derate
# ----------------------------------------------------------------------------

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Port groups
# ----------------------------------------------------------------------------

set macro_outputs [get_ports {mem_ce mem_we mem_addr[*] mem_d[*]}]
set macro_inputs  [get_ports {mem_q[*]}]
set chip_inputs   [get_ports {rst_n sys_ce sys_we sys_addr[*] sys_d[*] test start checker}]
set chip_outputs  [get_ports {sys_q[*] done fail fail_addr[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Macro side
# ----------------------------------------------------------------------------
# The macro's CLK is taken to arrive with the block's clk port, so its
# figures apply at the ports unchanged.

set_output_delay -clock clk -max $macro_setup_ns            $macro_outputs
set_output_delay -clock clk -min [expr {-$macro_hold_ns}]   $macro_outputs
set_input_delay  -clock clk -max $macro_q_max_ns            $macro_inputs
set_input_delay  -clock clk -min $macro_q_min_ns            $macro_inputs

# ----------------------------------------------------------------------------
# Chip side
# ----------------------------------------------------------------------------
# The system port and the tester pins get a fifth of the period for setup.
# Their hold budget is zero, so the mux paths to the macro must carry the
# whole hold time of the macro.

set chip_budget_ns [expr {0.2 * $clk_period}]

set_input_delay  -clock clk -max $chip_budget_ns $chip_inputs
set_input_delay  -clock clk -min 0.0             $chip_inputs
set_output_delay -clock clk -max $chip_budget_ns $chip_outputs
set_output_delay -clock clk -min 0.0             $chip_outputs
