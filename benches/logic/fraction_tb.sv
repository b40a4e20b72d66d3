// ---------------------------------------------------------------------------
// fraction_tb.sv : fractional registers, handshake, restart and en_frac
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps
module fraction_tb;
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

  localparam int STATE_LIMIT = 2000;
  localparam int LOAD_LIMIT  = 64;
  localparam int PERIOD_LIMIT = 1 << 16;

  string case_name;
  int    checks;
  int    failures;

  // ================================================================ clocks
  // fb runs 1 % off a quarter of clk_ctl's period, so the handshake meets
  // every phase of the two clocks.
  always #8.0   clk_ctl  = ~clk_ctl;
  always #8.0   ref_div2 = ~ref_div2;
  always #8.0   fb_div2  = ~fb_div2;
  always #3.96  fb       = ~fb;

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

  task automatic write_fraction(input logic [23:0] value);
    apb_write(ADDR_FRAC_LOW, value[7:0]);
    apb_write(ADDR_FRAC_MID, value[15:8]);
    apb_write(ADDR_FRAC_TOP, value[23:16]);
  endtask

  function automatic logic [7:0] ctrl_value(bit enable, bit frac, bit manual = 1'b0,
                                            bit nsel = 1'b0);
    logic [7:0] value;
    value              = '0;
    value[CTRL_ENABLE] = enable;
    value[CTRL_FRAC]   = frac;
    value[CTRL_MANUAL] = manual;
    value[CTRL_NSEL]   = nsel;
    return value;
  endfunction

  task automatic wait_state(input pll_state_e target, output bit reached);
    int cycles;
    cycles = 0;
    while (u_ctrl.state != target && cycles < STATE_LIMIT) begin
      @(posedge clk_ctl);
      #1;
      cycles++;
    end
    reached = (u_ctrl.state == target);
  endtask

  // fb cycles until the modulator holds the given setting
  task automatic wait_loaded(input bit frac, input bit high, input logic [23:0] value,
                             output int cycles);
    cycles = 0;
    while (!(u_ctrl.u_modulator.active == frac && u_ctrl.u_modulator.n_high_q == high
             && u_ctrl.u_modulator.fraction_q == value) && cycles < LOAD_LIMIT) begin
      @(negedge fb);
      cycles++;
    end
  endtask

  // ================================================================ monitors
  // Every fraction the modulator ever holds must be one that was written
  // whole, and en_frac must equal frac in TRACK on every clk_ctl edge.
  logic [23:0] written [$];
  int          loads;
  logic [23:0] held_last;
  bit          torn;
  bit          en_frac_wrong;
  bit          watching;

  initial begin
    loads         = 0;
    torn          = 1'b0;
    en_frac_wrong = 1'b0;
    watching      = 1'b0;
    held_last     = '0;
  end

  always @(negedge fb)
    if (watching && u_ctrl.u_modulator.fraction_q != held_last) begin
      held_last = u_ctrl.u_modulator.fraction_q;
      loads++;
      torn = 1'b1;
      foreach (written[i])
        if (written[i] == held_last) torn = 1'b0;
      if (torn)
        $display("note %s: modulator took %06h", case_name, held_last);
    end

  always @(posedge clk_ctl)
    if (watching && rst_n) begin
      #1;
      if (en_frac !== (u_ctrl.frac_q && u_ctrl.state == ST_TRACK))
        en_frac_wrong = 1'b1;
    end

  // ================================================================ whole period
  // The load clears the modulator. Eight cycles on, the state is the mark,
  // and the sum ends when the whole state equals the mark again, so it
  // covers exactly one period.
  localparam int STATE_BITS = 3 * 24 + 6 + 9;

  function automatic logic [STATE_BITS-1:0] modulator_state();
    return {u_ctrl.u_modulator.sum1, u_ctrl.u_modulator.sum2, u_ctrl.u_modulator.sum3,
            u_ctrl.u_modulator.link1, u_ctrl.u_modulator.link2, u_ctrl.u_modulator.link3,
            u_ctrl.u_modulator.carry1, u_ctrl.u_modulator.carry2, u_ctrl.u_modulator.carry3};
  endfunction

  task automatic check_mean(input int n_int, input logic [23:0] value);
    longint cycles;
    longint codes;
    bit     outside;
    logic [STATE_BITS-1:0] mark;
    cycles  = 0;
    codes   = 0;
    outside = 1'b0;
    check(modulator_state() == '0, "modulator not cleared by the load");
    repeat (8) @(negedge fb);
    mark = modulator_state();
    do begin
      @(negedge fb);
      cycles++;
      codes += longint'(modulus);
      if (int'(modulus) < n_int - 31 || int'(modulus) > n_int - 24)
        outside = 1'b1;
    end while (modulator_state() != mark && cycles < PERIOD_LIMIT);
    check(modulator_state() == mark, "modulator state did not return within the limit");
    check(!outside, "modulus left N_INT - 3 .. N_INT + 4");
    check(((codes + 28 * cycles) << 24) == cycles * ((longint'(n_int) << 24) + longint'(value)),
          $sformatf("sum of N %0d over %0d cycles is not exact", codes + 28 * cycles, cycles));
    $display("note %s: N_INT %0d, fraction %06h, period %0d cycles, sum of N %0d", case_name,
             n_int, value, cycles, codes + 28 * cycles);
  endtask

  // ================================================================ cases
  // Fraction writes in TRACK on a manual band, where no write leaves TRACK.
  // In RESET and STANDBY the sequencer's clock stops, and a setting
  // written there is sent once it runs again, ahead of the oscillator.
  task automatic run_write();
    logic [7:0] data;
    int         cycles;
    bit         reached;

    written.push_back(24'h000000);
    written.push_back(24'h123456);
    written.push_back(24'hABC000);
    watching = 1'b1;

    check(modulus == 4'd4 && !u_ctrl.u_modulator.active, "modulus not 4 after reset");
    apb_write(ADDR_CTRL, ctrl_value(1, 0, 1));
    wait_state(ST_TRACK, reached);
    check(reached, "TRACK not reached on the manual band");
    apb_write(ADDR_CTRL, ctrl_value(1, 0, 1, 1));
    repeat (4) @(negedge fb);
    check(modulus == 4'd3, "nsel does not give modulus 3 in integer mode");
    apb_write(ADDR_CTRL, ctrl_value(1, 0, 1));
    repeat (4) @(negedge fb);
    check(modulus == 4'd4, "nsel cleared does not give modulus 4 in integer mode");

    // integer mode holds the modulator
    write_fraction(24'h123456);
    apb_write(ADDR_N_INT, 8'd31);
    wait_loaded(1'b0, 1'b0, 24'h123456, cycles);
    check(cycles < LOAD_LIMIT, "setting not loaded in integer mode");
    repeat (40) @(negedge fb);
    check(modulus == 4'd4 && modulator_state() == '0, "modulator runs in integer mode");

    // fractional mode
    apb_write(ADDR_CTRL, ctrl_value(1, 1, 1));
    wait_loaded(1'b1, 1'b0, 24'h123456, cycles);
    check(cycles < LOAD_LIMIT, "fractional mode not loaded");
    $display("note %s: fractional mode loaded %0d fb cycles after the write", case_name, cycles);
    repeat (100) @(negedge fb);
    check(modulus <= 4'd7, "modulus above N_INT + 4 at N_INT 31");

    // FRAC_LOW and FRAC_MID alone are held back
    apb_write(ADDR_FRAC_LOW, 8'h00);
    apb_write(ADDR_FRAC_MID, 8'hC0);
    repeat (LOAD_LIMIT) @(negedge fb);
    check(u_ctrl.u_modulator.fraction_q == 24'h123456, "FRAC_LOW or FRAC_MID reached the modulator");
    apb_read(ADDR_FRAC_LOW, data);
    check(data == 8'h00, "FRAC_LOW does not read back as written");
    apb_read(ADDR_FRAC_MID, data);
    check(data == 8'hC0, "FRAC_MID does not read back as written");
    apb_read(ADDR_FRAC_TOP, data);
    check(data == 8'h12, "FRAC_TOP changed before its write");

    // FRAC_TOP loads all 24 bits, and the mean follows
    fork
      apb_write(ADDR_FRAC_TOP, 8'hAB);
      begin
        wait_loaded(1'b1, 1'b0, 24'hABC000, cycles);
        check(cycles < LOAD_LIMIT + 8, "FRAC_TOP write not loaded");
        check_mean(31, 24'hABC000);
      end
    join
    check(!torn, "modulator took a fraction that was never written whole");
    check(loads == 2, $sformatf("%0d loads of the fraction, not 2", loads));

    // back to integer mode
    apb_write(ADDR_CTRL, ctrl_value(1, 0, 1));
    wait_loaded(1'b0, 1'b0, 24'hABC000, cycles);
    check(cycles < LOAD_LIMIT, "integer mode not loaded");
    @(negedge fb);
    check(modulus == 4'd4, "modulus not 4 after the return to integer mode");

    // N_INT reads back as written, and reset values return
    apb_write(ADDR_N_INT, 8'd200);
    apb_read(ADDR_N_INT, data);
    check(data == 8'd200, "N_INT does not read back as written");
    check(u_ctrl.n_high, "N_INT 200 does not act as 32");
    check(!en_frac_wrong, "en_frac differs from frac in TRACK");
  endtask

  // Restart of the search and en_frac, with vint held inside the window.
  task automatic run_restart();
    logic [7:0] data;
    bit         reached;
    int         cycles;

    written.push_back(24'h000000);
    written.push_back(24'h400000);
    written.push_back(24'h400001);
    written.push_back(24'h7FFFFF);
    watching = 1'b1;

    write_fraction(24'h400000);
    apb_write(ADDR_CTRL, ctrl_value(1, 1));
    wait_state(ST_SEARCH, reached);
    check(reached, "SEARCH not reached");
    check(!en_frac, "en_frac high in SEARCH");
    wait_loaded(1'b1, 1'b1, 24'h400000, cycles);
    check(cycles < LOAD_LIMIT, "modulator not on during the search");
    wait_state(ST_TRACK, reached);
    check(reached, "TRACK not reached");
    check(en_frac, "en_frac low in TRACK");

    // FRAC_TOP with a new fraction restarts the search
    apb_write(ADDR_FRAC_LOW, 8'h01);
    repeat (4) @(posedge clk_ctl);
    check(u_ctrl.state == ST_TRACK, "FRAC_LOW write left TRACK");
    apb_write(ADDR_FRAC_TOP, 8'h40);
    check(u_ctrl.state == ST_SEARCH && band == BAND_START && !u_ctrl.cal_valid_q && !en_frac,
          "FRAC_TOP write did not restart the search");
    wait_state(ST_TRACK, reached);
    check(reached && en_frac, "no return to TRACK with en_frac after the fraction write");

    // the same fraction again is no change
    apb_write(ADDR_FRAC_TOP, 8'h40);
    repeat (4) @(posedge clk_ctl);
    check(u_ctrl.state == ST_TRACK && en_frac, "write of the same fraction left TRACK");

    // N_INT: 31 restarts, 20 still acts as 31
    apb_write(ADDR_N_INT, 8'd31);
    check(u_ctrl.state == ST_SEARCH && !en_frac, "N_INT write did not restart the search");
    wait_state(ST_TRACK, reached);
    check(reached && en_frac, "no return to TRACK after the N_INT write");
    apb_write(ADDR_N_INT, 8'd20);
    repeat (4) @(posedge clk_ctl);
    check(u_ctrl.state == ST_TRACK, "N_INT 20 after 31 left TRACK");

    // standby and wake
    standby = 1'b1;
    repeat (4) @(posedge clk_ctl);
    #1;
    check(u_ctrl.state == ST_STANDBY && !en_frac, "en_frac high in STANDBY");
    standby = 1'b0;
    wait_state(ST_TRACK, reached);
    check(reached && en_frac, "en_frac not back after the wake");
    check(u_ctrl.u_modulator.active, "modulator off after the wake");

    // integer mode restarts and keeps en_frac low
    apb_write(ADDR_CTRL, ctrl_value(1, 0));
    check(u_ctrl.state == ST_SEARCH && !en_frac, "frac cleared did not restart the search");
    wait_state(ST_TRACK, reached);
    check(reached && !en_frac, "en_frac high in integer mode");
    write_fraction(24'h7FFFFF);
    apb_write(ADDR_N_INT, 8'd32);
    repeat (4) @(posedge clk_ctl);
    check(u_ctrl.state == ST_TRACK, "fraction or N_INT write in integer mode left TRACK");
    repeat (LOAD_LIMIT) @(negedge fb);
    check(modulus == 4'd4 && !u_ctrl.u_modulator.active, "modulus not 4 in integer mode");

    // disable
    apb_write(ADDR_CTRL, ctrl_value(1, 1));
    wait_state(ST_TRACK, reached);
    check(reached && en_frac, "no TRACK with en_frac before the disable");
    apb_write(ADDR_CTRL, ctrl_value(0, 1));
    repeat (2) @(posedge clk_ctl);
    #1;
    check(u_ctrl.state == ST_RESET && !en_frac, "en_frac high after the disable");

    apb_read(ADDR_ID, data);
    check(data == ID_VALUE, "ID");
    check(!torn, "modulator took a fraction that was never written whole");
    check(!en_frac_wrong, "en_frac differs from frac in TRACK");
  endtask

  // ================================================================ main
  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("error: no +case= given");
      $fatal(1);
    end
    checks   = 0;
    failures = 0;
    clk_ctl  = 1'b0;
    ref_div2 = 1'b0;
    fb_div2  = 1'b0;
    fb       = 1'b0;
    rst_n    = 1'b1;
    standby  = 1'b0;
    psel     = 1'b0;
    penable  = 1'b0;
    pwrite   = 1'b0;
    paddr    = '0;
    pwdata   = '0;
    cmp_hi   = 1'b0;
    cmp_lo   = 1'b0;

    #1 rst_n = 1'b0;
    #40 rst_n = 1'b1;
    repeat (4) @(posedge clk_ctl);

    // the case name ends in the simulator's name
    if (case_name.len() > 14 && case_name.substr(0, 13) == "fraction_write")
      run_write();
    else if (case_name.len() > 16 && case_name.substr(0, 15) == "fraction_restart")
      run_restart();
    else begin
      $display("error: unknown case %s", case_name);
      $fatal(1);
    end

    $display("case %s checks=%0d failures=%0d", case_name, checks, failures);
    if (failures != 0)
      $fatal(1, "case %s failed", case_name);
    $finish;
  end

endmodule
