// ---------------------------------------------------------------------------
// intact_model.sv : real-number INTACT model around the control logic
// ---------------------------------------------------------------------------
`timescale 1ns/1fs

module intact_model
  import intact_model_pkg::*;
(
  input  logic       clk_ref,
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
  input  real        temp_c,
  input  real        vdd_v,
  input  real        osc_scale,
  input  logic       pump_hold,
  output logic       lock,
  output logic       lol,
  output real        vctrl,
  output real        vint,
  output real        fout_hz,
  output real        phase_error_s
);

  // ================================================================ parameters and presets
  // +preset_band and +preset_vctrl start the loop closed at a lock point with
  // every block enabled, past the sequencer, as the transistor loop does.
  bit         preset;
  int         preset_band;

  initial begin
    real volts;
    load();
    if (read_errors != 0) $fatal(1, "params: %0d errors", read_errors);
    preset = $value$plusargs("preset_band=%d", preset_band);
    if (preset && !$value$plusargs("preset_vctrl=%f", volts))
      $fatal(1, "+preset_band needs +preset_vctrl");
  end

  // ================================================================ control logic
  logic [4:0] band_ctrl;
  logic [3:0] modulus;
  logic       en_frac;
  logic       fb;
  logic       en_bias_ctrl, en_vco_ctrl, en_cp_ctrl, en_div_ctrl;
  logic       cmp_clk, cmp_hi, cmp_lo;
  logic       ref_div2, fb_div2;

  pll_ctrl u_ctrl (
    .clk_ctl  (clk_ctl),
    .rst_n    (rst_n),
    .standby  (standby),
    .psel     (psel),
    .penable  (penable),
    .pwrite   (pwrite),
    .paddr    (paddr),
    .pwdata   (pwdata),
    .prdata   (prdata),
    .pready   (pready),
    .cmp_hi   (cmp_hi),
    .cmp_lo   (cmp_lo),
    .ref_div2 (ref_div2),
    .fb_div2  (fb_div2),
    .fb       (fb),
    .band     (band_ctrl),
    .modulus  (modulus),
    .en_frac  (en_frac),
    .en_bias  (en_bias_ctrl),
    .en_vco   (en_vco_ctrl),
    .en_cp    (en_cp_ctrl),
    .en_div   (en_div_ctrl),
    .cmp_clk  (cmp_clk),
    .lock     (lock),
    .lol      (lol)
  );

  logic [4:0] band;
  logic       en_bias, en_vco, en_cp, en_div;

  always_comb begin
    band    = preset ? 5'(preset_band) : band_ctrl;
    en_bias = preset || en_bias_ctrl;
    en_vco  = preset || en_vco_ctrl;
    en_cp   = preset || en_cp_ctrl;
    en_div  = preset || en_div_ctrl;
  end

  // ================================================================ bias
  logic bias_ready;
  real  bias_fraction;

  bias_model u_bias (
    .en       (en_bias),
    .fraction (bias_fraction),
    .ready    (bias_ready)
  );

  // ================================================================ oscillator and divider
  logic running;
  logic fbk;
  real  fb_edge_s, fb_cycles;        // last divided edge and the oscillator cycles up to it

  vco_model u_vco (
    .band       (band),
    .vctrl      (vctrl),
    .temp_c     (temp_c),
    .vdd_v      (vdd_v),
    .osc_scale  (osc_scale),
    .en         (en_vco),
    .bias_ready (bias_ready),
    .running    (running),
    .fout_hz    (fout_hz)
  );

  divider_model u_divider (
    .fin_hz  (fout_hz),
    .modulus (modulus),
    .fb      (fb),
    .fbk     (fbk),
    .fb_div2 (fb_div2),
    .edge_s  (fb_edge_s),
    .cycles  (fb_cycles)
  );

  // ================================================================ reference, PFD, pump, filter
  logic ref_buffered;
  real  i_pump;
  int   pairs;

  refbuf_model u_refbuf (
    .clk_ref  (clk_ref),
    .en       (en_div),
    .ref_out  (ref_buffered),
    .ref_div2 (ref_div2)
  );

  pfd_pump_model u_pfd (
    .ref_in        (ref_buffered),
    .fbk           (fbk),
    .en            (en_cp),
    .hold          (pump_hold),
    .en_frac       (en_frac),
    .bias_fraction (bias_fraction),
    .vctrl         (vctrl),
    .temp_c        (temp_c),
    .vdd_v         (vdd_v),
    .i_pump        (i_pump),
    .phase_error_s (phase_error_s),
    .pairs         (pairs)
  );

  loopfilter_model u_filter (
    .i_pump  (i_pump),
    .vdd_v   (vdd_v),
    .en_frac (en_frac),
    .vctrl   (vctrl),
    .vint    (vint)
  );

  // ================================================================ window comparators
  window_cmp_model u_cmp (
    .vint    (vint),
    .cmp_clk (cmp_clk),
    .en      (en_bias && bias_ready),
    .temp_c  (temp_c),
    .vdd_v   (vdd_v),
    .cmp_hi  (cmp_hi),
    .cmp_lo  (cmp_lo)
  );

endmodule
