# ---------------------------------------------------------------------------
# constraint.sdc : pll_ctrl timing constraints, sky130hd
# ---------------------------------------------------------------------------
current_design pll_ctrl

# ================================================================ clocks
create_clock -name clk_ctl  -period 16.0 [get_ports clk_ctl]
create_clock -name ref_div2 -period 16.0 [get_ports ref_div2]

# The search can try the fastest band (4.52 GHz) at N = 28, where fb runs
# at 161 MHz and fb_div2 at half that.
create_clock -name fb       -period 6.2  [get_ports fb]
create_clock -name fb_div2  -period 12.4 [get_ports fb_div2]

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# Each divided clock only feeds its own Gray counter, which crosses into
# clk_ctl through two-flop synchronisers. The modulator's setting crosses
# from clk_ctl into fb through a req/ack handshake. So the clocks are
# unrelated.
set_clock_groups -asynchronous \
    -group [get_clocks clk_ctl] \
    -group [get_clocks ref_div2] \
    -group [get_clocks fb_div2] \
    -group [get_clocks fb]

# ================================================================ derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ================================================================ drive and load
set apb_inputs  [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready}]
set status      [get_ports {lock lol band[*] en_bias en_vco en_cp en_div en_frac cmp_clk}]
set modulus     [get_ports {modulus[*]}]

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

# The counters load the modulus within three q4 cycles of fb at the
# fastest setting (3 x 4 / 4.52 GHz = 2.65 ns), so it must settle by then.
set_output_delay -clock fb -max 3.55 $modulus
set_output_delay -clock fb -min 0.0  $modulus

# ================================================================ asynchronous inputs
# rst_n asserts at once and is released through the two-flop reset
# synchroniser, so its port paths are not timed.
set_false_path -from [get_ports rst_n]

# The comparators and the standby pin enter through two-flop synchronisers.
set_false_path -from [get_ports {cmp_hi cmp_lo standby}]
