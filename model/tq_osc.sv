// Oscillator as a frequency from the band table and the trim's pull, integrated to a phase in cycles.
`timescale 1ns / 1fs
module tq_osc (
  input  logic       tick,
  input  logic       en,
  input  logic [4:0] band,
  input  logic [4:0] trim,        // the divider's skew trim, which loads the tank
  input  real        vtune,
  input  real        temp,        // C
  input  real        shift,       // fractional offset applied by the bench
  output real        freq_hz,
  output real        phase,       // cycles since the oscillator started
  output real        stamp_s      // time of freq_hz and phase
);
  import tq_model_pkg::*;

  real  t, t_en, t_band, dt, f_new, f_old;
  logic en_seen = 1'b0;
  logic running = 1'b0;
  logic [4:0] band_now = '0, band_old = '0;

  function automatic real table_freq(logic [4:0] code, real v);
    return trimmed(osc_freq(int'(code), v), int'(trim)) * (1.0 + osc_tc_per_k * (temp - temp_c)) * (1.0 + shift);
  endfunction

  initial begin
    freq_hz = 0.0;
    phase = 0.0;
    stamp_s = 0.0;
  end

  always @(posedge tick) begin
    t = now_s();

    // START-UP
    if (!en) begin
      en_seen = 1'b0;
      running = 1'b0;
      freq_hz = 0.0;
      phase = 0.0;
    end else if (!en_seen) begin
      en_seen = 1'b1;
      t_en = t;
    end

    // BAND CHANGE
    if (band != band_now) begin
      band_old = band_now;
      band_now = band;
      t_band = t;
    end

    if (en && !running && t - t_en >= osc_start_s) begin
      running = 1'b1;
      phase = 0.0;
      freq_hz = table_freq(band_now, vtune);
      stamp_s = t;
    end

    // PHASE
    if (running) begin
      f_new = table_freq(band_now, vtune);
      if (t - t_band < 10.0 * band_settle_s) begin
        f_old = table_freq(band_old, vtune);
        f_new = f_new + (f_old - f_new) * $exp(-(t - t_band) / band_settle_s);
      end
      dt = t - stamp_s;
      phase = phase + 0.5 * (freq_hz + f_new) * dt;
      freq_hz = f_new;
    end
    stamp_s = t;
  end

endmodule
