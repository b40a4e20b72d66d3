// ---------------------------------------------------------------------------
// pll_ctrl_pkg.sv : control logic states, addresses and timing
// ---------------------------------------------------------------------------
package pll_ctrl_pkg;

  // ================================================================ states
  typedef enum logic [2:0] {
    ST_RESET,
    ST_BIAS,
    ST_VCO,
    ST_SEARCH,
    ST_TRACK,
    ST_STANDBY,
    ST_FAIL
  } pll_state_e;

  // ================================================================ registers
  localparam logic [3:0] ADDR_CTRL     = 4'h0;
  localparam logic [3:0] ADDR_BAND_SET = 4'h1;
  localparam logic [3:0] ADDR_STATUS   = 4'h2;
  localparam logic [3:0] ADDR_BAND     = 4'h3;
  localparam logic [3:0] ADDR_MONITOR  = 4'h4;
  localparam logic [3:0] ADDR_N_INT    = 4'h5;
  localparam logic [3:0] ADDR_ID       = 4'h7;
  localparam logic [3:0] ADDR_FRAC_LOW = 4'h8;
  localparam logic [3:0] ADDR_FRAC_MID = 4'h9;
  localparam logic [3:0] ADDR_FRAC_TOP = 4'hA;

  localparam int CTRL_ENABLE      = 0;
  localparam int CTRL_STANDBY     = 1;
  localparam int CTRL_START_CAL   = 2;
  localparam int CTRL_NSEL        = 3;
  localparam int CTRL_RECAL       = 4;
  localparam int CTRL_MANUAL      = 5;
  localparam int CTRL_FRAC        = 6;

  localparam int STATUS_LOCK      = 0;
  localparam int STATUS_LOL       = 1;
  localparam int STATUS_CAL_DONE  = 2;
  localparam int STATUS_CAL_FAIL  = 3;
  localparam int STATUS_CAL_VALID = 4;

  // 0x32 from the release with N_INT, FRAC and the modulus port
  localparam logic [7:0] ID_VALUE = 8'h32;

  // ================================================================ fractional mode
  localparam int         FRACTION_BITS = 24;
  localparam logic [7:0] N_INT_RESET   = 8'd32;

  // ================================================================ timing, clk_ctl cycles of 16 ns
  // en_bias rises alone and the bias must settle within 1.5 us at every
  // corner, then en_vco and en_div rise and the tank's swing builds up. en_cp
  // rises on entering SEARCH, or TRACK on a wake without search.
  localparam int BIAS_CYCLES    = 96;   // 1.536 us, first strobe 2.7 us after en_bias
  localparam int VCO_CYCLES     = 16;   // 0.256 us
  localparam int SETTLE_CYCLES  = 56;   // 0.896 us, 2.5 loop time constants
  localparam int STROBE_CYCLES  = 4;    // cmp_clk high, covers the synchronisers
  localparam int MONITOR_CYCLES = 64;   // comparator status period in TRACK
  localparam int WINDOW_CYCLES  = 32;
  localparam int LOCK_WINDOWS   = 4;    // 2.048 us within +-1 count

  // ================================================================ search and lock
  localparam logic [4:0] BAND_START  = 5'd16;
  localparam logic [4:0] BAND_LAST   = 5'd31;
  localparam int         SEARCH_BITS = 5;
  localparam int         COUNT_BITS  = 8;
  localparam int         LOCK_SPAN   = 1;   // lock needs |difference| <= this
  localparam int         LOL_SPAN    = 2;   // lol when |difference| exceeds this

endpackage
