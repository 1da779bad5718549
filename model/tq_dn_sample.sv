// Kit flop beside the PFD that samples DN on the rising reference edge.
`timescale 1ns / 1fs
module tq_dn_sample (
  input  logic ref_clk,
  input  logic dn,
  output logic dn_sample
);
  initial dn_sample = 1'b0;

  always @(posedge ref_clk) dn_sample <= dn;

endmodule
