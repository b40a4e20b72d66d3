// ---------------------------------------------------------------------------
// intact_model_tb.sv : model scenarios for the model and loop benches
// ---------------------------------------------------------------------------
`timescale 1ns/1fs

module intact_model_tb;
  import pll_ctrl_pkg::*;
  import intact_model_pkg::*;

  // ================================================================ settings
  localparam real CTL_PERIOD_NS = 16.0;
  localparam real PLACE_NS      = 10000.0;   // osc_scale ramp to the window edge
  localparam real HOLD_NS       = 5000.0;
  localparam real LOCK_WAIT_NS  = 30000.0;

  string scenario, trace_path, edge_name;
  real   temp_start, temp_end, vdd_start, vdd_end, ramp_ns, stop_ns;
  real   step_at_ns, step_ns;
  int    every;

  // ================================================================ model
  logic       clk_ref, clk_ctl, rst_n, standby;
  logic       psel, penable, pwrite;
  logic [3:0] paddr;
  logic [7:0] pwdata, prdata;
  logic       pready;
  real        temp_c, vdd_v, osc_scale;
  logic       pump_hold;
  logic       lock, lol;
  real        vctrl, vint, fout_hz, phase_error_s;

  intact_model u_model (.*);

  // ================================================================ checker
  logic drift_on, woke_valid;
  int   failures;

  intact_checker u_checker (
    .clk_ctl    (clk_ctl),
    .drift_on   (drift_on),
    .vint       (vint),
    .vdd_v      (vdd_v),
    .woke_valid (woke_valid),
    .state      (u_model.u_ctrl.state),
    .failures   (failures)
  );

  // ================================================================ clocks
  // The reference runs from the parameter file's ref_hz. From step_at on,
  // every reference edge is late by step (the feedback then leads).
  // stepped_ns holds the first late edge, rising or falling.
  real ref_start_ns;
  real stepped_ns = -1.0;
  bit  ref_go;

  initial begin
    clk_ref = 1'b0;
    wait (ref_go);
    #(ref_start_ns - now_ns());
    clk_ref = 1'b1;
    forever begin
      real half, next;
      half = 0.5e9 / ref_hz;
      next = now_ns() + half;
      if (step_ns != 0.0 && now_ns() < step_at_ns && next >= step_at_ns) begin
        next += step_ns;
        stepped_ns = next;
      end
      #(next - now_ns());
      clk_ref = ~clk_ref;
    end
  end

  initial begin
    clk_ctl = 1'b0;
    #(3.0);
    forever #(CTL_PERIOD_NS / 2) clk_ctl = ~clk_ctl;
  end

  // ================================================================ register access
  logic [7:0]  ctrl_value;
  int          n_int;
  logic [23:0] frac_word;
  bit          frac_mode;

  task automatic apb_write(logic [3:0] address, logic [7:0] data);
    @(negedge clk_ctl);
    psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data; penable = 1'b0;
    @(negedge clk_ctl);
    penable = 1'b1;
    @(negedge clk_ctl);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(logic [3:0] address, output logic [7:0] data);
    @(negedge clk_ctl);
    psel = 1'b1; pwrite = 1'b0; paddr = address; penable = 1'b0;
    @(negedge clk_ctl);
    penable = 1'b1;
    @(posedge clk_ctl);
    data = prdata;
    @(negedge clk_ctl);
    psel = 1'b0; penable = 1'b0;
  endtask

  task automatic write_ctrl(int bit_index, bit value);
    ctrl_value[bit_index] = value;
    apb_write(ADDR_CTRL, ctrl_value);
  endtask

  // N_INT and FRAC first, the mode bit with the enable that follows
  task automatic program_fraction();
    apb_write(ADDR_N_INT, 8'(n_int));
    apb_write(ADDR_FRAC_LOW, frac_word[7:0]);
    apb_write(ADDR_FRAC_MID, frac_word[15:8]);
    apb_write(ADDR_FRAC_TOP, frac_word[23:16]);
    ctrl_value[CTRL_FRAC] = 1'b1;
  endtask

  function automatic real programmed_n();
    if (frac_mode) return real'(n_int) + real'(frac_word) / 16777216.0;
    return ctrl_value[CTRL_NSEL] ? 31.0 : 32.0;
  endfunction

  // ================================================================ trace
  // One row every few reference cycles and at every change of a discrete
  // signal. err_max_s is the largest error magnitude of the pairs since the
  // last row, so no cycle escapes the judgement.
  int         trace, mark, ref_edges, last_pairs;
  real        err_max;
  logic [31:0] last_flags;

  function automatic logic [31:0] flags();
    return {u_model.band, lock, lol, u_model.en_frac, u_model.u_ctrl.state, ctrl_value[CTRL_NSEL],
            8'(mark), 12'(0)};
  endfunction

  always @(posedge clk_ref) begin
    if (u_model.pairs != last_pairs) begin
      real magnitude;
      magnitude = phase_error_s < 0.0 ? -phase_error_s : phase_error_s;
      if (magnitude > err_max) err_max = magnitude;
      last_pairs = u_model.pairs;
    end
    ref_edges++;
    if (trace != 0 && (ref_edges % every == 0 || flags() != last_flags)) begin
      $fwrite(trace, "%.9e %.6e %.6e %.6f %.6f %0d %0d %0d %0d %.3f %.4f %.9f %.7f %0d %.7e %.9e %0d %.15e %.1f\n",
              now_ns() * 1e-9, phase_error_s, err_max, vctrl, vint, u_model.band, lock, lol,
              int'(u_model.u_ctrl.state), temp_c, vdd_v, programmed_n(), osc_scale, mark, fout_hz,
              u_model.u_pfd.pair_ref_s, u_model.en_frac, u_model.fb_edge_s, u_model.fb_cycles);
      err_max = 0.0;
      last_flags = flags();
    end
  end

  // ================================================================ scenario steps
  task automatic wait_lock(real limit_ns, output bit locked);
    real start;
    start = now_ns();
    locked = 0;
    while (now_ns() - start < limit_ns) begin
      @(posedge clk_ctl);
      if (lock) begin
        locked = 1;
        return;
      end
    end
  endtask

  task automatic ramp_temp(real from_c, real to_c, real span_ns);
    int steps;
    steps = int'(span_ns / 100.0);
    for (int i = 1; i <= steps; i++) begin
      #(100.0);
      temp_c = from_c + (to_c - from_c) * i / steps;
    end
  endtask

  // osc_scale moves the lock point until vint sits on the chosen window edge
  task automatic place_on_edge(bit high);
    real target_v, scale, start;
    target_v = high ? window_high(temp_c, vdd_v) : window_low(temp_c, vdd_v);
    scale = programmed_n() * ref_hz / osc_freq(int'(u_model.band), target_v, temp_c, vdd_v);
    start = osc_scale;
    for (int i = 1; i <= 100; i++) begin
      #(PLACE_NS / 100);
      osc_scale = start + (scale - start) * i / 100;
    end
    #(HOLD_NS);
    $display("placed band %0d on %s edge %0.4f V: osc_scale %0.5f vint %0.4f V",
             u_model.band, high ? "upper" : "lower", target_v, osc_scale, vint);
  endtask

  task automatic start_sequencer();
    rst_n = 1'b1;
    #(1.0);
    rst_n = 1'b0;
    #(40.0);
    rst_n = 1'b1;
    if (frac_mode) program_fraction();
    write_ctrl(CTRL_ENABLE, 1'b1);
  endtask

  // Searches from the wake on are judged by the bench, and the checker
  // holds the relock. The wake follows even a start that never locked, so
  // that its search is counted.
  task automatic run_wake();
    bit         locked;
    logic [7:0] status;
    wait_lock(LOCK_WAIT_NS, locked);
    mark = 1;
    #(HOLD_NS);
    apb_read(ADDR_STATUS, status);
    mark = 4;
    standby = 1'b1;
    #(HOLD_NS);
    standby = 1'b0;
    mark = 5;
    woke_valid = status[STATUS_CAL_VALID];
    fork
      begin
        wait (lock);
        woke_valid = 1'b0;
      end
    join_none
    if (stop_ns > now_ns()) #(stop_ns - now_ns());
  endtask

  task automatic run_drift();
    bit locked;
    wait_lock(LOCK_WAIT_NS, locked);
    if (!locked) return;
    mark = 1;
    drift_on = 1'b1;
    place_on_edge(edge_name == "high");
    if (vdd_end != vdd_start) begin
      vdd_v = vdd_end;
      #(HOLD_NS);
    end
    ramp_temp(temp_start, temp_end, ramp_ns);
    #(HOLD_NS);
    ramp_temp(temp_end, temp_start, ramp_ns);
    #(HOLD_NS);
  endtask

  // A write of nsel searches again; mark 3 spans each search up to the relock.
  task automatic run_nsel();
    bit locked;
    wait_lock(LOCK_WAIT_NS, locked);
    if (!locked) return;
    mark = 1;
    #(HOLD_NS);
    for (int n = 1; n >= 0; n--) begin
      mark = 3;
      write_ctrl(CTRL_NSEL, n[0]);
      #(100.0);
      wait_lock(LOCK_WAIT_NS, locked);
      mark = 1;
      if (!locked) return;
      #(HOLD_NS);
    end
  endtask

  // Loop started at the lock point: the reference is lined up with the
  // divider's edges while the pump is held off, then the pump is released.
  task automatic run_step();
    real fb_edge, period;
    int  nsel_preset;
    pump_hold = 1'b1;
    rst_n = 1'b0;
    #(40.0);
    rst_n = 1'b1;
    if ($value$plusargs("nsel_preset=%d", nsel_preset) && nsel_preset != 0) write_ctrl(CTRL_NSEL, 1'b1);
    period = 1e9 / ref_hz;
    @(posedge u_model.fbk);
    @(posedge u_model.fbk);
    fb_edge = now_ns();
    ref_start_ns = fb_edge + 2.0 * period - ref_delay_s * 1e9;
    ref_go = 1'b1;
    #(ref_start_ns - now_ns() + 2.0);
    pump_hold = 1'b0;
    if (stop_ns > now_ns()) #(stop_ns - now_ns());
  endtask

  // ================================================================ main
  initial begin
    rst_n = 1'b1;
    standby = 1'b0;
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0; paddr = '0; pwdata = '0;
    pump_hold = 1'b0;
    osc_scale = 1.0;
    drift_on = 1'b0;
    woke_valid = 1'b0;
    ctrl_value = '0;
    n_int = 32;
    frac_word = '0;
    mark = 0;
    ref_edges = 0;
    last_pairs = 0;
    err_max = 0.0;
    last_flags = '0;
    ref_go = 1'b0;
    ref_start_ns = 0.0;

    load();
    if (read_errors != 0) $fatal(1, "params: %0d errors", read_errors);
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "no +scenario");
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "no +trace");
    if (!$value$plusargs("stop_us=%f", stop_ns)) stop_ns = 40.0;
    stop_ns *= 1e3;
    if (!$value$plusargs("temp=%f", temp_start)) temp_start = temp_nom;
    if (!$value$plusargs("temp_end=%f", temp_end)) temp_end = temp_start;
    if (!$value$plusargs("vdd=%f", vdd_start)) vdd_start = vdd_nom;
    if (!$value$plusargs("vdd_end=%f", vdd_end)) vdd_end = vdd_start;
    if (!$value$plusargs("ramp_us=%f", ramp_ns)) ramp_ns = 50.0;
    ramp_ns *= 1e3;
    if (!$value$plusargs("edge=%s", edge_name)) edge_name = "high";
    if (!$value$plusargs("step_at_us=%f", step_at_ns)) step_at_ns = 0.0;
    step_at_ns *= 1e3;
    if (!$value$plusargs("step_ps=%f", step_ns)) step_ns = 0.0;
    step_ns *= 1e-3;
    if (!$value$plusargs("every=%d", every)) every = 8;
    frac_mode = $value$plusargs("frac=%d", frac_word);
    if (frac_mode && !$value$plusargs("n_int=%d", n_int)) $fatal(1, "+frac needs +n_int");
    temp_c = temp_start;
    vdd_v = vdd_start;

    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "cannot write %s", trace_path);
    $fwrite(trace, "time_s err_s err_max_s vctrl vint band lock lol state temp_c vdd_v n osc_scale mark fout_hz pair_ref_s en_frac fb_edge_s fb_cycles\n");

    if (scenario != "step") begin
      ref_go = 1'b1;
      ref_start_ns = 1.0;
      start_sequencer();
    end
    case (scenario)
      "cold":  #(stop_ns - now_ns());
      "drift": run_drift();
      "nsel":  run_nsel();
      "wake":  run_wake();
      "step":  run_step();
      default: $fatal(1, "unknown scenario %s", scenario);
    endcase

    $fclose(trace);
    trace = 0;
    $display("scenario = %s", scenario);
    $display("end_us = %0.3f", now_ns() * 1e-3);
    if (stepped_ns >= 0.0) $display("stepped_us = %0.6f", stepped_ns * 1e-3);
    $display("assertion_failures = %0d", failures);
    if (failures != 0) $fatal(1, "%0d assertion failures", failures);
    $finish;
  end

endmodule
