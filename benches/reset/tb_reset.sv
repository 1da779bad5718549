// Testbench that counts output bits of tq_digital that are ever unknown after reset.
`timescale 1ps/1ps
module tb_reset;

  localparam int T_REF      = 9615;   // 104 MHz
  localparam int T_DIV      = 8737;   // no simple ratio to T_REF
  localparam int RUN_CYCLES = 4000;   // ref cycles after the release point
  localparam int OUT_BITS   = 53;

  logic        refclk = 1'b0, div = 1'b0, rst_n;
  logic        psel = 1'b0, pwrite = 1'b0;
  logic [3:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        dn_sample = 1'b0, vt_high = 1'b0, vt_low = 1'b0;
  logic        en, hold, cp_en, locked, lol, cal_fail;
  logic [4:0]  band, trim, p;

  tq_digital dut (.*);

  // CLOCKS
  always #(T_REF / 2) refclk = ~refclk;

  initial begin
    #3170;
    forever #(T_DIV / 2) div = ~div;
  end

  // UNKNOWN OUTPUTS
  // Every output bit is looked at on each change of any output and on both
  // clocks, from the release of reset to the end.
  logic [OUT_BITS-1:0] outputs, unknown;
  logic                checking = 1'b0;
  integer              unknown_count, reset_errors;

  assign outputs = {prdata, en, hold, cp_en, band, trim, p, locked, lol, cal_fail};

  initial unknown = '0;

  always @(outputs or posedge refclk or posedge div)
    if (checking)
      for (int i = 0; i < OUT_BITS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown[i] = 1'b1;

  // Hold high, en and cp_en low for as long as rst_n is low
  always @(posedge refclk)
    if (rst_n === 1'b0 && (hold !== 1'b1 || en !== 1'b0 || cp_en !== 1'b0))
      reset_errors++;

  // STIMULUS
  task automatic write_reg(input logic [3:0] addr, input logic [31:0] data);
    @(negedge refclk);
    psel = 1'b1; pwrite = 1'b1; paddr = addr; pwdata = data;
    @(negedge refclk);
    psel = 1'b0; pwrite = 1'b0; pwdata = '0;
  endtask

  // DN and the window monitor change at random against ref after release
  integer seed = 7;

  always @(posedge refclk)
    if (checking)
      dn_sample <= ($urandom(seed) % 16) == 0;

  initial begin
    #5000;
    forever begin
      #(20000 + $urandom(seed) % 90000);
      if (checking) vt_high = ~vt_high;
      #(3000 + $urandom(seed) % 7000);
      if (checking) vt_low = ~vt_low;
    end
  end

  initial begin
    reset_errors = 0;
    rst_n = 1'b0;

    // RELEASE
    // Released between clock edges, as the SoC may release it.
    #95300 rst_n = 1'b1;
    checking = 1'b1;

    write_reg(4'd1, 32'h170_0000 | 32'd500000);
    write_reg(4'd2, 32'd9);
    write_reg(4'd0, 32'd1);
    repeat (RUN_CYCLES / 2) begin
      @(negedge refclk);
      psel  = 1'b1;
      paddr = 4'($urandom(seed) % 6);
    end
    psel = 1'b0;

    // A second reset, asserted and released off the clock edges
    #2100 rst_n = 1'b0;
    #47300 rst_n = 1'b1;
    write_reg(4'd0, 32'd1);
    repeat (RUN_CYCLES / 2) @(posedge refclk);

    unknown_count = 0;
    for (int i = 0; i < OUT_BITS; i++)
      unknown_count += unknown[i];
    $display("unknown_outputs = %0d", unknown_count);
    $display("output_bits = %0d", OUT_BITS);
    $display("reset_state_errors = %0d", reset_errors);
    $finish;
  end

endmodule
