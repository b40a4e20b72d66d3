// ---------------------------------------------------------------------------
// logic_tb.sv : control logic scenarios closed around the model
// ---------------------------------------------------------------------------
module logic_tb;
  import pll_ctrl_pkg::*;

  // ================================================================ limits
  localparam real REF_HALF_NS  = 4.0;
  // clk_ctl runs 100 ppm slow against the reference, so its phase sweeps the
  // reference cycle and the counter synchronisers meet every alignment.
  localparam real CTL_HALF_NS  = 8.0008;
  localparam real COLD_LOCK_US = 10.0;
  localparam real LOL_US       = 10.0;
  localparam real QUIET_US     = 200.0;
  localparam real HOLD_US      = 20.0;
  localparam real VL_FRACTION  = 0.36;
  localparam real VH_FRACTION  = 0.56;
  localparam real BIAS_NS      = 750.0;
  localparam real VCO_NS       = 250.0;

  // ================================================================ model
  logic       clk_ref;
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
  real        temp_c;
  real        vdd_v;
  real        osc_scale;
  logic       pump_hold;
  logic       lock;
  logic       lol;
  real        vctrl;
  real        vint;
  real        fout_hz;
  real        phase_error_s;

  intact_model u_model (.*);

  // ================================================================ clocks
  logic reference;
  logic reference_gate;

  initial begin
    reference      = 1'b0;
    reference_gate = 1'b1;
    clk_ctl        = 1'b0;
    #1.3;
    forever #(CTL_HALF_NS) clk_ctl = ~clk_ctl;
  end

  always #(REF_HALF_NS) reference = ~reference;

  assign clk_ref = reference & reference_gate;

  // ================================================================ bookkeeping
  string case_name;
  int    checks;
  int    failures;
  string trace;
  real   entered_ns [8];
  logic  cmp_clk_seen;
  int    gated_edges;

  assign cmp_clk_seen = u_model.u_ctrl.cmp_clk;

  initial gated_edges = 0;
  always @(posedge u_model.u_ctrl.clk_seq) gated_edges++;

  function automatic string state_letter(pll_state_e value);
    case (value)
      ST_RESET:   return "R";
      ST_BIAS:    return "B";
      ST_VCO:     return "V";
      ST_SEARCH:  return "S";
      ST_TRACK:   return "T";
      ST_STANDBY: return "Y";
      ST_FAIL:    return "F";
      default:    return "?";
    endcase
  endfunction

  always @(u_model.u_ctrl.state) begin
    trace = {trace, state_letter(u_model.u_ctrl.state)};
    entered_ns[u_model.u_ctrl.state] = $realtime;
  end

  function automatic void check(bit condition, string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("fail %s: %s at %0.3f us", case_name, what, $realtime / 1000.0);
    end
  endfunction

  function automatic void note(string what);
    $display("note %s: %s", case_name, what);
  endfunction

  function automatic real now_us();
    return $realtime / 1000.0;
  endfunction

  // ================================================================ APB
  // Each transfer starts just after a clk_ctl edge. The write takes effect
  // on the second edge after the call.
  task automatic apb_write(input logic [3:0] address, input logic [7:0] data);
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
    check(pready === 1'b1, "pready low in a write");
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [3:0] address, output logic [7:0] data);
    #1;
    psel    = 1'b1;
    penable = 1'b0;
    pwrite  = 1'b0;
    paddr   = address;
    @(posedge clk_ctl);
    #1;
    penable = 1'b1;
    @(posedge clk_ctl);
    check(pready === 1'b1, "pready low in a read");
    data = prdata;
    #1;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  task automatic write_register(input logic [3:0] address, input logic [7:0] data);
    @(posedge clk_ctl);
    apb_write(address, data);
  endtask

  task automatic read_register(input logic [3:0] address, output logic [7:0] data);
    @(posedge clk_ctl);
    apb_read(address, data);
  endtask

  function automatic logic [7:0] ctrl_value(bit enable, bit standby_bit, bit start_cal,
                                            bit nsel_bit, bit recal, bit manual);
    logic [7:0] value;
    value                 = '0;
    value[CTRL_ENABLE]    = enable;
    value[CTRL_STANDBY]   = standby_bit;
    value[CTRL_START_CAL] = start_cal;
    value[CTRL_NSEL]      = nsel_bit;
    value[CTRL_RECAL]     = recal;
    value[CTRL_MANUAL]    = manual;
    return value;
  endfunction

  // ================================================================ waits
  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk_ctl);
  endtask

  task automatic wait_us(input real span_us);
    #(span_us * 1000.0);
  endtask

  task automatic wait_state(input pll_state_e target, input real limit_us, output bit reached);
    real start;
    start = $realtime;
    while (u_model.u_ctrl.state != target && $realtime - start < limit_us * 1000.0)
      @(posedge clk_ctl);
    reached = (u_model.u_ctrl.state == target);
  endtask

  task automatic wait_lock(input real limit_us, output real waited_us);
    real start;
    start = $realtime;
    while (!lock && $realtime - start < limit_us * 1000.0)
      @(posedge clk_ctl);
    waited_us = ($realtime - start) / 1000.0;
  endtask

  // lock must stay high, and lol must not rise, for the whole span
  task automatic hold_lock(input real span_us, input string what);
    real  start;
    bit   lost;
    logic lol_before;
    start      = $realtime;
    lost       = 1'b0;
    lol_before = lol;
    while ($realtime - start < span_us * 1000.0) begin
      @(posedge clk_ctl);
      if (!lock || (lol && !lol_before)) lost = 1'b1;
    end
    check(!lost, what);
  endtask

  function automatic bit vint_in_window();
    return vint >= VL_FRACTION * vdd_v && vint <= VH_FRACTION * vdd_v;
  endfunction

  function automatic bit near_frequency(real target_hz, real tolerance);
    return fout_hz > target_hz * (1.0 - tolerance) && fout_hz < target_hz * (1.0 + tolerance);
  endfunction

  // ================================================================ common steps
  // Enable from RESET and check the cold start up to lock.
  task automatic cold_start(input string label, output bit locked);
    real        waited_us;
    logic [7:0] status;
    trace = "";
    write_register(ADDR_CTRL, ctrl_value(1, 0, 0, 0, 0, 0));
    wait_lock(COLD_LOCK_US, waited_us);
    locked = lock;
    check(locked, {label, ": no lock within 10 us of enable"});
    note($sformatf("%s: lock %0.2f us after enable, band %0d, vint %0.3f V, trace %s",
                   label, waited_us, u_model.u_ctrl.band, vint, trace));
    check(trace == "BVST", {label, ": sequence was ", trace, ", not BVST"});
    check(entered_ns[ST_VCO] - entered_ns[ST_BIAS] >= BIAS_NS, {label, ": BIAS shorter than 0.75 us"});
    check(entered_ns[ST_SEARCH] - entered_ns[ST_VCO] >= VCO_NS, {label, ": VCO shorter than 0.25 us"});
    read_register(ADDR_STATUS, status);
    check(status[STATUS_CAL_VALID] && status[STATUS_CAL_DONE] && !status[STATUS_CAL_FAIL],
          {label, ": cal_valid, cal_done and not cal_fail expected"});
    check(vint_in_window(), {label, ": vint outside the window after the search"});
  endtask

  task automatic reset_pulse();
    rst_n = 1'b1;
    #1;
    rst_n = 1'b0;
    wait_cycles(4);
    #1;
    rst_n = 1'b1;
    wait_cycles(4);
  endtask

  // ================================================================ scenarios
  task automatic run_cold(input real celsius);
    bit locked;
    temp_c = celsius;
    cold_start($sformatf("%0.0f C", celsius), locked);
    if (locked) hold_lock(HOLD_US, "lock lost or lol raised within 20 us of the cold start");
  endtask

  task automatic run_cal_fail(input real scale);
    bit         ever_locked;
    logic [7:0] status;
    real        start;
    osc_scale = scale;
    trace = "";
    write_register(ADDR_CTRL, ctrl_value(1, 0, 0, 0, 0, 0));
    start       = $realtime;
    ever_locked = 1'b0;
    while ($realtime - start < 50000.0) begin
      @(posedge clk_ctl);
      if (lock) ever_locked = 1'b1;
    end
    check(!ever_locked, "lock rose although no band reaches");
    read_register(ADDR_STATUS, status);
    check(status[STATUS_CAL_FAIL] && status[STATUS_CAL_DONE] && !status[STATUS_CAL_VALID],
          "cal_fail and cal_done without cal_valid expected");
    check(u_model.u_ctrl.state == ST_FAIL, "sequencer not in FAIL");
    check(u_model.u_ctrl.band == (scale < 1.0 ? 5'd0 : 5'd31),
          "search did not end at the band nearest the target");
    note($sformatf("osc_scale %0.2f: band %0d, trace %s", scale, u_model.u_ctrl.band, trace));
  endtask

  task automatic run_off_frequency();
    bit  locked;
    real start;
    real waited_us;
    cold_start("27 C", locked);
    wait_us(5.0);
    pump_hold = 1'b1;
    osc_scale = 1.005;
    start = $realtime;
    while (!lol && $realtime - start < LOL_US * 1000.0 + 1000.0)
      @(posedge clk_ctl);
    waited_us = ($realtime - start) / 1000.0;
    note($sformatf("lol %0.2f us after the 0.5 %% offset", waited_us));
    check(lol && waited_us <= LOL_US, "lol not raised within 10 us of a 0.5 % offset");
    check(!lock, "lock still high with lol raised");
  endtask

  task automatic run_exact_lock();
    bit locked;
    cold_start("27 C", locked);
    if (locked) hold_lock(QUIET_US, "lock lost or lol raised in 200 us of exact lock");
    check(!lol, "lol raised in exact lock");
  endtask

  task automatic run_nsel_track();
    bit         locked;
    bit         early_valid;
    logic [7:0] status;
    real        waited_us;
    real        start;
    logic [4:0] band_32;
    cold_start("N = 32", locked);
    wait_us(2.0);
    band_32 = u_model.u_ctrl.band;
    check(near_frequency(4.0e9, 0.002), "not at 4.000 GHz before the change");
    trace = "";
    write_register(ADDR_CTRL, ctrl_value(1, 0, 0, 1, 0, 0));
    #1;
    check(!lock && u_model.u_ctrl.state == ST_SEARCH && u_model.u_ctrl.band == BAND_START,
          "nsel write in TRACK did not restart the search at band 16");
    check(!u_model.u_ctrl.cal_valid_q, "cal_valid not cleared by the nsel write");
    start       = $realtime;
    early_valid = 1'b0;
    while (u_model.u_ctrl.state == ST_SEARCH && $realtime - start < COLD_LOCK_US * 1000.0) begin
      @(posedge clk_ctl);
      #1;
      if (u_model.u_ctrl.state == ST_SEARCH && u_model.u_ctrl.cal_valid_q) early_valid = 1'b1;
    end
    check(!early_valid, "cal_valid set during the new search");
    wait_lock(COLD_LOCK_US - ($realtime - start) / 1000.0, waited_us);
    check(lock, "no relock within 10 us of the nsel write");
    read_register(ADDR_STATUS, status);
    check(status[STATUS_CAL_VALID] && status[STATUS_CAL_DONE],
          "cal_valid not set after the search at N = 31");
    check(trace == "ST", {"sequence after the write was ", trace, ", not ST"});
    wait_us(2.0);
    check(near_frequency(3.875e9, 0.002), "not at 3.875 GHz after the relock");
    note($sformatf("band %0d at N = 32, %0d at N = 31, %0.4f GHz", band_32,
                   u_model.u_ctrl.band, fout_hz / 1e9));
    hold_lock(HOLD_US, "lock lost or lol raised after the relock at N = 31");
    check(!lol, "lol raised by the nsel change");
  endtask

  // The write lands on the edge that would end the search inside the window
  // for N = 32, after the comparators have sampled.
  task automatic run_nsel_search();
    bit         reached;
    bit         hit;
    bit         early_valid;
    logic [7:0] status;
    int         strobes;
    int         wait_count;
    real        start;
    real        waited_us;
    trace = "";
    write_register(ADDR_CTRL, ctrl_value(1, 0, 0, 0, 0, 0));
    wait_state(ST_SEARCH, 2.0, reached);
    check(reached, "SEARCH not reached");
    hit     = 1'b0;
    strobes = 0;
    while (!hit && u_model.u_ctrl.state == ST_SEARCH && strobes < 8) begin
      @(posedge cmp_clk_seen);
      strobes++;
      wait_cycles(2);
      // two edges after the rise the comparators have settled and the
      // decision is two edges away
      if (!u_model.u_ctrl.cmp_hi && !u_model.u_ctrl.cmp_lo) begin
        apb_write(ADDR_CTRL, ctrl_value(1, 0, 0, 1, 0, 0));
        hit = 1'b1;
      end
    end
    check(hit, "no in-window decision to hit in the search at N = 32");
    if (!hit) return;
    #1;
    check(u_model.u_ctrl.state == ST_SEARCH && u_model.u_ctrl.band == BAND_START,
          "write at the decision did not restart the search at band 16");
    check(!u_model.u_ctrl.cal_valid_q && !u_model.u_ctrl.cal_done_q,
          "band of N = 32 marked valid or done");
    wait_count = 0;
    while (!u_model.u_ctrl.cmp_clk && wait_count < 100) begin
      @(posedge clk_ctl);
      #1;
      wait_count++;
    end
    note($sformatf("first strobe %0d cycles after the write", wait_count));
    check(wait_count >= SETTLE_CYCLES, "restarted search strobed before the full wait");
    start       = $realtime;
    early_valid = 1'b0;
    while (u_model.u_ctrl.state == ST_SEARCH && $realtime - start < COLD_LOCK_US * 1000.0) begin
      @(posedge clk_ctl);
      #1;
      if (u_model.u_ctrl.state == ST_SEARCH && u_model.u_ctrl.cal_valid_q) early_valid = 1'b1;
    end
    check(!early_valid, "cal_valid set during the restarted search");
    wait_lock(COLD_LOCK_US, waited_us);
    check(lock, "no lock at N = 31 after the restarted search");
    read_register(ADDR_STATUS, status);
    check(status[STATUS_CAL_VALID] && status[STATUS_CAL_DONE],
          "cal_valid not set after the restarted search");
    wait_us(2.0);
    check(near_frequency(3.875e9, 0.002), "not at 3.875 GHz after the restarted search");
    note($sformatf("band %0d at N = 31, trace %s", u_model.u_ctrl.band, trace));
  endtask

  task automatic run_standby_search();
    bit         reached;
    bit         band_moved;
    logic [7:0] status;
    real        waited_us;
    real        start;
    logic [4:0] kept;
    trace = "";
    write_register(ADDR_CTRL, ctrl_value(1, 0, 0, 0, 0, 0));
    wait_state(ST_SEARCH, 2.0, reached);
    check(reached, "SEARCH not reached");
    @(posedge clk_ctl);
    start = $realtime;
    while (u_model.u_ctrl.band == BAND_START && u_model.u_ctrl.state == ST_SEARCH
           && $realtime - start < 2000.0)
      @(posedge clk_ctl);
    check(u_model.u_ctrl.state == ST_SEARCH, "search ended at its first band");
    wait_cycles(10);
    standby = 1'b1;
    wait_cycles(4);
    #1;
    kept = u_model.u_ctrl.band;
    check(u_model.u_ctrl.state == ST_STANDBY, "standby pin did not enter STANDBY");
    check(!u_model.u_ctrl.en_bias && !u_model.u_ctrl.en_vco && !u_model.u_ctrl.en_cp
          && !u_model.u_ctrl.en_div, "enables not cleared in STANDBY");
    check(!u_model.u_ctrl.cal_valid_q, "cal_valid set after standby in SEARCH");
    band_moved = 1'b0;
    start = $realtime;
    while ($realtime - start < 3000.0) begin
      @(posedge clk_ctl);
      if (u_model.u_ctrl.band != kept) band_moved = 1'b1;
    end
    check(!band_moved, "band changed in STANDBY");
    trace = "";
    standby = 1'b0;
    wait_lock(COLD_LOCK_US, waited_us);
    check(lock, "no lock within 10 us of the wake");
    check(trace == "BVST", {"wake after standby in SEARCH gave ", trace, ", not BVST"});
    read_register(ADDR_STATUS, status);
    check(status[STATUS_CAL_VALID] && status[STATUS_CAL_DONE],
          "cal_valid not set after the search that followed the wake");
    note($sformatf("standby at band %0d, lock %0.2f us after wake at band %0d", kept, waited_us,
                   u_model.u_ctrl.band));
  endtask

  task automatic run_slip();
    bit         locked;
    bit         band_moved;
    logic [7:0] status;
    real        start;
    real        waited_us;
    logic [4:0] kept;
    cold_start("27 C", locked);
    wait_us(5.0);
    kept  = u_model.u_ctrl.band;
    trace = "";
    // six reference edges removed, with the gate changed while the clock is low
    @(negedge reference);
    reference_gate = 1'b0;
    repeat (6) @(negedge reference);
    reference_gate = 1'b1;
    start = $realtime;
    while (!lol && $realtime - start < 2000.0)
      @(posedge clk_ctl);
    check(lol, "slip of six reference cycles did not raise lol");
    note($sformatf("lol %0.3f us after the slip", ($realtime - start) / 1000.0));
    while (lock && $realtime - start < 2000.0)
      @(posedge clk_ctl);
    check(!lock, "lock not cleared by the slip");
    wait_lock(LOL_US, waited_us);
    check(lock, "lock did not return within 10 us of the slip");
    note($sformatf("lock returned %0.2f us after the slip", ($realtime - start) / 1000.0));
    band_moved = (u_model.u_ctrl.band != kept);
    check(!band_moved, "band changed after the slip");
    check(trace == "", {"sequencer left TRACK after the slip: ", trace});
    hold_lock(HOLD_US, "lock lost after the relock that followed the slip");
    read_register(ADDR_STATUS, status);
    check(status[STATUS_LOL], "sticky lol lost");
    write_register(ADDR_STATUS, 8'h01 << STATUS_LOL);
    read_register(ADDR_STATUS, status);
    check(!status[STATUS_LOL] && !lol && status[STATUS_LOCK], "lol not cleared by writing one");
  endtask

  task automatic run_standby_wake();
    bit         locked;
    bit         band_moved;
    logic [7:0] status;
    real        waited_us;
    real        start;
    logic [4:0] kept;
    int         edges;
    cold_start("27 C", locked);
    wait_us(3.0);
    kept  = u_model.u_ctrl.band;
    trace = "";
    standby = 1'b1;
    band_moved = 1'b0;
    start = $realtime;
    while ($realtime - start < 5000.0) begin
      @(posedge clk_ctl);
      if (u_model.u_ctrl.band != kept) band_moved = 1'b1;
      if ($realtime - start < 1000.0) edges = gated_edges;
    end
    check(!lock, "lock high in STANDBY");
    check(!u_model.u_ctrl.en_vco && !u_model.u_ctrl.en_bias && !u_model.u_ctrl.en_cp
          && !u_model.u_ctrl.en_div, "enables high in STANDBY");
    check(gated_edges == edges, $sformatf("%0d edges of the gated clock in STANDBY",
                                          gated_edges - edges));
    standby = 1'b0;
    wait_lock(COLD_LOCK_US, waited_us);
    check(lock, "no lock within 10 us of the wake");
    check(trace == "YBVT", {"wake with cal_valid gave ", trace, ", not YBVT"});
    check(!band_moved && u_model.u_ctrl.band == kept, "band changed over standby and wake");
    read_register(ADDR_STATUS, status);
    check(status[STATUS_CAL_VALID], "cal_valid lost over standby and wake");
    note($sformatf("lock %0.2f us after wake at band %0d", waited_us, kept));
    hold_lock(HOLD_US, "lock lost after the wake");

    // the register standby bit acts as the pin does
    trace = "";
    write_register(ADDR_CTRL, ctrl_value(1, 1, 0, 0, 0, 0));
    wait_us(2.0);
    check(u_model.u_ctrl.state == ST_STANDBY, "CTRL.standby did not enter STANDBY");
    write_register(ADDR_CTRL, ctrl_value(1, 0, 0, 0, 0, 0));
    wait_lock(COLD_LOCK_US, waited_us);
    check(lock && trace == "YBVT", {"wake from CTRL.standby gave ", trace});
  endtask

  task automatic run_manual_band();
    bit         locked;
    bit         band_moved;
    logic [7:0] status;
    real        start;
    logic [4:0] found;
    cold_start("auto", locked);
    found = u_model.u_ctrl.band;
    write_register(ADDR_CTRL, ctrl_value(0, 0, 0, 0, 0, 0));
    wait_us(2.0);
    check(u_model.u_ctrl.state == ST_RESET && !u_model.u_ctrl.en_bias, "disable did not reach RESET");
    write_register(ADDR_BAND_SET, {3'b000, found});
    trace = "";
    write_register(ADDR_CTRL, ctrl_value(1, 0, 0, 0, 0, 1));
    band_moved = 1'b0;
    start = $realtime;
    while (!lock && $realtime - start < COLD_LOCK_US * 1000.0) begin
      @(posedge clk_ctl);
      #1;
      if (u_model.u_ctrl.band != found) band_moved = 1'b1;
    end
    check(lock, "no lock on the manual band within 10 us");
    check(!band_moved, "band left BAND_SET in manual mode");
    check(trace == "BVT", {"manual start gave ", trace, ", not BVT"});
    read_register(ADDR_STATUS, status);
    check(!status[STATUS_CAL_VALID], "cal_valid set for a manual band");
    note($sformatf("manual band %0d locked %0.2f us after enable", found,
                   ($realtime - start) / 1000.0));

    // a new BAND_SET in manual mode drops lock and takes effect
    write_register(ADDR_BAND_SET, {3'b000, found + 5'd1});
    #1;
    check(!lock, "BAND_SET write in manual mode kept lock");
    wait_cycles(2);
    check(u_model.u_ctrl.band == found + 5'd1, "BAND_SET write did not reach the band");
    check(u_model.u_ctrl.state == ST_TRACK, "BAND_SET write in manual mode left TRACK");
  endtask

  task automatic run_recal_lol();
    logic [7:0] status;
    real        waited_us;
    real        start;
    write_register(ADDR_CTRL, ctrl_value(1, 0, 0, 0, 1, 0));
    wait_lock(COLD_LOCK_US, waited_us);
    check(lock, "no cold lock with recal_on_lol set");
    wait_us(3.0);
    pump_hold = 1'b1;
    osc_scale = 1.01;
    trace = "";
    start = $realtime;
    while (!lol && $realtime - start < LOL_US * 1000.0)
      @(posedge clk_ctl);
    check(lol, "no lol within 10 us of a 1 % offset");
    #1;
    check(u_model.u_ctrl.state == ST_SEARCH, "lol with recal_on_lol did not start a search");
    pump_hold = 1'b0;
    wait_lock(COLD_LOCK_US, waited_us);
    check(lock, "no lock within 10 us of the recalibration");
    read_register(ADDR_STATUS, status);
    check(status[STATUS_CAL_VALID] && status[STATUS_LOL],
          "cal_valid and sticky lol expected after the recalibration");
    check(trace == "ST", {"recalibration gave ", trace, ", not ST"});
    note($sformatf("relock %0.2f us after lol at band %0d", waited_us, u_model.u_ctrl.band));
  endtask

  task automatic run_registers();
    logic [7:0] value;
    read_register(ADDR_CTRL, value);
    check(value == 8'h00, $sformatf("CTRL reset value %02h", value));
    read_register(ADDR_BAND_SET, value);
    check(value == {3'b000, BAND_START}, $sformatf("BAND_SET reset value %02h", value));
    read_register(ADDR_STATUS, value);
    check(value == 8'h00, $sformatf("STATUS reset value %02h", value));
    read_register(ADDR_BAND, value);
    check(value == {3'b000, BAND_START}, $sformatf("BAND reset value %02h", value));
    read_register(ADDR_MONITOR, value);
    check(value == 8'h00, $sformatf("MONITOR reset value %02h", value));
    read_register(ADDR_ID, value);
    check(value == ID_VALUE, $sformatf("ID value %02h", value));
    read_register(ADDR_N_INT, value);
    check(value == N_INT_RESET, $sformatf("N_INT reset value %02h", value));
    for (int address = 6; address < 16; address++)
      if (address != int'(ADDR_ID)) begin
        read_register(4'(address), value);
        check(value == 8'h00, $sformatf("unused address %0h reads %02h", address, value));
      end

    write_register(ADDR_BAND_SET, 8'hFF);
    read_register(ADDR_BAND_SET, value);
    check(value == 8'h1F, $sformatf("BAND_SET keeps %02h, not 1f", value));
    read_register(ADDR_BAND, value);
    check(value == {3'b000, BAND_START}, "BAND_SET in automatic mode moved the band");
    write_register(ADDR_CTRL, ctrl_value(0, 0, 1, 1, 1, 0));
    read_register(ADDR_CTRL, value);
    check(value == ctrl_value(0, 0, 0, 1, 1, 0), $sformatf("CTRL reads %02h after a write", value));
    check(u_model.u_ctrl.state == ST_RESET, "start_cal left RESET without enable");
    write_register(ADDR_STATUS, 8'hFF);
    read_register(ADDR_STATUS, value);
    check(value == 8'h00, $sformatf("STATUS reads %02h after a write of ones", value));

    // a write with penable low in its second cycle is no transfer
    @(posedge clk_ctl);
    #1;
    psel   = 1'b1;
    pwrite = 1'b1;
    paddr  = ADDR_BAND_SET;
    pwdata = 8'h03;
    wait_cycles(2);
    #1;
    psel   = 1'b0;
    pwrite = 1'b0;
    read_register(ADDR_BAND_SET, value);
    check(value == 8'h1F, "setup phase alone wrote BAND_SET");
  endtask

  // ================================================================ main
  initial begin
    checks    = 0;
    failures  = 0;
    trace     = "";
    rst_n     = 1'b1;
    standby   = 1'b0;
    psel      = 1'b0;
    penable   = 1'b0;
    pwrite    = 1'b0;
    paddr     = '0;
    pwdata    = '0;
    temp_c    = 27.0;
    vdd_v     = 1.8;
    osc_scale = 1.0;
    pump_hold = 1'b0;
    if (!$value$plusargs("case=%s", case_name)) begin
      $display("error: no +case= given");
      $fatal(1);
    end
    reset_pulse();

    case (case_name)
      "cold_minus40":   run_cold(-40.0);
      "cold_125":       run_cold(125.0);
      "cal_fail_slow":  run_cal_fail(0.8);
      "cal_fail_fast":  run_cal_fail(1.25);
      "off_frequency":  run_off_frequency();
      "exact_lock":     run_exact_lock();
      "nsel_track":     run_nsel_track();
      "nsel_search":    run_nsel_search();
      "standby_search": run_standby_search();
      "slip":           run_slip();
      "standby_wake":   run_standby_wake();
      "manual_band":    run_manual_band();
      "recal_lol":      run_recal_lol();
      "registers":      run_registers();
      default: begin
        $display("error: unknown case %s", case_name);
        $fatal(1);
      end
    endcase

    failures += u_model.u_ctrl.u_checks.failures;
    $display("case %s checks=%0d failures=%0d", case_name, checks, failures);
    if (failures > 0)
      $fatal(1, "case %s failed", case_name);
    $finish;
  end

endmodule
