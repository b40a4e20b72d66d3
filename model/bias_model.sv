// ---------------------------------------------------------------------------
// bias_model.sv : bias start-up as a first-order rise
// ---------------------------------------------------------------------------
`timescale 1ns/1fs

module bias_model
  import intact_model_pkg::*;
(
  input  logic en,
  output real  fraction,           // share of the final pump and tail currents
  output logic ready               // tail current past half its final value
);

  localparam real STEP_NS = 10.0;

  // The fit gives the time to within 1 %, which sets the time constant. The
  // tail current measured at ss passed half its final value at about a sixth
  // of that time, as a first-order rise does, so the oscillator is taken to
  // start at the half-way point.
  real tau_ns, start_ns;

  initial begin
    fraction = 0.0;
    ready = 1'b0;
  end

  always @(en) begin
    if (!en) begin
      fraction = 0.0;
      ready = 1'b0;
    end else begin
      tau_ns = bias_start_s * 1e9 / $ln(100.0);
      start_ns = now_ns();
      while (en && fraction < 0.999) begin
        #(STEP_NS);
        if (en) fraction = 1.0 - $exp(-(now_ns() - start_ns) / tau_ns);
        ready = en && fraction >= 0.5;
      end
      if (en) fraction = 1.0;
    end
  end

endmodule
