// ---------------------------------------------------------------------------
// standby_tb.sv : enable order, standby clock gate and wake, four-state
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
module standby_tb;
  import pll_ctrl_pkg::*;

  logic       clk_ctl;
  logic       rst_n;
  logic       standby;
  logic       psel;
  logic       penable;
  logic       pwrite;
  logic [3:0] paddr;
  logic [7:0] pwdata;
  logic [7:0] prdata;
  logic       pready;
  logic       cmp_hi;
  logic       cmp_lo;
  logic       ref_div2;
  logic       fb_div2;
  logic       fb;
  logic [4:0] band;
  logic [3:0] modulus;
  logic       en_frac;
  logic       en_bias;
  logic       en_vco;
  logic       en_cp;
  logic       en_div;
  logic       cmp_clk;
  logic       lock;
  logic       lol;

  pll_ctrl u_ctrl (.*);

  string case_name;
  int    checks;
  int    failures;
  int cycle;
  int gated_edges;

  // ================================================================ clocks
  always #8.0 clk_ctl = ~clk_ctl;
  always #8.0 ref_div2 = ~ref_div2;
  always #8.0 fb_div2 = ~fb_div2;
  always #4.0 fb = ~fb;

  always @(posedge clk_ctl) cycle++;
  always @(posedge u_ctrl.clk_seq) gated_edges++;

  // ================================================================ helpers
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("fail %s: %s at %0.3f us", case_name, what, $realtime / 1000.0);
    end
  endtask

  task automatic apb_write(input logic [3:0] address, input logic [7:0] data);
    @(posedge clk_ctl);
    #1;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b1;
    paddr   = address;
    pwdata  = data;
    @(posedge clk_ctl);
    #1;
    penable = 1'b1;
    @(posedge clk_ctl);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [3:0] address, output logic [7:0] data);
    @(posedge clk_ctl);
    #1;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(posedge clk_ctl);
    #1;
    penable = 1'b1;
    #1;
    data = prdata;
    @(posedge clk_ctl);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  function automatic logic [7:0] ctrl_value(bit enable, bit standby_bit, bit manual);
    logic [7:0] value;
    value               = '0;
    value[CTRL_ENABLE]  = enable;
    value[CTRL_STANDBY] = standby_bit;
    value[CTRL_MANUAL]  = manual;
    return value;
  endfunction

  typedef enum {BIAS_ENABLE, VCO_ENABLE, PUMP_ENABLE} enable_e;

  task automatic wait_rise(input enable_e which, input int limit, output int at_cycle);
    logic level;
    at_cycle = -1;
    for (int i = 0; i < limit && at_cycle < 0; i++) begin
      @(posedge clk_ctl);
      #1;
      case (which)
        BIAS_ENABLE: level = en_bias;
        VCO_ENABLE:  level = en_vco;
        default:     level = en_cp;
      endcase
      if (level === 1'b1) at_cycle = cycle;
    end
  endtask

  // Checks the order and the waits of the enables from the first edge of
  // en_bias, and the state that follows the oscillator wait.
  task automatic check_start(input string label, input pll_state_e last);
    int bias_at;
    int vco_at;
    int cp_at;
    wait_rise(BIAS_ENABLE, 200, bias_at);
    check(bias_at >= 0, {label, ": en_bias never rose"});
    check(!en_vco && !en_div && !en_cp, {label, ": en_vco, en_div or en_cp rose with en_bias"});
    wait_rise(VCO_ENABLE, 200, vco_at);
    check(vco_at - bias_at == BIAS_CYCLES,
          $sformatf("%s: en_vco %0d cycles after en_bias, not %0d", label, vco_at - bias_at,
                    BIAS_CYCLES));
    check(en_div === 1'b1, {label, ": en_div not raised with en_vco"});
    check(en_cp === 1'b0, {label, ": en_cp raised with en_vco"});
    wait_rise(PUMP_ENABLE, 200, cp_at);
    check(cp_at - vco_at == VCO_CYCLES,
          $sformatf("%s: en_cp %0d cycles after en_vco, not %0d", label, cp_at - vco_at,
                    VCO_CYCLES));
    check(u_ctrl.state == last, $sformatf("%s: state %0d after the waits, not %0d", label,
                                          u_ctrl.state, last));
  endtask

  // Standby holds every enable low and stops the gated clock, also while
  // registers are read.
  task automatic check_standby(input string label, input logic [4:0] kept);
    logic [7:0] data;
    int         edges;
    repeat (6) @(posedge clk_ctl);
    #1;
    check(u_ctrl.state == ST_STANDBY, {label, ": STANDBY not entered"});
    check({en_bias, en_vco, en_cp, en_div} === 4'b0000, {label, ": an enable is high in STANDBY"});
    edges = gated_edges;
    repeat (64) @(posedge clk_ctl);
    apb_read(ADDR_BAND, data);
    check(gated_edges == edges,
          $sformatf("%s: %0d edges of the gated clock in STANDBY", label, gated_edges - edges));
    check(data[4:0] == kept && band == kept, {label, ": band not kept in STANDBY"});
  endtask

  // ================================================================ main
  initial begin
    logic [7:0] data;
    int         edges;

    if (!$value$plusargs("case=%s", case_name))
      case_name = "standby_gate";
    checks    = 0;
    failures  = 0;
    cycle     = 0;
    clk_ctl   = 1'b0;
    ref_div2  = 1'b0;
    fb_div2   = 1'b0;
    fb        = 1'b0;
    rst_n     = 1'b1;
    standby   = 1'b0;
    psel      = 1'b0;
    penable   = 1'b0;
    pwrite    = 1'b0;
    paddr     = '0;
    pwdata    = '0;
    cmp_hi    = 1'b0;
    cmp_lo    = 1'b0;
    gated_edges = 0;

    #1 rst_n = 1'b0;
    #40 rst_n = 1'b1;

    // clock gated in RESET
    repeat (8) @(posedge clk_ctl);
    edges = gated_edges;
    repeat (32) @(posedge clk_ctl);
    check(gated_edges == edges, "gated clock runs in RESET");

    // manual band: BIAS, VCO, TRACK
    apb_write(ADDR_BAND_SET, 8'd21);
    fork
      check_start("manual start", ST_TRACK);
      apb_write(ADDR_CTRL, ctrl_value(1, 0, 1));
    join
    check(band == 5'd21, "manual band not taken");

    // standby pin and wake
    standby = 1'b1;
    check_standby("standby pin", 5'd21);
    standby = 1'b0;
    check_start("wake from the pin", ST_TRACK);

    // CTRL.standby, with a BAND_SET write while the clock is gated
    apb_write(ADDR_CTRL, ctrl_value(1, 1, 1));
    check_standby("CTRL.standby", 5'd21);
    apb_write(ADDR_BAND_SET, 8'd9);
    repeat (4) @(posedge clk_ctl);
    #1;
    check(band == 5'd9, "BAND_SET written in STANDBY not taken");
    edges = gated_edges;
    repeat (32) @(posedge clk_ctl);
    check(gated_edges == edges, "gated clock left running after a write in STANDBY");
    fork
      check_start("wake from CTRL", ST_TRACK);
      apb_write(ADDR_CTRL, ctrl_value(1, 0, 1));
    join

    // automatic band: the wake searches, with vint held inside the window
    apb_write(ADDR_CTRL, ctrl_value(0, 0, 0));
    fork
      check_start("automatic start", ST_SEARCH);
      apb_write(ADDR_CTRL, ctrl_value(1, 0, 0));
    join
    check(band == BAND_START, "search did not start at band 16");
    apb_read(ADDR_MONITOR, data);
    check(data[4:2] == 3'(ST_SEARCH), "MONITOR does not read SEARCH");

    // standby in SEARCH, then the wake searches again
    standby = 1'b1;
    check_standby("standby in SEARCH", BAND_START);
    standby = 1'b0;
    check_start("wake into SEARCH", ST_SEARCH);

    // disable from STANDBY reaches RESET
    standby = 1'b1;
    check_standby("standby before disable", BAND_START);
    apb_write(ADDR_CTRL, ctrl_value(0, 0, 0));
    repeat (4) @(posedge clk_ctl);
    #1;
    check(u_ctrl.state == ST_RESET, "disable in STANDBY did not reach RESET");
    standby = 1'b0;

    $display("case %s checks=%0d failures=%0d", case_name, checks, failures);
    if (failures != 0)
      $fatal(1, "case %s failed", case_name);
    $finish;
  end

endmodule
