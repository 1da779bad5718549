// Testbench that drives the co-simulation wrapper as a deck would and writes its output.
`timescale 1ps/1ps
module tb_mash_cosim;

  logic       div;
  logic       rst_pin;
  wire  [3:0] pins_out;
  integer     cycles, mode, file, rearm;
  string      out_name;

  tq_mash_cosim wrapper (.pins_in({div, rst_pin}), .pins_out);

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "no +cycles");
    if (!$value$plusargs("out=%s", out_name)) $fatal(1, "no +out");
    if (!$value$plusargs("mode=%d", mode)) mode = 0;
    file = $fopen(out_name, "w");
    if (file == 0) $fatal(1, "cannot open %s", out_name);

    // START
    // mode 0: rst_n low until 1.1 ns, div low at time 0
    // mode 1: rst_n tied high, div high at time 0
    // mode 2: as mode 0, then a second reset after half the edges
    div     = (mode == 1);
    rst_pin = (mode == 1);
    if (mode != 1) #1100 rst_pin = 1'b1;
    #900 div = 1'b0;
    #1000 $fdisplay(file, "%0d", pins_out);

    // RUN
    rearm = (mode == 2) ? cycles / 2 : -1;
    for (int k = 0; k < cycles; k++) begin
      if (k == rearm) begin
        #500 rst_pin = 1'b0;
        #500 rst_pin = 1'b1;
        #1000 $fdisplay(file, "%0d", pins_out);
      end
      #2000 div = 1'b1;
      #3000 $fdisplay(file, "%0d", pins_out);
      #2000 div = 1'b0;
    end

    $fclose(file);
    $finish;
  end

endmodule
