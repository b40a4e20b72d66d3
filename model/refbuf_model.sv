// ---------------------------------------------------------------------------
// refbuf_model.sv : reference squarer delay and divide-by-two
// ---------------------------------------------------------------------------
`timescale 1ns/1fs

module refbuf_model
  import intact_model_pkg::*;
(
  input  logic clk_ref,
  input  logic en,                 // en_div, output parked low while low
  output logic ref_out,
  output logic ref_div2
);

  initial begin
    ref_out = 1'b0;
    ref_div2 = 1'b0;
  end

  // one delayed assignment for each edge
  always @(posedge clk_ref) begin
    fork
      begin
        #(ref_delay_s * 1e9);
        if (en) begin
          ref_out = 1'b1;
          ref_div2 = ~ref_div2;
        end
      end
    join_none
  end

  always @(negedge clk_ref) begin
    fork
      begin
        #(ref_delay_s * 1e9);
        ref_out = 1'b0;
      end
    join_none
  end

  always @(negedge en) ref_out = 1'b0;

endmodule
