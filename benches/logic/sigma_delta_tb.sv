// ---------------------------------------------------------------------------
// sigma_delta_tb.sv : modulator mean and range over whole periods
// ---------------------------------------------------------------------------
module sigma_delta_tb;

  localparam int     FRACTION_BITS = 24;
  localparam longint CYCLE_LIMIT   = 64'd1 << 27;
  localparam int     LOAD_LIMIT    = 16;

  logic                     fb;
  logic                     rst_n;
  logic                     load_req;
  logic                     load_ack;
  logic                     frac_on;
  logic                     n_high;
  logic [FRACTION_BITS-1:0] fraction;
  logic                     nsel;
  logic [3:0]               modulus;

  sigma_delta u_modulator (.*);

  string case_name;
  int    checks;
  int    failures;

  always #1.0 fb = ~fb;

  function automatic void check(bit condition, string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("fail %s: %s at %0.3f us", case_name, what, $realtime / 1000.0);
    end
  endfunction

  localparam int STATE_BITS = 3 * FRACTION_BITS + 6 + 9;

  function automatic logic [STATE_BITS-1:0] modulator_state();
    return {u_modulator.sum1, u_modulator.sum2, u_modulator.sum3, u_modulator.link1,
            u_modulator.link2, u_modulator.link3, u_modulator.carry1, u_modulator.carry2,
            u_modulator.carry3};
  endfunction

  // ================================================================ one setting
  // The load clears every accumulator, link and carry. Eight cycles on,
  // the carry pipeline is full, and the state there is the mark. The sum
  // runs from the code that the mark gives until the whole state equals
  // the mark again, so it covers exactly one period of the state, and the
  // code is a function of the state.
  task automatic run_period(input bit high, input logic [FRACTION_BITS-1:0] value);
    longint cycles;
    longint codes;
    longint left;
    longint right;
    int     n_int;
    int     lowest;
    int     highest;
    int     waited;
    bit     outside;
    logic [STATE_BITS-1:0] mark;

    n_int    = high ? 32 : 31;
    frac_on  = 1'b1;
    n_high   = high;
    fraction = value;
    @(negedge fb);
    load_req = ~load_req;
    waited = 0;
    while (load_ack != load_req && waited < LOAD_LIMIT) begin
      @(negedge fb);
      waited++;
    end
    check(load_ack == load_req, "setting not acknowledged");
    check(u_modulator.active && u_modulator.fraction_q == value && u_modulator.n_high_q == high,
          "setting not loaded whole");
    check(modulator_state() == '0, "accumulators not cleared by the load");
    repeat (8) @(negedge fb);
    mark = modulator_state();

    cycles  = 0;
    codes   = 0;
    lowest  = 15;
    highest = 0;
    outside = 1'b0;
    do begin
      @(negedge fb);
      cycles++;
      codes += longint'(modulus);
      if (int'(modulus) < lowest)  lowest  = int'(modulus);
      if (int'(modulus) > highest) highest = int'(modulus);
      if (int'(modulus) < n_int - 31 || int'(modulus) > n_int - 24)
        outside = 1'b1;
    end while (modulator_state() != mark && cycles < CYCLE_LIMIT);

    check(modulator_state() == mark, $sformatf("state did not return within %0d cycles",
                                               CYCLE_LIMIT));
    check(!outside, "modulus left N_INT - 3 .. N_INT + 4");
    check(lowest >= 0 && highest <= 8, "modulus left 28 .. 36");
    // (sum of N) * 2^24 == cycles * (N_INT * 2^24 + fraction), in integers
    left  = (codes + 28 * cycles) << FRACTION_BITS;
    right = cycles * ((longint'(n_int) << FRACTION_BITS) + longint'(value));
    check(left == right, $sformatf("sum of N %0d over %0d cycles is not exact",
                                   codes + 28 * cycles, cycles));
    $display("note %s: N_INT %0d, fraction %06h, period %0d cycles, sum of N %0d, N %0d .. %0d",
             case_name, n_int, value, cycles, codes + 28 * cycles, lowest + 28, highest + 28);
  endtask

  // ================================================================ main
  initial begin
    checks   = 0;
    failures = 0;
    fb       = 1'b0;
    rst_n    = 1'b1;
    load_req = 1'b0;
    frac_on  = 1'b0;
    n_high   = 1'b1;
    fraction = '0;
    nsel     = 1'b0;
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("error: no +case= given");
      $fatal(1);
    end
    #0.5 rst_n = 1'b0;
    #4.0 rst_n = 1'b1;
    repeat (4) @(negedge fb);
    check(!u_modulator.active && modulus == 4'd4, "modulator not idle at N = 32 after reset");

    case (case_name)
      "mean_zero":     run_period(1'b1, 24'h000000);
      "mean_2m20":     run_period(1'b1, 24'h000010);
      "mean_third":    run_period(1'b0, 24'h555555);
      "mean_near_one": run_period(1'b1, 24'hFFFFF0);
      default: begin
        $display("error: unknown case %s", case_name);
        $fatal(1);
      end
    endcase

    $display("case %s checks=%0d failures=%0d", case_name, checks, failures);
    if (failures > 0)
      $fatal(1, "case %s failed", case_name);
    $finish;
  end

endmodule
