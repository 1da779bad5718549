// Wrapper that runs tq_mash inside ngspice through d_cosim and Icarus.
`timescale 1ps/1ps
module tq_mash_cosim (
  input  wire [1:0] pins_in,   // {div, rst_n}
  output wire [3:0] pins_out   // p[3:0], p[4] is always 1
);

  wire div     = pins_in[1];
  wire rst_pin = pins_in[0];
  wire rst_n;

  logic [4:0]  nint = 5'd23;
  logic [19:0] frac = '0;
  logic [20:0] preset_acc1 = '0;
  logic [20:0] preset_acc2 = '0;
  logic [20:0] preset_acc3 = '0;
  logic [2:0]  preset_carry = '0;
  logic [4:0]  p_start = 5'd23;
  logic [4:0]  p;
  logic        pending;
  integer      value;

  // PLUSARGS
  initial begin
    if ($value$plusargs("nint=%d", value)) nint = value;
    p_start = nint;
    if ($value$plusargs("frac=%d", value)) frac = value;
    if ($value$plusargs("acc1=%d", value)) preset_acc1 = value;
    if ($value$plusargs("acc2=%d", value)) preset_acc2 = value;
    if ($value$plusargs("acc3=%d", value)) preset_acc3 = value;
    if ($value$plusargs("carry=%d", value)) preset_carry = value;
    if ($value$plusargs("p_start=%d", value)) p_start = value;
  end

  // POWER-ON RESET
  // The shim sets the inputs to 0 at time 0 and ngspice's first values follow,
  // so edges then are not trustworthy. A reset pulse of our own from 1 ps to
  // 50 ps clears the modulator whatever the deck's rst_n does meanwhile.
  logic boot_n = 1'b1;
  logic booted = 1'b0;

  initial begin
    #1 boot_n = 1'b0;
    #49 booted = 1'b1;
  end

  assign rst_n = booted ? rst_pin : boot_n;

  // PRESET AFTER RESET
  // The product MASH has no preset port, so the state is written into it as
  // reset releases. Its reset branch runs only on the falling edge of rst_n,
  // so the first div edge after reset steps from the preset state, and
  // p_start stands in for the modulus of the cycle in progress until then.
  always @(posedge rst_n) begin
    mash.acc1      = preset_acc1;
    mash.acc2      = preset_acc2;
    mash.acc3      = preset_acc3;
    mash.carry2_d  = preset_carry[0];
    mash.carry3_d  = preset_carry[1];
    mash.carry3_dd = preset_carry[2];
  end

  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n)
      pending <= 1'b1;
    else
      pending <= 1'b0;
  end

  tq_mash mash (.div, .rst_n, .nint, .frac, .p);

  assign pins_out = pending ? p_start[3:0] : p[3:0];

endmodule
