// ---------------------------------------------------------------------------
// divider_model.sv : prescaler and programmable counters, N = 28 to 36
// ---------------------------------------------------------------------------
`timescale 1ns/1fs

module divider_model
  import intact_model_pkg::*;
#(
  // The counters take the modulus port at each divided edge for the cycle
  // that the edge starts. The port then holds what the modulator made on
  // the edge before, one divider cycle late. LATENCY = 2 holds it one more.
  parameter int LATENCY = 1
) (
  input  real        fin_hz,
  input  logic [3:0] modulus,      // N - 28
  output logic       fb,           // modulator clock
  output logic       fbk,          // divided edge after the divider and refbuf delay
  output logic       fb_div2,
  output real        edge_s,       // last divided edge
  output real        cycles        // oscillator cycles up to that edge
);

  localparam real STEP_NS = 1.0;
  localparam int  BASE    = 28;

  real   phase;                    // oscillator cycles since the last divided edge
  real   count;
  real   frequency;
  real   wait_ns;
  int    held;

  initial begin
    if (LATENCY < 1 || LATENCY > 2) $fatal(1, "divider_model: LATENCY must be 1 or 2");
    fb = 1'b0;
    fbk = 1'b0;
    fb_div2 = 1'b0;
    phase = 0.0;
    edge_s = 0.0;
    cycles = 0.0;
    held = BASE + int'(modulus);
    count = real'(held);
  end

  // ================================================================ phase accumulator
  // The phase advances in steps of at most 1 ns at the frequency seen at the
  // step's start, and the last step ends exactly on the divided edge.
  initial begin
    forever begin
      frequency = fin_hz;
      if (frequency <= 0.0) @(fin_hz);
      else begin
        wait_ns = (count - phase) / frequency * 1e9;
        if (wait_ns <= STEP_NS) begin
          #(wait_ns);
          cycles += count;
          edge_s = now_ns() * 1e-9;
          phase = 0.0;
          take_modulus();
          emit();
        end else begin
          #(STEP_NS);
          phase += frequency * STEP_NS * 1e-9;
        end
      end
    end
  end

  // ================================================================ modulus load
  function automatic void take_modulus();
    if (LATENCY == 1) count = real'(BASE + int'(modulus));
    else begin
      count = real'(held);
      held = BASE + int'(modulus);
    end
  endfunction

  // ================================================================ output edge
  // fb and fbk share the edge: the refbuf-matching delay is not split out.
  task automatic emit();
    fork
      begin
        #(div_delay_s * 1e9);
        fb = 1'b1;
        fbk = 1'b1;
        fb_div2 = ~fb_div2;
        #(2.0);
        fb = 1'b0;
        fbk = 1'b0;
      end
    join_none
  endtask

endmodule
