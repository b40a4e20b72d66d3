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
  input  logic                     nsel,
  output logic [3:0]               modulus
);

  localparam int SEGMENTS     = 3;
  localparam int SEGMENT_BITS = FRACTION_BITS / SEGMENTS;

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
  logic                     active;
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

  // ================================================================ integer code
  // nsel comes from the clk_ctl domain and is synchronised before it is
  // decoded, so a write never shows a mixed code.
  logic [1:0] nsel_pipe;

  always_ff @(posedge fb or negedge reset_n)
    if (!reset_n) nsel_pipe <= '0;
    else          nsel_pipe <= {nsel_pipe[0], nsel};

  // ================================================================ accumulators
  // Each stage adds the registered sum of the stage before. A 24-bit carry
  // chain is too slow for fb at the slow corner, so each sum is cut into
  // three segments, and a segment adds the carry that the one below made a
  // cycle earlier. Segment s then runs s cycles late in every stage alike,
  // which delays each stage's carry by two cycles and leaves the
  // recombination below unchanged.
  localparam int STEP_BITS = FRACTION_BITS + SEGMENTS;

  // {carry out of each segment, sum}
  function automatic logic [STEP_BITS-1:0] segmented_add(input logic [FRACTION_BITS-1:0] sum,
                                                         input logic [FRACTION_BITS-1:0] addend,
                                                         input logic [SEGMENTS-1:0]      links);
    logic [FRACTION_BITS-1:0] total;
    logic [SEGMENTS-1:0]      carries;
    logic [SEGMENT_BITS:0]    part;
    for (int s = 0; s < SEGMENTS; s++) begin
      part = {1'b0, sum[s*SEGMENT_BITS +: SEGMENT_BITS]} + {1'b0, addend[s*SEGMENT_BITS +: SEGMENT_BITS]}
           + (SEGMENT_BITS + 1)'(links[s]);
      total[s*SEGMENT_BITS +: SEGMENT_BITS] = part[SEGMENT_BITS-1:0];
      carries[s] = part[SEGMENT_BITS];
    end
    return {carries, total};
  endfunction

  logic [FRACTION_BITS-1:0] sum1, sum2, sum3;
  logic [SEGMENTS-2:0]      link1, link2, link3;
  logic [STEP_BITS-1:0]     next1, next2, next3;
  logic [2:0]               carry1, carry2, carry3;

  assign next1 = segmented_add(sum1, fraction_q, {link1, 1'b0});
  assign next2 = segmented_add(sum2, sum1, {link2, 1'b0});
  assign next3 = segmented_add(sum3, sum2, {link3, 1'b0});

  // Every load, and integer mode, starts again from the all-zero state.
  always_ff @(posedge fb or negedge reset_n)
    if (!reset_n) begin
      sum1   <= '0;
      sum2   <= '0;
      sum3   <= '0;
      link1  <= '0;
      link2  <= '0;
      link3  <= '0;
      carry1 <= '0;
      carry2 <= '0;
      carry3 <= '0;
    end else if (load || !active) begin
      sum1   <= '0;
      sum2   <= '0;
      sum3   <= '0;
      link1  <= '0;
      link2  <= '0;
      link3  <= '0;
      carry1 <= '0;
      carry2 <= '0;
      carry3 <= '0;
    end else begin
      sum1   <= next1[FRACTION_BITS-1:0];
      sum2   <= next2[FRACTION_BITS-1:0];
      sum3   <= next3[FRACTION_BITS-1:0];
      link1  <= next1[STEP_BITS-2:FRACTION_BITS];
      link2  <= next2[STEP_BITS-2:FRACTION_BITS];
      link3  <= next3[STEP_BITS-2:FRACTION_BITS];
      carry1 <= {carry1[1:0], next1[STEP_BITS-1]};
      carry2 <= {carry2[1:0], next2[STEP_BITS-1]};
      carry3 <= {carry3[1:0], next3[STEP_BITS-1]};
    end

  // ================================================================ recombination
  // y[n] = c1[n-2] + c2[n-1] - c2[n-2] + c3[n] - 2 c3[n-1] + c3[n-2], so
  // y lies in -3..4 and the code in 0..8 (N = 28..36) for N_INT 31 or 32.
  logic [3:0] raised;
  logic [3:0] lowered;

  assign raised  = 4'd3 + 4'(n_high_q) + 4'(carry1[2]) + 4'(carry2[1]) + 4'(carry3[0])
                 + 4'(carry3[2]);
  assign lowered = 4'(carry2[2]) + {2'b00, carry3[1], 1'b0};

  // The code leaves a register straight to the port, so the counters see
  // it settle one clock to output after fb.
  always_ff @(posedge fb or negedge reset_n)
    if (!reset_n)     modulus <= 4'd4;
    else if (!active) modulus <= nsel_pipe[1] ? 4'd3 : 4'd4;
    else              modulus <= raised - lowered;

endmodule
