// ---------------------------------------------------------------------------
// sigma_delta.sv : MASH 1-1-1 modulator of the divider modulus
// ---------------------------------------------------------------------------
module sigma_delta #(
  parameter int FRACTION_BITS = 24
) (
  input  logic                     fb,
  input  logic                     rst_n,
  input  logic                     load_req,
  output logic                     load_ack,
  input  logic                     frac_on,
  input  logic                     n_high,
  input  logic [FRACTION_BITS-1:0] fraction,
  output logic                     active,
  output logic [3:0]               modulus
);

  // ================================================================ reset synchroniser
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) reset_pipe <= '0;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // ================================================================ setting handshake
  // The setting is held still by the sender from the toggle of load_req
  // until it sees load_ack follow, so it is taken here as a whole.
  logic [1:0]               request_pipe;
  logic                     load;
  logic                     n_high_q;
  logic [FRACTION_BITS-1:0] fraction_q;

  always_ff @(posedge fb or negedge reset_n)
    if (!reset_n) request_pipe <= '0;
    else          request_pipe <= {request_pipe[0], load_req};

  assign load = request_pipe[1] != load_ack;

  always_ff @(posedge fb or negedge reset_n)
    if (!reset_n) begin
      load_ack   <= 1'b0;
      active     <= 1'b0;
      n_high_q   <= 1'b1;
      fraction_q <= '0;
    end else if (load) begin
      load_ack   <= request_pipe[1];
      active     <= frac_on;
      n_high_q   <= n_high;
      fraction_q <= fraction;
    end

  // ================================================================ accumulators
  // Each stage adds the registered sum of the stage before, so no adder
  // waits on another. The carries are realigned in the recombination below.
  logic [FRACTION_BITS-1:0] sum1, sum2, sum3;
  logic [FRACTION_BITS:0]   next1, next2, next3;
  logic [2:0]               carry1, carry2, carry3;

  assign next1 = sum1 + fraction_q;
  assign next2 = sum2 + sum1;
  assign next3 = sum3 + sum2;

  // Every load, and integer mode, starts again from the all-zero state.
  always_ff @(posedge fb or negedge reset_n)
    if (!reset_n) begin
      sum1   <= '0;
      sum2   <= '0;
      sum3   <= '0;
      carry1 <= '0;
      carry2 <= '0;
      carry3 <= '0;
    end else if (load || !active) begin
      sum1   <= '0;
      sum2   <= '0;
      sum3   <= '0;
      carry1 <= '0;
      carry2 <= '0;
      carry3 <= '0;
    end else begin
      sum1   <= next1[FRACTION_BITS-1:0];
      sum2   <= next2[FRACTION_BITS-1:0];
      sum3   <= next3[FRACTION_BITS-1:0];
      carry1 <= {carry1[1:0], next1[FRACTION_BITS]};
      carry2 <= {carry2[1:0], next2[FRACTION_BITS]};
      carry3 <= {carry3[1:0], next3[FRACTION_BITS]};
    end

  // ================================================================ recombination
  // y[n] = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2], so
  // y lies in -3..4 and the code in 0..8 (N = 28..36) for N_INT 31 or 32.
  logic [3:0] raised;
  logic [3:0] lowered;

  assign raised  = 4'd3 + 4'(n_high_q) + 4'(carry1[2]) + 4'(carry2[1]) + 4'(carry3[0])
                 + 4'(carry3[2]);
  assign lowered = 4'(carry2[2]) + {2'b00, carry3[1], 1'b0};

  // The code leaves a register, so the counters see it settle one clock
  // to output after fb.
  always_ff @(posedge fb or negedge reset_n)
    if (!reset_n)     modulus <= 4'd4;
    else if (!active) modulus <= 4'd3 + 4'(n_high_q);
    else              modulus <= raised - lowered;

endmodule
