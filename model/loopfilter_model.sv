// ---------------------------------------------------------------------------
// loopfilter_model.sv : R, C1 and C2 with the varactor load
// ---------------------------------------------------------------------------
`timescale 1ns/1fs

module loopfilter_model
  import intact_model_pkg::*;
(
  input  real  i_pump,             // into vctrl
  input  real  vdd_v,
  input  logic en_frac,            // R switched up by its segment
  output real  vctrl,
  output real  vint
);

  localparam real STEP_NS = 1.0;

  real  held;                      // current since the last update
  real  last_ns;
  real  resistance;                // in force since the last update

  // ================================================================ state equations
  // C2 dv/dt = i - (v - vi)/R and C1 dvi/dt = (v - vi)/R, solved exactly for
  // a constant current over each interval. The charge Q = C1 vi + C2 v grows
  // by i t, and d = v - vi relaxes to i tau / C2 with tau = R C1 C2 / (C1 + C2).
  // C2 holds the varactor load at the interval's start and the pump's output
  // capacitance. That capacitance sits behind the isolation resistor, whose
  // time constant (about 0.2 ns) is far under the 1 ns step, so here it is
  // taken as on vctrl. The phase margin counts the resistor.
  task automatic advance();
    real span, c2, tau, charge, d, d_end, sum;
    span = (now_ns() - last_ns) * 1e-9;
    last_ns = now_ns();
    if (span <= 0.0) return;
    c2 = filter_c2 + cvar_at(vctrl) + isolation_c;
    sum = filter_c1 + c2;
    tau = resistance * filter_c1 * c2 / sum;
    charge = filter_c1 * vint + c2 * vctrl + held * span;
    d_end = held * tau / c2;
    d = d_end + (vctrl - vint - d_end) * $exp(-span / tau);
    vctrl = (charge + filter_c1 * d) / sum;
    vint = (charge - c2 * d) / sum;
    if (vctrl > vdd_v) vctrl = vdd_v;
    if (vctrl < 0.0) vctrl = 0.0;
  endtask

  initial begin
    real volts;
    held = 0.0;
    last_ns = 0.0;
    load();
    resistance = filter_r;
    volts = 0.0;
    void'($value$plusargs("preset_vctrl=%f", volts));
    vctrl = volts;
    vint = volts;
  end

  always @(i_pump) begin
    advance();
    held = i_pump;
  end

  always @(en_frac) begin
    advance();
    resistance = filter_r * (en_frac ? frac_r_scale : 1.0);
  end

  initial forever begin
    #(STEP_NS);
    advance();
  end

endmodule
