// Third-order MASH that sets the divider modulus once per divided cycle.
module tq_mash (
  input  logic        div,
  input  logic        rst_n,
  input  logic [4:0]  nint,
  input  logic [19:0] frac,
  input  logic        load,
  input  logic [20:0] preset_acc1,
  input  logic [20:0] preset_acc2,
  input  logic [20:0] preset_acc3,
  input  logic [2:0]  preset_carry,  // {carry3 two back, carry3 one back, carry2 one back}
  output logic [4:0]  p
);

  localparam logic [4:0] P_RESET = 5'd23;

  logic [20:0] acc1, acc2, acc3;
  logic        carry2_d, carry3_d, carry3_dd;

  logic [20:0] state1, state2, state3;
  logic        hist2_d, hist3_d, hist3_dd;
  logic [20:0] sum1, sum2, sum3;
  logic        carry1, carry2, carry3;
  logic [20:0] x;
  logic [4:0]  p_next;

  // STATE FOR THIS EDGE
  // A load edge steps from the preset state instead of the held one, so a
  // preset taken from the reference after k cycles continues its sequence.
  assign state1   = load ? preset_acc1     : acc1;
  assign state2   = load ? preset_acc2     : acc2;
  assign state3   = load ? preset_acc3     : acc3;
  assign hist2_d  = load ? preset_carry[0] : carry2_d;
  assign hist3_d  = load ? preset_carry[1] : carry3_d;
  assign hist3_dd = load ? preset_carry[2] : carry3_dd;

  // ACCUMULATORS
  assign x = {frac, 1'b1};

  always_comb begin
    {carry1, sum1} = {1'b0, state1} + {1'b0, x};
    {carry2, sum2} = {1'b0, state2} + {1'b0, sum1};
    {carry3, sum3} = {1'b0, state3} + {1'b0, sum2};
  end

  // ERROR CANCELLATION
  // Modulo-32 arithmetic is exact here because nint + out stays within 16 to 31.
  always_comb begin
    p_next = nint + {4'd0, carry1}
           + {4'd0, carry2} - {4'd0, hist2_d}
           + {4'd0, carry3} - {3'd0, hist3_d, 1'b0} + {4'd0, hist3_dd};
  end

  // REGISTERS
  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      acc1      <= '0;
      acc2      <= '0;
      acc3      <= '0;
      carry2_d  <= 1'b0;
      carry3_d  <= 1'b0;
      carry3_dd <= 1'b0;
      p         <= P_RESET;
    end else begin
      acc1      <= sum1;
      acc2      <= sum2;
      acc3      <= sum3;
      carry2_d  <= carry2;
      carry3_d  <= carry3;
      carry3_dd <= hist3_d;
      p         <= p_next;
    end
  end

endmodule
