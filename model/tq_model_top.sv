// The model's analog blocks closed around the logic.
`timescale 1ns / 1fs
module tq_model_top #(
  parameter real STEP_NS = 0.1
) (
  input  logic        go,           // parameters loaded, clocks may start
  input  logic        rst_n,
  input  logic        psel, pwrite,
  input  logic [3:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  input  logic        discharge,    // filter nodes to 0 V
  input  real         temp,
  input  real         shift,
  input  real         kick,         // phase jump in divided periods
  input  int          kick_count,
  input  logic        scramble,     // a random phase at enable and at every band change while the pump is off
  input  longint      seed,
  output logic        locked, lol, cal_fail
);
  import tq_model_pkg::*;

  logic tick = 1'b0;
  logic ref_clk = 1'b0;
  logic div, up, dn, dn_sample, vt_high, vt_low;
  logic en, hold, cp_en;
  logic [4:0] band, trim, p;
  real  freq_hz, phase, stamp_s, charge, vout, vtune, average, lead_s;
  int   pairs, slips;
  real  mmd_kick = 0.0;
  int   mmd_kick_count = 0;
  longint unsigned state;
  int   bench_kicks = 0;

  // CLOCKS
  // Reference edges are placed from their index, so the period does not gather rounding.
  initial begin
    longint k;
    real t_next;
    wait (go);
    k = 0;
    forever begin
      t_next = 5.0 + real'(k) * 1e9 / fref_hz;
      #(t_next - now_s() * 1e9) ref_clk = 1'b1;
      #(0.5e9 / fref_hz) ref_clk = 1'b0;
      k++;
    end
  end

  initial begin
    wait (go);
    forever #(STEP_NS / 2.0) tick = ~tick;
  end

  // PROBE PHASE
  function automatic real uniform();
    state = state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return real'(state >> 11) / 9007199254740992.0;
  endfunction

  initial begin
    wait (go);
    state = seed;
  end

  always @(band or posedge en) begin
    if (scramble && !cp_en) begin
      mmd_kick = uniform();
      mmd_kick_count++;
    end
  end

  always @(kick_count) begin
    if (kick_count != bench_kicks) begin
      bench_kicks = kick_count;
      mmd_kick = kick;
      mmd_kick_count++;
    end
  end

  // BLOCKS
  tq_osc osc (
    .tick, .en, .band, .trim, .vtune, .temp, .shift, .freq_hz, .phase, .stamp_s
  );

  tq_mmd mmd (
    .tick, .freq_hz, .phase, .stamp_s, .p, .kick(mmd_kick), .kick_count(mmd_kick_count),
    .step_s(STEP_NS * 1e-9), .div
  );

  tq_pfd_cp pfd_cp (
    .tick, .ref_clk, .div, .cp_en, .vout, .charge, .up, .dn, .lead_s, .pairs, .slips
  );

  tq_lf lf (
    .tick, .discharge, .hold, .charge, .vout, .vtune
  );

  tq_window window (
    .tick, .ref_clk, .vtune, .average, .vt_high, .vt_low
  );

  tq_dn_sample dn_flop (
    .ref_clk, .dn, .dn_sample
  );

  tq_digital digital (
    .refclk(ref_clk), .div, .rst_n, .psel, .pwrite, .paddr, .pwdata, .prdata,
    .dn_sample, .vt_high, .vt_low, .en, .hold, .cp_en, .band, .trim, .p,
    .locked, .lol, .cal_fail
  );

endmodule
