// Divided-edge counter on div, read in the ref domain as a count difference.
module tq_divcount #(
  parameter int WIDTH = 8
) (
  input  logic             div,
  input  logic             div_rst_n,
  input  logic             refclk,
  input  logic             ref_rst_n,
  output logic [WIDTH-1:0] count_diff   // divided edges less ref edges, modulo 2^WIDTH
);

  // DIV DOMAIN
  logic [WIDTH-1:0] div_count, div_next, div_gray;

  assign div_next = div_count + 1'b1;

  // The Gray word is a flop output with no logic after it, so ref never
  // samples a word that is more than one count from a true value.
  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      div_count <= '0;
      div_gray  <= '0;
    end else begin
      div_count <= div_next;
      div_gray  <= div_next ^ (div_next >> 1);
    end
  end

  // CROSSING INTO REF
  logic [WIDTH-1:0] gray_sync, div_seen;

  tq_sync #(.WIDTH(WIDTH)) sync_gray (
    .clk(refclk), .rst_n(ref_rst_n), .d(div_gray), .q(gray_sync)
  );

  always_comb
    for (int i = 0; i < WIDTH; i++)
      div_seen[i] = ^(gray_sync >> i);

  // REF COUNT AND DIFFERENCE
  logic [WIDTH-1:0] ref_count;

  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_count  <= '0;
      count_diff <= '0;
    end else begin
      ref_count  <= ref_count + 1'b1;
      count_diff <= div_seen - ref_count;
    end
  end

endmodule
