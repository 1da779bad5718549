// vtune window monitor: the mean over each reference cycle against the window, with hysteresis.
`timescale 1ns / 1fs
module tq_window (
  input  logic tick,
  input  logic ref_clk,
  input  real  vtune,
  output real  average,       // mean of the last reference cycle
  output logic vt_high,
  output logic vt_low
);
  import tq_model_pkg::*;

  localparam real HYSTERESIS = 0.02;

  real t, t_last, t_cycle, area;

  initial begin
    vt_high = 1'b0;
    vt_low = 1'b0;
    average = 0.0;
    area = 0.0;
    t_last = 0.0;
    t_cycle = 0.0;
  end

  always @(posedge tick) begin
    t = now_s();
    area = area + vtune * (t - t_last);
    t_last = t;
  end

  always @(posedge ref_clk) begin
    t = now_s();
    if (t > t_cycle) average = area / (t - t_cycle);
    area = 0.0;
    t_cycle = t;
    t_last = t;
    if (average > window_hi) vt_high <= 1'b1;
    else if (average < window_hi - HYSTERESIS) vt_high <= 1'b0;
    if (average < window_lo) vt_low <= 1'b1;
    else if (average > window_lo + HYSTERESIS) vt_low <= 1'b0;
  end

endmodule
