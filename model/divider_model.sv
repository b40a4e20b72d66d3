// ---------------------------------------------------------------------------
// divider_model.sv : prescaler and pulse-swallow counters, N = 32 or 31
// ---------------------------------------------------------------------------
`timescale 1ns/1fs

module divider_model
  import intact_model_pkg::*;
(
  input  real  fin_hz,
  input  logic nsel,
  output logic fbk,               // divided edge after the divider and refbuf delay
  output logic fb_div2
);

  localparam real STEP_NS = 1.0;

  real   phase;                   // oscillator cycles since the last divided edge
  real   modulus;
  real   frequency;
  real   wait_ns;
  int    edges;

  initial begin
    fbk = 1'b0;
    fb_div2 = 1'b0;
    phase = 0.0;
    edges = 0;
    modulus = nsel ? 31.0 : 32.0;
  end

  // ================================================================ phase accumulator
  // The phase advances in steps of at most 1 ns at the frequency seen at the
  // step's start, and the last step ends exactly on the divided edge.
  initial begin
    forever begin
      frequency = fin_hz;
      if (frequency <= 0.0) @(fin_hz);
      else begin
        wait_ns = (modulus - phase) / frequency * 1e9;
        if (wait_ns <= STEP_NS) begin
          #(wait_ns);
          phase = 0.0;
          modulus = nsel ? 31.0 : 32.0;
          edges++;
          emit();
        end else begin
          #(STEP_NS);
          phase += frequency * STEP_NS * 1e-9;
        end
      end
    end
  end

  // ================================================================ output edge
  task automatic emit();
    fork
      begin
        #(div_delay_s * 1e9);
        fbk = 1'b1;
        fb_div2 = ~fb_div2;
        #(2.0);
        fbk = 1'b0;
      end
    join_none
  endtask

endmodule
