// Third-order loop filter with its hold switches, stepped by forward Euler.
`timescale 1ns / 1fs
module tq_lf (
  input  logic tick,
  input  logic discharge,     // bench: every node to 0 V, as at power-up
  input  logic hold,
  input  real  charge,        // running charge from the pump
  output real  vout,          // pump node (C2)
  output real  vtune          // oscillator node (C3)
);
  import tq_model_pkg::*;

  real t, t_last, dq, dt, v1, v2, v3, v2_before, hold_g;
  real charge_seen;
  real i1, i3;

  initial begin
    v1 = 0.0;
    v2 = 0.0;
    v3 = 0.0;
    vout = 0.0;
    vtune = 0.0;
    t_last = 0.0;
    charge_seen = 0.0;
  end

  always @(posedge tick) begin
    t = now_s();
    dt = t - t_last;
    t_last = t;

    if (discharge) begin
      v1 = 0.0;
      v2 = 0.0;
      v3 = 0.0;
    end

    // PUMP CHARGE
    // The pump loses compliance at the clamp, so a push past it stops there; the nodes may
    // still sit outside the clamp from power-up or the hold.
    dq = charge - charge_seen;
    charge_seen = charge;
    v2_before = v2;
    v2 = v2 + dq / c2;
    if (dq > 0.0 && v2 > clamp_hi) v2 = (v2_before > clamp_hi) ? v2_before : clamp_hi;
    if (dq < 0.0 && v2 < clamp_lo) v2 = (v2_before < clamp_lo) ? v2_before : clamp_lo;

    // NETWORK
    // Both hold switches reach the divider, each with the conductance that gives C1 its time constant.
    hold_g = hold ? c1 / hold_tau_s : 0.0;
    i1 = (v2 - v1) / r1;
    i3 = (v2 - v3) / r3;
    v1 = v1 + dt * (i1 + hold_g * (hold_v - v1)) / c1;
    v2 = v2 - dt * (i1 + i3) / c2;
    v3 = v3 + dt * (i3 + hold_g * (hold_v - v3)) / c3;

    vout = v2;
    vtune = v3;
  end

endmodule
