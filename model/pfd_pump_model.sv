// ---------------------------------------------------------------------------
// pfd_pump_model.sv : tristate PFD with reset delay and charge pump
// ---------------------------------------------------------------------------
`timescale 1ns/1fs

module pfd_pump_model
  import intact_model_pkg::*;
(
  input  logic ref_in,
  input  logic fbk,
  input  logic en,                 // en_cp, flip-flops held in reset while low
  input  logic hold,               // pump off, phase detector running
  input  logic en_frac,            // fractional loop setting
  input  real  bias_fraction,
  input  real  vctrl,
  input  real  temp_c,
  input  real  vdd_v,
  output real  i_pump,             // into vctrl
  output real  phase_error_s,      // feedback edge minus reference edge, last pair
  output int   pairs
);

  logic up, dn, resetting;
  real  ref_time, fb_time;
  real  pair_ref_s;                // reference edge of the last pair

  initial begin
    up = 1'b0;
    dn = 1'b0;
    resetting = 1'b0;
    ref_time = 0.0;
    fb_time = 0.0;
    phase_error_s = 0.0;
    pair_ref_s = 0.0;
    pairs = 0;
    i_pump = 0.0;
  end

  // ================================================================ phase detector
  // An edge during the reset pulse is lost, as in the flip-flops, and so is
  // every edge while en_cp holds both flip-flops in reset.
  always @(posedge ref_in) begin
    ref_time = now_ns() * 1e-9;
    if (!resetting && en) up = 1'b1;
  end

  always @(posedge fbk) begin
    fb_time = now_ns() * 1e-9;
    if (!resetting && en) dn = 1'b1;
  end

  always @(negedge en) begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge (up && dn)) begin
    phase_error_s = fb_time - ref_time;
    pair_ref_s = ref_time;
    pairs++;
    resetting = 1'b1;
    #(reset_at(temp_c) * 1e9);
    up = 1'b0;
    dn = 1'b0;
    resetting = 1'b0;
  end

  // ================================================================ pump
  // The current is taken at each switching edge, so vctrl's ripple inside
  // one pulse is not followed. The pump's bias settles under en_bias, which
  // bias_fraction follows, and no charge moves before en_cp. The fractional
  // setting scales both currents by the same design ratio.
  always @(up or dn or en or hold or en_frac) begin
    real current;
    current = 0.0;
    if (en && !hold && up) current += pump_up(vctrl, temp_c, vdd_v);
    if (en && !hold && dn) current -= pump_dn(vctrl, temp_c, vdd_v);
    i_pump = current * bias_fraction * (en_frac ? frac_icp_scale : 1.0);
  end

endmodule
