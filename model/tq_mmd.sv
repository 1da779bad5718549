// Divide-by-two and multi-modulus divider at edge level, from the oscillator's phase.
`timescale 1ns / 1fs
module tq_mmd (
  input  logic       tick,
  input  real        freq_hz,
  input  real        phase,
  input  real        stamp_s,
  input  logic [4:0] p,
  input  real        kick,          // phase jump in divided periods, applied when kick_count changes
  input  int         kick_count,
  input  real        step_s,        // model time step, the look-ahead for an edge
  output logic       div
);
  import tq_model_pkg::*;

  real  target, fire_at, t;
  logic armed = 1'b0;
  logic pending = 1'b0;
  int   kicks_seen = 0;
  real  modulus;

  initial div = 1'b0;

  // The chain of four 2/3 cells divides by 16 + p[3:0], which is p over the range the MASH keeps.
  // The divided edge comes 2 moduli of oscillator cycles (one modulus of I) after the one before.
  always @(posedge tick) begin
    t = now_s();
    modulus = 16.0 + real'(p[3:0]);
    if (freq_hz <= 0.0) begin
      armed = 1'b0;
    end else begin
      if (!armed) begin
        armed = 1'b1;
        target = phase + 2.0 * modulus;
      end
      if (kick_count != kicks_seen) begin
        kicks_seen = kick_count;
        target = target + kick * 2.0 * modulus;
        if (target < phase) target = target + 2.0 * modulus * $ceil((phase - target) / (2.0 * modulus));
      end
      // The first cell's delay follows the bits on its p pins at the edge, which are the modulus
      // of the period that the edge starts.
      if (!pending && stamp_s + (target - phase) / freq_hz <= t + step_s) begin
        fire_at = stamp_s + (target - phase) / freq_hz + div_delay_at(16 + int'(p[3:0]));
        pending = 1'b1;
      end
    end
  end

  // The modulus is read before this edge's own update of p, so a new p applies one period later.
  always begin
    wait (pending);
    if (fire_at > now_s()) #((fire_at - now_s()) * 1e9);
    target = target + 2.0 * (16.0 + real'(p[3:0]));
    div = 1'b1;
    pending = 1'b0;
    #(2.0) div = 1'b0;
  end

endmodule
