// Testbench that writes the modulus tq_mash gives on every div edge.
`timescale 1ns/1ps
module tb_mash;

  logic        div = 1'b0;
  logic        rst_n = 1'b0;
  logic [4:0]  nint;
  logic [19:0] frac;
  logic [20:0] preset_acc1, preset_acc2, preset_acc3;
  logic [2:0]  preset_carry;
  logic [4:0]  p;

  integer cycles, file, value, preset;
  string  out_name;

  tq_mash dut (.*);

  initial begin
    nint = 5'd23;
    frac = '0;
    preset = 0;
    preset_acc1 = '0;
    preset_acc2 = '0;
    preset_acc3 = '0;
    preset_carry = '0;
    cycles = 0;
    if ($value$plusargs("nint=%d", value)) nint = value;
    if (!$value$plusargs("frac=%d", value)) $fatal(1, "no +frac");
    frac = value;
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
    if (!$value$plusargs("out=%s", out_name)) $fatal(1, "no +out");
    if ($value$plusargs("acc1=%d", value)) begin preset_acc1 = value; preset = 1; end
    if ($value$plusargs("acc2=%d", value)) begin preset_acc2 = value; preset = 1; end
    if ($value$plusargs("acc3=%d", value)) begin preset_acc3 = value; preset = 1; end
    if ($value$plusargs("carry=%d", value)) begin preset_carry = value; preset = 1; end

    file = $fopen(out_name, "w");
    if (file == 0) $fatal(1, "cannot open %s", out_name);

    // RESET
    // Clock edges during reset must leave p at its reset value.
    #2 div = 1'b1;
    #2 div = 1'b0;
    if (p !== 5'd23) $fatal(1, "p is %0d in reset", p);
    // PRESET
    // The modulator has no preset port, so its state is written in as reset
    // releases and the first edge steps from it.
    #2 rst_n = 1'b1;
    if (preset) begin
      dut.acc1      = preset_acc1;
      dut.acc2      = preset_acc2;
      dut.acc3      = preset_acc3;
      dut.carry2_d  = preset_carry[0];
      dut.carry3_d  = preset_carry[1];
      dut.carry3_dd = preset_carry[2];
    end

    // RUN
    repeat (cycles) begin
      #3 div = 1'b1;
      #1 $fdisplay(file, "%0d", p);
      #1 div = 1'b0;
    end

    $fclose(file);
    $finish;
  end

endmodule
