# ============================================================================
#  lomvco_cal.sdc  constraints of the calibration search
# ============================================================================
# Sign-off reads the layout flat, so only ports and leaf pins are named here.
# Registers keep the names that synthesis gives them (count[3]$_DFFE_PN0P_),
# and the patterns leave the cell suffix open.

# ----------------------------------------------------------------------------
#  Clocks
# ----------------------------------------------------------------------------

# clk_ref and clk_div are asynchronous. Clock groups are not used because
# they would also remove the count bus's max delay below.
create_clock -name clk_ref -period 6.4 [get_ports clk_ref]
create_clock -name clk_div -period 2.5 [get_ports clk_div]

# The flow repairs against the same 5% derate as sign-off
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
#  Ports
# ----------------------------------------------------------------------------

set port_budget [expr {0.2 * 6.4}]
set ref_inputs  [get_ports {rst_n start target[*]}]
set ref_outputs [get_ports {code[*] busy done error}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  -clock clk_ref -max $port_budget $ref_inputs
set_input_delay  -clock clk_ref -min 0.0          $ref_inputs
set_output_delay -clock clk_ref -max $port_budget $ref_outputs
set_output_delay -clock clk_ref -min 0.0          $ref_outputs

# ----------------------------------------------------------------------------
#  Crossings
# ----------------------------------------------------------------------------

# First flop of the window enable's synchronizer into clk_div
set_false_path -from [get_pins {window_enable*/CLK}] -to [get_pins {enable_sync[0]*/D}]

# First flop of the acknowledge's synchronizer back into clk_ref
set_false_path -from [get_pins {enable_sync[1]*/CLK}] -to [get_pins {ack_sync[0]*/D}]

# Release of rst_n into clk_div. The reset reaches both flops of the
# synchronizer, and at release the second still holds the first's 0, so
# only div_reset_sync[0] can go metastable. In clk_ref the release stays
# timed as a clk_ref input, as does start into its synchronizer.
set_false_path -from [get_ports rst_n] -to [get_pins {div_reset_sync[*]*/RESET_B}]

# Count bus. It is read in clk_ref only after the acknowledge has fallen,
# when the counter has stopped, so a max delay of one clk_ref period from the
# counter's flops bounds it. It must stay the only exception on these paths,
# because a false path would override it.
set_max_delay 6.4 -from [get_pins {count[*]*/CLK}] -to [get_clocks clk_ref]
