// ---------------------------------------------------------------------------
// pll_ctrl_checks.sv : concurrent assertions bound into pll_ctrl
// ---------------------------------------------------------------------------
// Read by Verilator only, because Icarus refuses assert property.
module pll_ctrl_checks
  import pll_ctrl_pkg::*;
(
  input logic       clk_ctl,
  input logic       reset_n,
  input pll_state_e state,
  input logic [4:0] band,
  input logic       nsel_q,
  input logic       manual_q,
  input logic       cmp_clk,
  input logic       en_bias,
  input logic       en_vco,
  input logic       en_cp,
  input logic       en_div,
  input logic       en_frac,
  input logic       frac_q,
  input logic       clock_open,
  input logic       enable_q,
  input logic       standby_any,
  input logic       apb_write,
  input logic       lock_q,
  input logic       lol_q,
  input logic       cal_valid_q,
  input logic       cal_done_q,
  input logic       cal_fail_q,
  input logic       in_window,
  input logic       user_restart,
  input logic       pready
);

  string case_name;
  int    failures;
  int    since_change;
  logic  searching;
  logic  [4:0] band_last;

  initial begin
    failures = 0;
    if (!$value$plusargs("case=%s", case_name))
      case_name = "unnamed";
  end

  function automatic void report(string what);
    failures++;
    $display("fail %s: assertion %s at %0.3f us", case_name, what, $realtime / 1000.0);
  endfunction

  // ================================================================ settle counter
  // Cycles from the edge that set the band, or restarted the search, up to
  // the edge being judged.
  assign searching = (state == ST_SEARCH);

  always_ff @(posedge clk_ctl) begin
    band_last <= band;
    if (!reset_n || user_restart || !searching)
      since_change <= 0;
    else if (band != band_last)
      since_change <= 1;
    else
      since_change <= since_change + 1;
  end

  // ================================================================ enables
  assert property (@(posedge clk_ctl) disable iff (!reset_n)
    en_bias == (state != ST_RESET && state != ST_STANDBY))
    else report("en_bias does not follow the state");

  assert property (@(posedge clk_ctl) disable iff (!reset_n)
    (en_vco && en_div) == (state != ST_RESET && state != ST_STANDBY && state != ST_BIAS))
    else report("oscillator and divider enables do not follow the state");

  assert property (@(posedge clk_ctl) disable iff (!reset_n)
    en_vco == en_div)
    else report("oscillator and divider enables differ");

  assert property (@(posedge clk_ctl) disable iff (!reset_n)
    en_cp == (state == ST_SEARCH || state == ST_TRACK || state == ST_FAIL))
    else report("pump enable does not follow the state");

  assert property (@(posedge clk_ctl) disable iff (!reset_n)
    en_cp |-> en_vco && en_bias)
    else report("pump enabled ahead of the bias or the oscillator");

  assert property (@(posedge clk_ctl) disable iff (!reset_n)
    en_frac == (frac_q && state == ST_TRACK))
    else report("en_frac does not follow frac in TRACK");

  // ================================================================ clock gate
  assert property (@(posedge clk_ctl) disable iff (!reset_n)
    (state != ST_RESET && state != ST_STANDBY) |-> clock_open)
    else report("sequencer clock gated outside RESET and STANDBY");

  assert property (@(posedge clk_ctl) disable iff (!reset_n)
    (state == ST_STANDBY && enable_q && standby_any && !apb_write && !$past(apb_write)) |-> !clock_open)
    else report("sequencer clock running in STANDBY");

  assert property (@(posedge clk_ctl) disable iff (!reset_n)
    cmp_clk |-> (state == ST_SEARCH || state == ST_TRACK || state == ST_FAIL))
    else report("cmp_clk outside SEARCH, TRACK and FAIL");

  // ================================================================ band
  assert property (@(posedge clk_ctl) disable iff (!reset_n)
    (state == ST_TRACK && !manual_q) |=> (state != ST_TRACK || $stable(band)))
    else report("band changed in TRACK");

  assert property (@(posedge clk_ctl) disable iff (!reset_n)
    (state == ST_STANDBY && !manual_q) |=> $stable(band))
    else report("band changed in STANDBY");

  assert property (@(posedge clk_ctl) disable iff (!reset_n)
    $rose(cmp_clk) && searching |-> since_change >= SETTLE_CYCLES)
    else report("comparators strobed before the settling wait");

  // ================================================================ calibration flags
  assert property (@(posedge clk_ctl) disable iff (!reset_n)
    $rose(cal_valid_q) |-> $past(state) == ST_SEARCH && $past(in_window) && $stable(nsel_q))
    else report("cal_valid set outside the end of a search");

  assert property (@(posedge clk_ctl) disable iff (!reset_n)
    cal_valid_q |-> cal_done_q && !cal_fail_q)
    else report("cal_valid without cal_done or with cal_fail");

  assert property (@(posedge clk_ctl) disable iff (!reset_n)
    (searching && !$past(searching)) |-> (band == BAND_START && !cal_valid_q && !cal_done_q))
    else report("search entered without band 16 and cleared flags");

  // ================================================================ lock
  assert property (@(posedge clk_ctl) disable iff (!reset_n)
    lock_q |-> state == ST_TRACK)
    else report("lock outside TRACK");

  assert property (@(posedge clk_ctl) disable iff (!reset_n)
    $rose(lol_q) |-> $past(lock_q) && !lock_q)
    else report("lol raised without a lock to lose");

  assert property (@(posedge clk_ctl) disable iff (!reset_n)
    pready)
    else report("pready low");

endmodule

bind pll_ctrl pll_ctrl_checks u_checks (.*);
