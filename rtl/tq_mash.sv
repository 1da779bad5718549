// Third-order MASH that sets the divider modulus once per divided cycle.
module tq_mash (
  input  logic        div,
  input  logic        rst_n,
  input  logic [4:0]  nint,
  input  logic [19:0] frac,
  output logic [4:0]  p
);

  localparam logic [4:0] P_RESET = 5'd23;

  logic [20:0] acc1, acc2, acc3;
  logic        carry2_d, carry3_d, carry3_dd;

  logic [20:0] sum1, sum2, sum3;
  logic        carry1, carry2, carry3;
  logic [20:0] x;
  logic [4:0]  p_next;

  // ACCUMULATORS
  assign x = {frac, 1'b1};

  always_comb begin
    {carry1, sum1} = {1'b0, acc1} + {1'b0, x};
    {carry2, sum2} = {1'b0, acc2} + {1'b0, sum1};
    {carry3, sum3} = {1'b0, acc3} + {1'b0, sum2};
  end

  // ERROR CANCELLATION
  // Modulo-32 arithmetic is exact here because nint + out stays within 16 to 31.
  always_comb begin
    p_next = nint + {4'd0, carry1}
           + {4'd0, carry2} - {4'd0, carry2_d}
           + {4'd0, carry3} - {3'd0, carry3_d, 1'b0} + {4'd0, carry3_dd};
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
      carry3_dd <= carry3_d;
      p         <= p_next;
    end
  end

endmodule
