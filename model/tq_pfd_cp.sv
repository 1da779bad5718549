// Tri-state PFD and charge pump as a running charge into the pump's output node.
`timescale 1ns / 1fs
module tq_pfd_cp (
  input  logic tick,
  input  logic ref_clk,
  input  logic div,
  input  logic cp_en,
  input  real  vout,
  output real  charge,        // C delivered into the pump node since time 0
  output logic up,
  output logic dn,
  output real  lead_s,        // REF ahead of DIV at the last completed pair
  output int   pairs,
  output int   slips
);
  import tq_model_pkg::*;

  real  t, t_start, t_mark, t_last, dn_until, pulse;
  logic counted;
  int   state = 0;            // 1 up, -1 down

  initial begin
    charge = 0.0;
    up = 1'b0;
    dn = 1'b0;
    lead_s = 0.0;
    pairs = 0;
    slips = 0;
    dn_until = 0.0;
    t_last = 0.0;
  end

  function automatic real pulse_current(real v);
    if (state == 1) return iup(v);
    if (state == -1) return -idn(v);
    return 0.0;
  endfunction

  // The curve's charge replaces the plain current's at the end of each pulse, so short pulses
  // carry the measured charge and long ones the pump's current.
  function automatic void end_pulse(real t_end, real lead);
    if (cp_en && counted) begin
      charge = charge + pulse_current(vout) * (t_end - t_mark);
      pulse = cycle_charge(lead, vout) + ioff(vout) / fref_hz;
      charge = charge + pulse - (state == 1 ? iup(vout) : -idn(vout)) * (t_end - t_start);
    end
    lead_s = lead;
    pairs++;
    state = 0;
  endfunction

  function automatic void start_pulse(int direction, real t_now);
    state = direction;
    t_start = t_now;
    t_mark = t_now;
    counted = cp_en;
  endfunction

  always @(posedge ref_clk) begin
    t = now_s();
    if (state == -1) begin
      end_pulse(t, -(t - t_start));
      dn_until = t + pfd_reset_s;
    end else if (state == 0) begin
      start_pulse(1, t);
      up = 1'b1;
    end else begin
      slips++;
    end
  end

  always @(posedge div) begin
    t = now_s();
    if (state == 1) begin
      end_pulse(t, t - t_start);
      up = 1'b0;
      dn = 1'b1;
      dn_until = t + pfd_reset_s;
    end else if (state == 0) begin
      start_pulse(-1, t);
      dn = 1'b1;
      dn_until = 1e30;
    end else begin
      slips++;
    end
  end

  // PUMP CURRENTS
  always @(posedge tick) begin
    t = now_s();
    if (cp_en) begin
      if (state != 0 && counted) begin
        charge = charge + pulse_current(vout) * (t - t_mark);
        t_mark = t;
      end
      charge = charge - ioff(vout) * (t - t_last);
    end
    t_last = t;
    if (dn && state != -1 && t >= dn_until) dn = 1'b0;
  end

endmodule
