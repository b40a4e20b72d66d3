// ---------------------------------------------------------------------------
// intact_checker.sv : drift range and wake assertions of the model
// ---------------------------------------------------------------------------
`timescale 1ns/1fs

module intact_checker
  import pll_ctrl_pkg::*;
#(
  parameter int RELOCK_CYCLES = 625          // 10 us of clk_ctl
) (
  input  logic       clk_ctl,
  input  logic       drift_on,               // drift and supply-step span
  input  real        vint,
  input  real        vdd_v,
  input  logic       woke_valid,             // woken from standby with cal_valid set, not yet relocked
  input  pll_state_e state,
  output int         failures
);

  localparam real PUMP_FLOOR    = 0.25;
  localparam real PUMP_HEADROOM = 0.30;

  int wake_cycles;

  initial begin
    failures = 0;
    wake_cycles = 0;
  end

  always @(posedge clk_ctl) wake_cycles <= woke_valid ? wake_cycles + 1 : 0;

  // ================================================================ drift range
  vint_in_pump_range: assert property (@(posedge clk_ctl) disable iff (!drift_on)
      vint >= PUMP_FLOOR && vint <= vdd_v - PUMP_HEADROOM)
    else begin
      failures++;
      if (failures <= 5) $display("%t assertion vint_in_pump_range: vint %0.4f V", $realtime, vint);
    end

  // ================================================================ wake
  wake_skips_search: assert property (@(posedge clk_ctl) woke_valid |-> state != ST_SEARCH)
    else begin
      failures++;
      if (failures <= 5) $display("%t assertion wake_skips_search", $realtime);
    end

  wake_relocks: assert property (@(posedge clk_ctl) woke_valid |-> wake_cycles <= RELOCK_CYCLES)
    else begin
      failures++;
      if (failures <= 5) $display("%t assertion wake_relocks: no lock %0d cycles after the wake", $realtime, wake_cycles);
    end

endmodule
