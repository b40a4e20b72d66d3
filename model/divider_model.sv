// ---------------------------------------------------------------------------
// divider_model.sv : prescaler and programmable counters, N = 28 to 36
// ---------------------------------------------------------------------------
`timescale 1ns/1fs

module divider_model
  import intact_model_pkg::*;
#(
  // LATENCY = 0 reads the modulus port three q4 cycles (12 oscillator
  // cycles) after each divided edge for the cycle that the edge starts, as
  // the transistor counters do, so the modulator's code from that fb edge
  // counts at once. LATENCY = 1 reads it at the edge, where the port still
  // holds the code of the edge before, and LATENCY = 2 holds it one more.
  parameter int LATENCY = 0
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
  localparam real READ_AT = 12.0;  // oscillator cycles after the edge

  real   phase;                    // oscillator cycles since the last divided edge
  real   count;
  real   frequency;
  real   wait_ns;
  int    held;

  initial begin
    if (LATENCY < 0 || LATENCY > 2) $fatal(1, "divider_model: LATENCY must be 0, 1 or 2");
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
  task automatic take_modulus();
    if (LATENCY == 2) begin
      count = real'(held);
      held = BASE + int'(modulus);
    end else count = real'(BASE + int'(modulus));
    if (LATENCY == 0) read_late(READ_AT / frequency * 1e9);
  endtask

  // The read lands long before the cycle's last step, which is re-timed
  // from the new count.
  task automatic read_late(real delay_ns);
    fork
      begin
        #(delay_ns);
        count = real'(BASE + int'(modulus));
      end
    join_none
  endtask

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
