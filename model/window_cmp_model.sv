// ---------------------------------------------------------------------------
// window_cmp_model.sv : clocked window comparators on vint
// ---------------------------------------------------------------------------
`timescale 1ns/1fs

module window_cmp_model
  import intact_model_pkg::*;
(
  input  real  vint,
  input  logic cmp_clk,
  input  logic en,
  input  real  temp_c,
  input  real  vdd_v,
  output logic cmp_hi,
  output logic cmp_lo
);

  initial begin
    cmp_hi = 1'b0;
    cmp_lo = 1'b0;
  end

  always @(posedge cmp_clk or negedge en) begin
    if (!en) begin
      cmp_hi <= 1'b0;
      cmp_lo <= 1'b0;
    end else begin
      cmp_hi <= vint > window_high(temp_c, vdd_v);
      cmp_lo <= vint < window_low(temp_c, vdd_v);
    end
  end

endmodule
