// ---------------------------------------------------------------------------
// vco_model.sv : LC oscillator with bank, varactor and buffer
// ---------------------------------------------------------------------------
`timescale 1ns/1fs

module vco_model
  import intact_model_pkg::*;
(
  input  logic [4:0] band,
  input  real        vctrl,
  input  real        temp_c,
  input  real        vdd_v,
  input  real        osc_scale,
  input  logic       en,           // oscillator enable
  input  logic       bias_ready,
  output logic       running,
  output real        fout_hz
);

  // ================================================================ start-up
  initial running = 1'b0;

  always @(en or bias_ready) begin
    if (!(en && bias_ready)) running = 1'b0;
    else if (!running) begin
      #(vco_start_s * 1e9);
      if (en && bias_ready) running = 1'b1;
    end
  end

  // ================================================================ tank frequency
  always_comb begin
    if (running) fout_hz = osc_scale * osc_freq(int'(band), vctrl, temp_c, vdd_v);
    else fout_hz = 0.0;
  end

endmodule
