// Logic of the synthesiser: registers, sequencer, band search, lock detector and MASH.
module tq_digital (
  input  logic        refclk,      // 'ref' is an SV keyword; the IP port ref drives it
  input  logic        div,
  input  logic        rst_n,       // asynchronous assert, released synchronously to refclk and to div inside
  input  logic        psel, pwrite,
  input  logic [3:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  input  logic        dn_sample,   // DN sampled on refclk by the kit flop beside tq_pfd (retimed inside)
  input  logic        vt_high,     // vtune window monitor beside tq_lf: vtune above the window's top (asynchronous, synchronised inside)
  input  logic        vt_low,      // vtune below the window's bottom
  output logic        en, hold, cp_en,
  output logic [4:0]  band,
  output logic [4:0]  trim,
  output logic [4:0]  p,           // modulus to the MMD, div domain
  output logic        locked, lol, cal_fail
);

  // RESETS
  logic ref_rst_n, div_rst_n;

  tq_rstsync ref_reset (.clk(refclk), .rst_n, .rst_sync_n(ref_rst_n));
  tq_rstsync div_reset (.clk(div),    .rst_n, .rst_sync_n(div_rst_n));

  // REGISTERS
  logic        enable, band_override, chan_written;
  logic [4:0]  nint, override_band, cal_band;
  logic [19:0] frac;
  logic        lol_event;
  logic [3:0]  state_code, failures;

  tq_regs regs (
    .refclk, .rst_n(ref_rst_n),
    .psel, .pwrite, .paddr, .pwdata, .prdata,
    .enable, .band_override, .nint, .frac, .chan_written, .trim, .override_band,
    .band, .locked, .lol_event, .cal_fail, .state(state_code), .failures, .lol
  );

  // Registered so that a change of override never glitches the bank
  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      band <= 5'd16;
    else
      band <= band_override ? override_band : cal_band;
  end

  // CHANNEL WORD INTO THE DIV DOMAIN
  logic        chan_delivered;
  logic [24:0] div_word;

  tq_handshake #(.WIDTH(25), .RESET({5'd23, 20'd483958})) chan_cross (
    .refclk, .ref_rst_n, .word({nint, frac}), .delivered(chan_delivered),
    .div, .div_rst_n, .div_word
  );

  // MODULATOR
  tq_mash mash (
    .div, .rst_n(div_rst_n), .nint(div_word[24:20]), .frac(div_word[19:0]), .p
  );

  // DIVIDED EDGES AGAINST REF
  logic [7:0] count_diff;

  tq_divcount #(.WIDTH(8)) divcount (
    .div, .div_rst_n, .refclk, .ref_rst_n, .count_diff
  );

  // WINDOW MONITOR
  logic vt_high_seen, vt_low_seen;

  tq_sync #(.WIDTH(2)) sync_window (
    .clk(refclk), .rst_n(ref_rst_n), .d({vt_high, vt_low}), .q({vt_high_seen, vt_low_seen})
  );

  // LOCK DETECTOR
  logic judging, armed, lock, loss;

  tq_lockdet lockdet (
    .refclk, .rst_n(ref_rst_n), .count_diff, .dn_sample,
    .vt_high(vt_high_seen), .vt_low(vt_low_seen),
    .active(judging), .armed, .lock, .loss
  );

  // BAND SEARCH
  logic search, search_done, off_target, step_up, step_down;

  tq_bandcal bandcal (
    .refclk, .rst_n(ref_rst_n), .count_diff, .search, .step_up, .step_down,
    .band(cal_band), .done(search_done), .off_target
  );

  // SEQUENCER
  tq_seq seq (
    .refclk, .rst_n(ref_rst_n), .enable, .band_override, .chan_written, .chan_delivered,
    .search_done, .search_off_target(off_target), .lock, .loss,
    .vt_high(vt_high_seen), .vt_low(vt_low_seen), .band,
    .en, .hold, .cp_en, .search, .step_up, .step_down, .judging, .armed,
    .locked, .cal_fail, .lol_event, .state_code, .failures
  );

endmodule
