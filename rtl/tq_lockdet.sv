// Lock and loss-of-lock detector on the count difference, DN samples and the vtune window.
module tq_lockdet #(
  parameter int CLEAN_CYCLES = 512,
  parameter int DN_WINDOW    = 32,
  parameter int DN_LIMIT     = 4
) (
  input  logic       refclk,
  input  logic       rst_n,
  input  logic [7:0] count_diff,
  input  logic       dn_sample,   // already on refclk from the flop beside tq_pfd
  input  logic       vt_high,     // synchronised
  input  logic       vt_low,      // synchronised
  input  logic       active,      // pump running, lock being judged
  input  logic       armed,       // locked, so watch for a loss
  output logic       lock,        // CLEAN_CYCLES clean cycles in a row
  output logic       loss         // only while armed
);

  // RETIME DN
  // The kit flop beside tq_pfd runs on ref ahead of the clock tree, so its
  // output is taken on the falling edge, half a cycle from either edge,
  // where the tree's insertion delay cannot race it.
  logic dn;

  always_ff @(negedge refclk or negedge rst_n) begin
    if (!rst_n)
      dn <= 1'b0;
    else
      dn <= dn_sample;
  end

  // SLIP
  logic [7:0] diff_last;
  logic       slip, outside;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n)
      diff_last <= '0;
    else
      diff_last <= count_diff;
  end

  // DIV trails REF by a fixed lead in lock, so the sampled count difference
  // is constant and any change of it is a slip.
  assign slip    = (count_diff != diff_last);
  assign outside = vt_high || vt_low;

  // CLEAN RUN
  logic [$clog2(CLEAN_CYCLES+1)-1:0] clean;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n)
      clean <= '0;
    else if (!active || slip || dn || outside)
      clean <= '0;
    else if (clean != CLEAN_CYCLES[$bits(clean)-1:0])
      clean <= clean + 1'b1;
  end

  assign lock = (clean == CLEAN_CYCLES[$bits(clean)-1:0]);

  // DN SAMPLES IN A SLIDING WINDOW
  logic [DN_WINDOW-1:0]           dn_history;
  logic [$clog2(DN_WINDOW+1)-1:0] dn_count;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      dn_history <= '0;
      dn_count   <= '0;
    end else if (!armed) begin
      dn_history <= '0;
      dn_count   <= '0;
    end else begin
      dn_history <= {dn_history[DN_WINDOW-2:0], dn};
      dn_count   <= dn_count + dn - dn_history[DN_WINDOW-1];
    end
  end

  // LOSS
  assign loss = armed && (slip || outside || dn_count >= DN_LIMIT[$bits(dn_count)-1:0]);

endmodule
