// ---------------------------------------------------------------------------
// pll_ctrl.sv : PLL sequencer, band search, lock detector, registers
// ---------------------------------------------------------------------------
module pll_ctrl
  import pll_ctrl_pkg::*;
(
  input  logic       clk_ctl,
  input  logic       rst_n,
  input  logic       standby,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,
  input  logic       cmp_hi,
  input  logic       cmp_lo,
  input  logic       ref_div2,
  input  logic       fb_div2,
  input  logic       fb,
  output logic [4:0] band,
  output logic [3:0] modulus,
  output logic       en_frac,
  output logic       en_bias,
  output logic       en_vco,
  output logic       en_cp,
  output logic       en_div,
  output logic       cmp_clk,
  output logic       lock,
  output logic       lol
);

  localparam int TIMER_BITS = 7;
  localparam int TRIAL_BITS = 3;

  pll_state_e state;
  pll_state_e state_next;

  // ================================================================ reset synchroniser
  // Asserted asynchronously, released on clk_seq, so that every flop of the
  // control domain leaves reset on the same edge. The clock gate is open
  // while reset_n is low, so the release never waits for the gate.
  logic [1:0] reset_pipe;
  logic       reset_n;
  logic       clk_seq;

  always_ff @(posedge clk_seq or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // ================================================================ register block
  //
  //   Address  Name      Bit  Field         Access  Reset
  //   -------  --------  ---  ------------  ------  -----
  //   0x0      CTRL      0    enable        RW      0
  //                      1    standby       RW      0
  //                      2    start_cal     W, reads 0
  //                      3    nsel          RW      0
  //                      4    recal_on_lol  RW      0
  //                      5    manual_band   RW      0
  //                      6    frac          RW      0
  //   0x1      BAND_SET  4:0  band_set      RW      16
  //   0x2      STATUS    0    lock          RO      0
  //                      1    lol           RW1C    0
  //                      2    cal_done      RO      0
  //                      3    cal_fail      RO      0
  //                      4    cal_valid     RO      0
  //   0x3      BAND      4:0  band          RO      16
  //   0x4      MONITOR   0    cmp_hi        RO      0
  //                      1    cmp_lo        RO      0
  //                      4:2  state         RO      0 (RESET)
  //   0x5      N_INT     7:0  n_int         RW      32
  //   0x7      ID        7:0  id            RO      0x32
  //   0x8      FRAC_LOW  7:0  frac[7:0]     RW      0
  //   0x9      FRAC_MID  7:0  frac[15:8]    RW      0
  //   0xA      FRAC_TOP  7:0  frac[23:16]   RW      0
  //
  // Unlisted bits and addresses read 0. pready is always high.
  //
  // FRAC_LOW and FRAC_MID are held until FRAC_TOP is written, which loads
  // all 24 bits at once. In fractional mode an N_INT below 32 acts as 31
  // and one of 32 or more as 32, so the modulus stays within 28 to 36.
  logic       enable_q;
  logic       standby_q;
  logic       nsel_q;
  logic       recal_q;
  logic       manual_q;
  logic [4:0] band_set_q;
  logic       lol_q;
  logic       lock_q;
  logic       cal_done_q;
  logic       cal_fail_q;
  logic       cal_valid_q;
  logic [4:0] band_q;
  logic       monitor_hi_q;
  logic       monitor_lo_q;

  logic                     frac_q;
  logic [7:0]               n_int_q;
  logic [7:0]               frac_low_q;
  logic [7:0]               frac_mid_q;
  logic [FRACTION_BITS-1:0] fraction_q;
  logic [7:0]               frac_top;

  logic apb_write;
  logic write_ctrl;
  logic write_band_set;
  logic write_status;
  logic write_n_int;
  logic write_frac_low;
  logic write_frac_mid;
  logic write_frac_top;

  assign apb_write      = psel & penable & pwrite;
  assign write_ctrl     = apb_write && (paddr == ADDR_CTRL);
  assign write_band_set = apb_write && (paddr == ADDR_BAND_SET);
  assign write_status   = apb_write && (paddr == ADDR_STATUS);
  assign write_n_int    = apb_write && (paddr == ADDR_N_INT);
  assign write_frac_low = apb_write && (paddr == ADDR_FRAC_LOW);
  assign write_frac_mid = apb_write && (paddr == ADDR_FRAC_MID);
  assign write_frac_top = apb_write && (paddr == ADDR_FRAC_TOP);

  always_ff @(posedge clk_seq or negedge reset_n)
    if (!reset_n) begin
      enable_q   <= 1'b0;
      standby_q  <= 1'b0;
      nsel_q     <= 1'b0;
      recal_q    <= 1'b0;
      manual_q   <= 1'b0;
      band_set_q <= BAND_START;
    end else begin
      if (write_ctrl) begin
        enable_q  <= pwdata[CTRL_ENABLE];
        standby_q <= pwdata[CTRL_STANDBY];
        nsel_q    <= pwdata[CTRL_NSEL];
        recal_q   <= pwdata[CTRL_RECAL];
        manual_q  <= pwdata[CTRL_MANUAL];
      end
      if (write_band_set)
        band_set_q <= pwdata[4:0];
    end

  always_comb begin
    prdata = '0;
    if (psel && !pwrite)
      case (paddr)
        ADDR_CTRL: begin
          prdata[CTRL_ENABLE]  = enable_q;
          prdata[CTRL_STANDBY] = standby_q;
          prdata[CTRL_NSEL]    = nsel_q;
          prdata[CTRL_RECAL]   = recal_q;
          prdata[CTRL_MANUAL]  = manual_q;
          prdata[CTRL_FRAC]    = frac_q;
        end
        ADDR_BAND_SET: prdata[4:0] = band_set_q;
        ADDR_STATUS: begin
          prdata[STATUS_LOCK]      = lock_q;
          prdata[STATUS_LOL]       = lol_q;
          prdata[STATUS_CAL_DONE]  = cal_done_q;
          prdata[STATUS_CAL_FAIL]  = cal_fail_q;
          prdata[STATUS_CAL_VALID] = cal_valid_q;
        end
        ADDR_BAND:     prdata[4:0] = band_q;
        ADDR_MONITOR:  prdata[4:0] = {state, monitor_lo_q, monitor_hi_q};
        ADDR_N_INT:    prdata      = n_int_q;
        ADDR_ID:       prdata      = ID_VALUE;
        ADDR_FRAC_LOW: prdata      = frac_low_q;
        ADDR_FRAC_MID: prdata      = frac_mid_q;
        ADDR_FRAC_TOP: prdata      = frac_top;
        default:       prdata      = '0;
      endcase
  end

  assign pready   = 1'b1;
  assign frac_top = fraction_q[FRACTION_BITS-1:16];

  // ================================================================ register events
  // A write acts in its own cycle, ahead of a search decision due on the same
  // edge, so that a band judged for the old N is never marked valid.
  logic start_cal;
  logic nsel_write;
  logic frequency_write;
  logic manual_on;
  logic manual_off;
  logic band_write;
  logic manual_next;
  logic invalidate;
  logic user_restart;
  logic standby_any;

  assign start_cal    = write_ctrl & pwdata[CTRL_START_CAL];
  assign nsel_write   = write_ctrl & (pwdata[CTRL_NSEL] ^ nsel_q);
  assign manual_on    = write_ctrl & pwdata[CTRL_MANUAL] & ~manual_q;
  assign manual_off   = write_ctrl & ~pwdata[CTRL_MANUAL] & manual_q;
  // Every BAND_SET write restarts, so manual mode takes the new code and
  // automatic mode searches again from band 16.
  assign band_write   = write_band_set;
  assign manual_next  = write_ctrl ? pwdata[CTRL_MANUAL] : manual_q;
  assign invalidate   = start_cal | nsel_write | manual_on | band_write | frequency_write;
  assign user_restart = invalidate | manual_off;

  // ================================================================ standby synchroniser
  // The standby pin comes from the system without a clock of its own.
  logic [1:0] cmp_hi_pipe;
  logic [1:0] cmp_lo_pipe;
  logic [1:0] standby_pipe;
  logic       cmp_hi_sync;
  logic       cmp_lo_sync;
  logic       standby_sync;

  always_ff @(posedge clk_ctl or negedge reset_n)
    if (!reset_n) standby_pipe <= '0;
    else          standby_pipe <= {standby_pipe[0], standby};

  assign standby_sync = standby_pipe[1];
  assign standby_any  = standby_sync | standby_q;

  // ================================================================ standby clock gate
  // In RESET and STANDBY every flop but the standby synchroniser and write_q
  // holds its value, so their clock (clk_seq) stops there. A register write
  // opens the gate for its own edge, which stores it, and the next one,
  // because a write of CTRL or BAND_SET reaches the band and the calibration
  // flags over two edges, and a new fractional setting is sent on it.
  logic write_q;
  logic idle;
  logic clock_open;

  always_ff @(posedge clk_ctl or negedge reset_n)
    if (!reset_n) write_q <= 1'b0;
    else          write_q <= apb_write;

  assign idle = (state == ST_RESET   && (!enable_q || standby_any))
             || (state == ST_STANDBY && enable_q && standby_any);

  // The latch is transparent while clk_ctl is low, so the gate can't change
  // while clk_seq is high and cut a pulse short. The gate also stays open
  // while reset is held, because Verilator applies an asynchronous reset
  // only on its edge or on a clock, and reset_n starts low there.
  always_latch
    if (!clk_ctl) clock_open = !idle || apb_write || write_q || !reset_n;

  assign clk_seq = clk_ctl & clock_open;

  // ================================================================ fractional setting
  // A write changes the frequency when it toggles frac, or in fractional
  // mode when it moves the effective N_INT or the loaded fraction.
  logic frac_next;
  logic n_high;
  logic frac_toggle;
  logic n_int_change;
  logic fraction_change;

  assign frac_next       = write_ctrl ? pwdata[CTRL_FRAC] : frac_q;
  assign n_high          = n_int_q >= 8'd32;
  assign frac_toggle     = write_ctrl & (pwdata[CTRL_FRAC] ^ frac_q);
  assign n_int_change    = write_n_int & frac_q & ((pwdata >= 8'd32) != n_high);
  assign fraction_change = write_frac_top & frac_q & ({pwdata, frac_mid_q, frac_low_q} != fraction_q);
  assign frequency_write = frac_toggle | n_int_change | fraction_change;

  always_ff @(posedge clk_seq or negedge reset_n)
    if (!reset_n) begin
      frac_q      <= 1'b0;
      n_int_q     <= N_INT_RESET;
      frac_low_q  <= '0;
      frac_mid_q  <= '0;
      fraction_q  <= '0;
    end else begin
      if (write_ctrl)
        frac_q <= pwdata[CTRL_FRAC];
      if (write_n_int)
        n_int_q <= pwdata;
      if (write_frac_low)
        frac_low_q <= pwdata;
      if (write_frac_mid)
        frac_mid_q <= pwdata;
      if (write_frac_top)
        fraction_q <= {pwdata, frac_mid_q, frac_low_q};
    end

  // ================================================================ setting handshake
  // A new setting is sent only once the last one has been acknowledged,
  // and sent_q stays still until then, so the modulator never takes a
  // torn fraction.
  localparam int SETTING_BITS = FRACTION_BITS + 2;

  logic [SETTING_BITS-1:0] setting;
  logic [SETTING_BITS-1:0] sent_q;
  logic                    load_req_q;
  logic                    load_ack;
  logic [1:0]              load_ack_pipe;
  logic                    load_busy;

  assign setting   = {frac_q, n_high, fraction_q};
  assign load_busy = load_req_q != load_ack_pipe[1];

  always_ff @(posedge clk_seq or negedge reset_n)
    if (!reset_n) begin
      sent_q        <= {1'b0, 1'b1, FRACTION_BITS'(0)};
      load_req_q    <= 1'b0;
      load_ack_pipe <= '0;
    end else begin
      load_ack_pipe <= {load_ack_pipe[0], load_ack};
      if (!load_busy && setting != sent_q) begin
        sent_q     <= setting;
        load_req_q <= ~load_req_q;
      end
    end

  // ================================================================ modulator
  sigma_delta #(.FRACTION_BITS(FRACTION_BITS)) u_modulator (
    .fb       (fb),
    .rst_n    (rst_n),
    .load_req (load_req_q),
    .load_ack (load_ack),
    .frac_on  (sent_q[SETTING_BITS-1]),
    .n_high   (sent_q[FRACTION_BITS]),
    .fraction (sent_q[FRACTION_BITS-1:0]),
    .nsel     (nsel_q),
    .modulus  (modulus)
  );

  // ================================================================ comparator synchronisers
  always_ff @(posedge clk_seq or negedge reset_n)
    if (!reset_n) begin
      cmp_hi_pipe <= '0;
      cmp_lo_pipe <= '0;
    end else begin
      cmp_hi_pipe <= {cmp_hi_pipe[0], cmp_hi};
      cmp_lo_pipe <= {cmp_lo_pipe[0], cmp_lo};
    end

  assign cmp_hi_sync = cmp_hi_pipe[1];
  assign cmp_lo_sync = cmp_lo_pipe[1];

  // ================================================================ phase counters
  function automatic logic [COUNT_BITS-1:0] to_gray(input logic [COUNT_BITS-1:0] value);
    return value ^ (value >> 1);
  endfunction

  function automatic logic [COUNT_BITS-1:0] from_gray(input logic [COUNT_BITS-1:0] gray);
    logic [COUNT_BITS-1:0] value;
    value[COUNT_BITS-1] = gray[COUNT_BITS-1];
    for (int i = COUNT_BITS - 2; i >= 0; i--)
      value[i] = value[i+1] ^ gray[i];
    return value;
  endfunction

  // Each divided clock counts its own edges. Only the registered Gray count
  // crosses into clk_ctl, and neither count is ever cleared after reset.
  logic [COUNT_BITS-1:0] ref_count;
  logic [COUNT_BITS-1:0] ref_gray;
  logic [COUNT_BITS-1:0] fb_count;
  logic [COUNT_BITS-1:0] fb_gray;

  always_ff @(posedge ref_div2 or negedge rst_n)
    if (!rst_n) begin
      ref_count <= '0;
      ref_gray  <= '0;
    end else begin
      ref_count <= ref_count + 1'b1;
      ref_gray  <= to_gray(ref_count + 1'b1);
    end

  always_ff @(posedge fb_div2 or negedge rst_n)
    if (!rst_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count + 1'b1;
      fb_gray  <= to_gray(fb_count + 1'b1);
    end

  logic [COUNT_BITS-1:0] ref_gray_meta;
  logic [COUNT_BITS-1:0] ref_gray_sync;
  logic [COUNT_BITS-1:0] fb_gray_meta;
  logic [COUNT_BITS-1:0] fb_gray_sync;

  always_ff @(posedge clk_seq or negedge reset_n)
    if (!reset_n) begin
      ref_gray_meta <= '0;
      ref_gray_sync <= '0;
      fb_gray_meta  <= '0;
      fb_gray_sync  <= '0;
    end else begin
      ref_gray_meta <= ref_gray;
      ref_gray_sync <= ref_gray_meta;
      fb_gray_meta  <= fb_gray;
      fb_gray_sync  <= fb_gray_meta;
    end

  // ================================================================ lock detector
  localparam logic signed [COUNT_BITS-1:0] LOCK_LOW     = COUNT_BITS'(-LOCK_SPAN);
  localparam logic signed [COUNT_BITS-1:0] LOCK_HIGH    = COUNT_BITS'(LOCK_SPAN);
  localparam logic signed [COUNT_BITS-1:0] LOL_LOW      = COUNT_BITS'(-LOL_SPAN);
  localparam logic signed [COUNT_BITS-1:0] LOL_HIGH     = COUNT_BITS'(LOL_SPAN);
  localparam int                           WINDOW_BITS  = $clog2(WINDOW_CYCLES);
  localparam int                           WINDOWS_BITS = $clog2(LOCK_WINDOWS);

  logic [COUNT_BITS-1:0]        difference;
  logic [COUNT_BITS-1:0]        zero_q;
  logic signed [COUNT_BITS-1:0] phase_error;
  logic                         within_lock;
  logic                         beyond_lol;
  logic                         tracking;
  logic                         lol_event;
  logic [WINDOW_BITS-1:0]       window_cycle_q;
  logic [WINDOWS_BITS-1:0]      window_count_q;

  assign difference  = from_gray(fb_gray_sync) - from_gray(ref_gray_sync);
  assign phase_error = $signed(difference - zero_q);
  assign within_lock = (phase_error >= LOCK_LOW) && (phase_error <= LOCK_HIGH);
  assign beyond_lol  = (phase_error < LOL_LOW) || (phase_error > LOL_HIGH);
  // Judged on the next state as well, so that lock falls on the edge that
  // leaves TRACK and never shows outside it.
  assign tracking    = (state == ST_TRACK) && (state_next == ST_TRACK);
  assign lol_event   = (state == ST_TRACK) & lock_q & beyond_lol;

  // Every attempt, and every restart after a failed cycle, takes the present
  // difference as its zero, so lock returns after a slip of whole cycles.
  always_ff @(posedge clk_seq or negedge reset_n)
    if (!reset_n) begin
      lock_q         <= 1'b0;
      zero_q         <= '0;
      window_cycle_q <= '0;
      window_count_q <= '0;
    end else if (!tracking || user_restart || (lock_q && beyond_lol) || (!lock_q && !within_lock)) begin
      lock_q         <= 1'b0;
      zero_q         <= difference;
      window_cycle_q <= '0;
      window_count_q <= '0;
    end else if (!lock_q) begin
      window_cycle_q <= window_cycle_q + 1'b1;
      if (window_cycle_q == WINDOW_BITS'(WINDOW_CYCLES - 1)) begin
        window_count_q <= window_count_q + 1'b1;
        if (window_count_q == WINDOWS_BITS'(LOCK_WINDOWS - 1))
          lock_q <= 1'b1;
      end
    end

  always_ff @(posedge clk_seq or negedge reset_n)
    if (!reset_n)
      lol_q <= 1'b0;
    else if (lol_event)
      lol_q <= 1'b1;
    else if (write_status && pwdata[STATUS_LOL])
      lol_q <= 1'b0;

  // ================================================================ sequencer
  logic [TIMER_BITS-1:0] timer_q;
  logic [TIMER_BITS-1:0] timer_next;
  logic [TRIAL_BITS-1:0] trial_q;
  logic [TRIAL_BITS-1:0] trial_next;
  logic                  sampling_q;
  logic                  sampling_next;
  logic                  confirm_q;
  logic                  confirm_next;
  logic [4:0]            band_next;
  logic                  cal_done_next;
  logic                  cal_fail_next;
  logic                  cal_valid_next;
  logic                  monitor_hi_next;
  logic                  monitor_lo_next;
  logic                  restart;
  logic                  strobe_end;
  logic                  in_window;
  logic [4:0]            step;

  assign restart    = user_restart | (lol_event & recal_q);
  assign strobe_end = sampling_q && (timer_q == '0);
  assign in_window  = !cmp_hi_sync && !cmp_lo_sync;
  assign step       = 5'd8 >> trial_q;

  always_comb begin
    state_next      = state;
    timer_next      = timer_q;
    trial_next      = trial_q;
    sampling_next   = sampling_q;
    confirm_next    = confirm_q;
    band_next       = manual_q ? band_set_q : band_q;
    cal_done_next   = cal_done_q;
    cal_fail_next   = cal_fail_q;
    cal_valid_next  = cal_valid_q & ~invalidate;
    monitor_hi_next = monitor_hi_q;
    monitor_lo_next = monitor_lo_q;

    if (!enable_q) begin
      state_next     = ST_RESET;
      timer_next     = '0;
      sampling_next  = 1'b0;
      cal_valid_next = 1'b0;
    end else if (standby_any) begin
      sampling_next = 1'b0;
      if (state != ST_RESET && state != ST_STANDBY) begin
        state_next = ST_STANDBY;
        if (!cal_done_q)
          cal_valid_next = 1'b0;
      end
    end else begin
      case (state)
        ST_RESET, ST_STANDBY: begin
          state_next = ST_BIAS;
          timer_next = TIMER_BITS'(BIAS_CYCLES - 1);
        end

        ST_BIAS:
          if (timer_q == '0) begin
            state_next = ST_VCO;
            timer_next = TIMER_BITS'(VCO_CYCLES - 1);
          end else
            timer_next = timer_q - 1'b1;

        ST_VCO:
          if (timer_q != '0)
            timer_next = timer_q - 1'b1;
          else if (manual_next || cal_valid_next) begin
            state_next    = ST_TRACK;
            timer_next    = TIMER_BITS'(MONITOR_CYCLES - STROBE_CYCLES - 1);
            sampling_next = 1'b0;
          end else begin
            state_next     = ST_SEARCH;
            timer_next     = TIMER_BITS'(SETTLE_CYCLES - 1);
            trial_next     = '0;
            sampling_next  = 1'b0;
            confirm_next   = 1'b0;
            band_next      = BAND_START;
            cal_done_next  = 1'b0;
            cal_fail_next  = 1'b0;
            cal_valid_next = 1'b0;
          end

        ST_SEARCH, ST_TRACK, ST_FAIL:
          if (restart && manual_next) begin
            state_next    = ST_TRACK;
            timer_next    = TIMER_BITS'(MONITOR_CYCLES - STROBE_CYCLES - 1);
            sampling_next = 1'b0;
          end else if (restart) begin
            state_next     = ST_SEARCH;
            timer_next     = TIMER_BITS'(SETTLE_CYCLES - 1);
            trial_next     = '0;
            sampling_next  = 1'b0;
            confirm_next   = 1'b0;
            band_next      = BAND_START;
            cal_done_next  = 1'b0;
            cal_fail_next  = 1'b0;
            cal_valid_next = 1'b0;
          end else if (!sampling_q) begin
            if (timer_q == '0) begin
              sampling_next = 1'b1;
              timer_next    = TIMER_BITS'(STROBE_CYCLES - 1);
            end else
              timer_next = timer_q - 1'b1;
          end else if (!strobe_end)
            timer_next = timer_q - 1'b1;
          else begin
            sampling_next   = 1'b0;
            monitor_hi_next = cmp_hi_sync;
            monitor_lo_next = cmp_lo_sync;
            timer_next      = TIMER_BITS'(MONITOR_CYCLES - STROBE_CYCLES - 1);
            if (state == ST_SEARCH) begin
              timer_next = TIMER_BITS'(SETTLE_CYCLES - 1);
              confirm_next = 1'b0;
              // vint above VH means the band is too slow, so the code goes down.
              // vint can pass through the window on its way after a large band
              // step, so a band is kept only when a second sample, one full
              // wait later, also finds vint inside.
              if (in_window && !confirm_q)
                confirm_next = 1'b1;
              else if (in_window) begin
                state_next     = ST_TRACK;
                timer_next     = TIMER_BITS'(MONITOR_CYCLES - STROBE_CYCLES - 1);
                cal_done_next  = 1'b1;
                cal_valid_next = 1'b1;
              end else if (trial_q < TRIAL_BITS'(SEARCH_BITS - 1)) begin
                band_next  = cmp_hi_sync ? band_q - step : band_q + step;
                trial_next = trial_q + 1'b1;
              end else if (trial_q == TRIAL_BITS'(SEARCH_BITS - 1)
                           && (cmp_hi_sync ? band_q != '0 : band_q != BAND_LAST)) begin
                band_next  = cmp_hi_sync ? band_q - 1'b1 : band_q + 1'b1;
                trial_next = trial_q + 1'b1;
              end else begin
                state_next    = ST_FAIL;
                timer_next    = TIMER_BITS'(MONITOR_CYCLES - STROBE_CYCLES - 1);
                cal_done_next = 1'b1;
                cal_fail_next = 1'b1;
              end
            end
          end

        default: begin
          state_next = ST_RESET;
          timer_next = '0;
        end
      endcase
    end
  end

  always_ff @(posedge clk_seq or negedge reset_n)
    if (!reset_n) begin
      state        <= ST_RESET;
      timer_q      <= '0;
      trial_q      <= '0;
      sampling_q   <= 1'b0;
      confirm_q    <= 1'b0;
      band_q       <= BAND_START;
      cal_done_q   <= 1'b0;
      cal_fail_q   <= 1'b0;
      cal_valid_q  <= 1'b0;
      monitor_hi_q <= 1'b0;
      monitor_lo_q <= 1'b0;
      en_bias      <= 1'b0;
      en_vco       <= 1'b0;
      en_cp        <= 1'b0;
      en_div       <= 1'b0;
      en_frac      <= 1'b0;
    end else begin
      state        <= state_next;
      timer_q      <= timer_next;
      trial_q      <= trial_next;
      sampling_q   <= sampling_next;
      confirm_q    <= confirm_next;
      band_q       <= band_next;
      cal_done_q   <= cal_done_next;
      cal_fail_q   <= cal_fail_next;
      cal_valid_q  <= cal_valid_next;
      monitor_hi_q <= monitor_hi_next;
      monitor_lo_q <= monitor_lo_next;
      en_bias      <= state_next != ST_RESET && state_next != ST_STANDBY;
      en_vco       <= state_next != ST_RESET && state_next != ST_STANDBY && state_next != ST_BIAS;
      en_div       <= state_next != ST_RESET && state_next != ST_STANDBY && state_next != ST_BIAS;
      en_cp        <= state_next == ST_SEARCH || state_next == ST_TRACK || state_next == ST_FAIL;
      en_frac      <= frac_next && state_next == ST_TRACK;
    end

  // ================================================================ outputs
  assign band    = band_q;
  assign cmp_clk = sampling_q;
  assign lock    = lock_q;
  assign lol     = lol_q;

endmodule
