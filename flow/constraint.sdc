# ---------------------------------------------------------------------------
# constraint.sdc : pll_ctrl timing constraints, sky130hd
# ---------------------------------------------------------------------------
current_design pll_ctrl

# ================================================================ clocks
create_clock -name clk_ctl  -period 16.0 [get_ports clk_ctl]
create_clock -name ref_div2 -period 16.0 [get_ports ref_div2]

# The feedback count is timed at 13 ns, because fb_div2 reaches 72.9 MHz
# while the search tries the fastest band (4.52 GHz) with N = 31.
create_clock -name fb_div2  -period 13.0 [get_ports fb_div2]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Each divided clock only feeds its own Gray counter, which crosses into
# clk_ctl through two-flop synchronisers, so the three clocks are unrelated.
set_clock_groups -asynchronous \
    -group [get_clocks clk_ctl] \
    -group [get_clocks ref_div2] \
    -group [get_clocks fb_div2]

# ================================================================ derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ================================================================ drive and load
set apb_inputs  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready}]
set status      [get_ports {lock lol band[*] nsel en_bias en_vco en_cp en_div cmp_clk}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $apb_inputs
set_load 0.010 [all_outputs]

# ================================================================ port budgets
# A slow APB bus at 62.5 MHz: the master's flops and wires take 5 ns of
# the 16 ns cycle on each side, which leaves 6 ns for a read through prdata.
set_input_delay  -clock clk_ctl -max 5.0 $apb_inputs
set_input_delay  -clock clk_ctl -min 1.0 $apb_inputs
set_output_delay -clock clk_ctl -max 5.0 $apb_outputs
set_output_delay -clock clk_ctl -min 0.0 $apb_outputs
set_output_delay -clock clk_ctl -max 5.0 $status
set_output_delay -clock clk_ctl -min 0.0 $status

# ================================================================ asynchronous inputs
# rst_n asserts at once and is released through the two-flop reset
# synchroniser, so its port paths are not timed.
set_false_path -from [get_ports rst_n]

# The comparators and the standby pin enter through two-flop synchronisers.
set_false_path -from [get_ports {cmp_hi cmp_lo standby}]
