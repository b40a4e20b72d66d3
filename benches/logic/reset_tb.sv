// ---------------------------------------------------------------------------
// reset_tb.sv : unknown outputs of pll_ctrl after reset, four-state
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
module reset_tb;
  import pll_ctrl_pkg::*;

  localparam int OUTPUT_BITS = 26;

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

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown;
  logic                   clocks_on;

  assign outputs = {prdata, pready, band, modulus, en_frac, en_bias, en_vco, en_cp, en_div, cmp_clk,
                    lock, lol};

  // ================================================================ clocks
  always #8.0 if (clocks_on) clk_ctl = ~clk_ctl;
  always #8.0 if (clocks_on) ref_div2 = ~ref_div2;
  always #7.9 if (clocks_on) fb_div2 = ~fb_div2;
  always #3.9 if (clocks_on) fb = ~fb;

  // ================================================================ sampling
  task automatic sample(input string label);
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown[i] = 1'b1;
    $display("sample %s: outputs %b", label, outputs);
  endtask

  task automatic read_all();
    for (int address = 0; address < 16; address++) begin
      @(posedge clk_ctl);
      #1;
      psel    = 1'b1;
      penable = 1'b0;
      paddr   = 4'(address);
      @(posedge clk_ctl);
      #1;
      penable = 1'b1;
      #1;
      sample($sformatf("read %0h", address));
      @(posedge clk_ctl);
      #1;
      psel    = 1'b0;
      penable = 1'b0;
    end
  endtask

  // ================================================================ main
  // Reset starts high and falls at 1 ns, since a reset held low from time
  // zero has no edge and the outputs would stay unknown until a clock.
  initial begin
    unknown   = '0;
    clocks_on = 1'b0;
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

    #1 rst_n = 1'b0;
    #1 sample("reset, no clock");
    clocks_on = 1'b1;
    #200 sample("reset, clocks running");
    read_all();
    #5 rst_n = 1'b1;
    #200 sample("released");
    read_all();

    $display("reset x_outputs=%0d", $countones(unknown));
    $finish;
  end

endmodule
