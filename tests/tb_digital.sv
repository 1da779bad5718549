// Testbench that runs tq_digital against an oscillator of fixed bands and an ideal loop.
`timescale 1ps/1fs
module tb_digital;

  localparam real T_REF = 1.0e12 / 104.0e6;   // ps

  logic        refclk = 1'b0, div = 1'b0, rst_n;
  logic        psel = 1'b0, pwrite = 1'b0;
  logic [3:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        dn_sample = 1'b0, vt_high = 1'b0, vt_low = 1'b0;
  logic        en, hold, cp_en, locked, lol, cal_fail;
  logic [4:0]  band, trim, p;

  tq_digital dut (.*);

  // OSCILLATOR AND LOOP
  // With the pump off the divided clock runs at the band's frequency over p.
  // With the pump on and can_lock set, div follows ref 1.44 ns late, as the
  // offset current holds it in lock, and without can_lock it runs 1% fast.
  real    f_base, f_step, f_target, offset;
  integer target_band, seed, errors;
  logic   can_lock = 1'b1;
  logic   skip_edge = 1'b0;
  logic   auto_window = 1'b0;
  real    reach;

  function automatic real f_osc(input logic [4:0] code);
    return f_base + real'(code) * f_step;
  endfunction

  // The loop reaches reach either side of the band's held frequency
  function automatic logic reachable(input logic [4:0] code);
    return f_osc(code) - reach <= f_target && f_osc(code) + reach >= f_target;
  endfunction

  always @(posedge refclk)
    if (auto_window) begin
      vt_high <= cp_en && f_osc(band) + reach < f_target;
      vt_low  <= cp_en && f_osc(band) - reach > f_target;
    end

  always #(T_REF / 2) refclk = ~refclk;

  initial begin
    real phase;
    #1 phase = 1000.0 + ($urandom(seed) % 8000);
    #(phase);
    forever begin
      if (cp_en && can_lock && reachable(band)) begin
        @(posedge refclk);
        if (skip_edge) begin
          skip_edge = 1'b0;
          @(posedge refclk);
        end
        #1440 div = 1'b1;
        #(T_REF / 2) div = 1'b0;
      end else begin
        real period;
        period = 2.0e12 * real'(p) / f_osc(band);
        if (cp_en === 1'b1 && !can_lock)
          period = 0.99 * period;
        else if (cp_en === 1'b1)
          period = period * f_osc(band) / (f_osc(band) + (f_osc(band) < f_target ? reach : -reach));
        #(period / 2) div = 1'b1;
        #(period / 2) div = 1'b0;
      end
    end
  end

  // REGISTER ACCESS
  task automatic write_reg(input logic [3:0] addr, input logic [31:0] data);
    @(negedge refclk);
    psel = 1'b1; pwrite = 1'b1; paddr = addr; pwdata = data;
    @(negedge refclk);
    psel = 1'b0; pwrite = 1'b0; pwdata = '0;
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [31:0] data);
    @(negedge refclk);
    psel = 1'b1; pwrite = 1'b0; paddr = addr;
    #1 data = prdata;
    @(negedge refclk);
    psel = 1'b0;
  endtask

  task automatic check(input logic condition, input string what);
    if (!condition) begin
      errors++;
      $display("check failed: %s", what);
    end
  endtask

  // Cycles until the sequencer reaches a state, or -1 after limit cycles.
  // It returns after one more edge, when the registered outputs follow.
  task automatic wait_state(input logic [3:0] code, input integer limit, output integer cycles);
    cycles = 0;
    while (dut.state_code != code && cycles < limit) begin
      @(posedge refclk);
      cycles++;
    end
    if (dut.state_code != code) cycles = -1;
    @(posedge refclk);
    #1;
  endtask

  function automatic logic [24:0] chan_word(input real f_lo_mhz);
    return 25'($rtoi(f_lo_mhz / 104.0 * 1048576.0 + 0.5));
  endfunction

  // CASES
  string  name;
  integer cycles, search_cycles, search_end;  // search_end: cycles from enable
  logic [31:0] data;
  logic [24:0] word;
  real    f_lo, residual;

  initial begin
    rst_n = 1'b0;
    errors = 0;
    if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("band=%d", target_band)) target_band = 12;
    if (!$value$plusargs("offset=%f", offset)) offset = 0.0;
    if (!$value$plusargs("lo=%f", f_lo)) f_lo = 2440.0;
    f_step = 25.0e6;
    reach = 0.6 * f_step;

    // The channel sits offset steps above the target band at the held vtune
    word = chan_word(f_lo);
    f_target = 2.0 * 104.0e6 * (word[24:20] + (2.0 * word[19:0] + 1.0) / 2097152.0);
    f_base = f_target - (target_band + offset) * f_step;

    // RESET
    repeat (3) @(posedge refclk);
    check(hold === 1'b1 && en === 1'b0 && cp_en === 1'b0, "hold high, en and cp_en low in reset");
    #100 rst_n = 1'b1;
    repeat (4) @(posedge refclk);

    // Search from power-up and lock
    if (name == "search") begin
      write_reg(4'd1, 32'(word));
      write_reg(4'd0, 32'd1);
      wait_state(4'd3, 2000, cycles);
      check(cycles > dut.seq.HOLD_CYCLES, "hold wait before the first probe");
      $display("hold_cycles = %0d", dut.seq.HOLD_CYCLES);
      wait_state(4'd4, 6000, search_cycles);
      search_end = cycles + search_cycles;
      check(search_cycles > 0, "search ends");
      residual = (f_osc(band) - f_target) / f_step;
      $display("band = %0d", band);
      $display("residual_steps = %f", residual);
      $display("search_cycles = %0d", search_cycles);
      wait_state(4'd6, 5000, cycles);
      check(locked === 1'b1 && cycles > 512, "lock after 512 clean cycles");
      $display("lock_cycles = %0d", search_end + cycles);
    end

    // Channel hop while locked
    else if (name == "hop") begin
      write_reg(4'd0, 32'd1);
      wait_state(4'd6, 20000, cycles);
      check(cycles > 0, "first lock");
      write_reg(4'd1, 32'(chan_word(f_lo + 10.0)));
      repeat (2) @(posedge refclk);
      #1 check(locked === 1'b0, "locked clears on a CHAN write");
      check(dut.state_code == 4'd2, "new channel goes back to the hold wait");
      wait_state(4'd3, 2000, cycles);
      check(dut.chan_cross.div_word == chan_word(f_lo + 10.0), "word reached the MASH before the search");
      f_target = f_target + 20.0e6;
      wait_state(4'd4, 6000, cycles);
      residual = (f_osc(band) - f_target) / f_step;
      $display("band = %0d", band);
      $display("residual_steps = %f", residual);
      wait_state(4'd6, 5000, cycles);
      check(cycles > 0, "relock after the hop");
    end

    // Loss of lock at the top of the window
    else if (name == "rail") begin
      write_reg(4'd0, 32'd1);
      wait_state(4'd6, 20000, cycles);
      check(cycles > 0, "first lock");
      data = 32'(band);
      f_base = f_base - f_step;
      auto_window = 1'b1;
      repeat (8) @(posedge refclk);
      check(locked === 1'b0 && lol === 1'b1, "loss of lock with vtune above the window");
      check(band == data[4:0] + 5'd1, "band steps up one code");
      wait_state(4'd6, 5000, cycles);
      check(cycles > 0, "relock after the band step");
      read_reg(4'd4, data);
      check(data[1] && data[11:8] == 4'd1, "STATUS lol and one failed attempt");
      write_reg(4'd4, 32'h2);
      check(lol === 1'b0, "lol clears on write 1");
    end

    // One divided edge lost in lock
    else if (name == "slip") begin
      write_reg(4'd0, 32'd1);
      wait_state(4'd6, 20000, cycles);
      check(cycles > 0, "first lock");
      skip_edge = 1'b1;
      wait_state(4'd2, 20, cycles);
      check(cycles > 0 && lol === 1'b1, "a slip is a loss of lock and starts a new search");
      wait_state(4'd6, 20000, cycles);
      check(cycles > 0, "relock after the slip");
      read_reg(4'd4, data);
      check(data[11:8] == 4'd1, "one failed attempt");
    end

    // Two losses of lock 1 ms apart
    else if (name == "losses") begin
      write_reg(4'd0, 32'd1);
      wait_state(4'd6, 20000, cycles);
      check(cycles > 0, "first lock");
      skip_edge = 1'b1;
      wait_state(4'd2, 20, cycles);
      wait_state(4'd6, 20000, cycles);
      read_reg(4'd4, data);
      check(cycles > 0 && data[11:8] == 4'd1, "relock after the first loss, one failed attempt");
      repeat (104000) @(posedge refclk);
      read_reg(4'd4, data);
      check(locked === 1'b1 && data[11:8] == 4'd0, "count clear after a long clean lock");
      skip_edge = 1'b1;
      wait_state(4'd2, 20, cycles);
      check(cycles > 0, "second loss");
      wait_state(4'd6, 20000, cycles);
      read_reg(4'd4, data);
      check(cycles > 0 && data[11:8] == 4'd0 && !data[2], "second loss starts a fresh count");
    end

    // DN sampled high in lock
    else if (name == "dn") begin
      write_reg(4'd0, 32'd1);
      wait_state(4'd6, 20000, cycles);
      check(cycles > 0, "first lock");
      for (int k = 0; k < 3; k++) begin
        @(posedge refclk) dn_sample <= 1'b1;
        @(posedge refclk) dn_sample <= 1'b0;
        repeat (8) @(posedge refclk);
      end
      repeat (4) @(posedge refclk);
      check(locked === 1'b1 && lol === 1'b0, "three high DN samples in 32 cycles keep lock");
      repeat (30) @(posedge refclk);
      for (int k = 0; k < 4; k++) begin
        @(posedge refclk) dn_sample <= 1'b1;
        @(posedge refclk) dn_sample <= 1'b0;
        repeat (8) @(posedge refclk);
      end
      check(locked === 1'b0 && lol === 1'b1, "four high DN samples in 32 cycles lose lock");
    end

    // Oscillator three bands slow after lock, more than one step can mend
    else if (name == "shift") begin
      auto_window = 1'b1;
      write_reg(4'd0, 32'd1);
      wait_state(4'd6, 20000, cycles);
      check(cycles > 0, "first lock");
      data = 32'(band);
      f_base = f_base - 3.0 * f_step;
      wait_state(4'd4, 200, cycles);
      check(cycles > 0 && band == data[4:0] + 5'd1, "band steps up at the top of the window");
      wait_state(4'd3, 6000, cycles);
      check(cycles > 0, "a step that does not lock is followed by a search");
      wait_state(4'd6, 20000, cycles);
      check(cycles > 0 && band == data[4:0] + 5'd3, "relock three bands up");
      read_reg(4'd4, data);
      check(data[11:8] == 4'd2 && !data[2], "two failed attempts and no cal_fail");
    end

    // A loop that never locks
    else if (name == "nolock") begin
      can_lock = 1'b0;
      write_reg(4'd0, 32'd1);
      wait_state(4'd7, 40000, cycles);
      check(cycles > 0 && cal_fail === 1'b1, "second failure to lock ends in FAIL");
      read_reg(4'd4, data);
      check(data[11:8] == 4'd2 && data[2] && !data[0] && data[7:4] == 4'd7, $sformatf("STATUS after two failed attempts reads %h", data));
    end

    // Target beyond the top band
    else if (name == "reach") begin
      write_reg(4'd0, 32'd1);
      wait_state(4'd7, 20000, cycles);
      check(cycles > 0 && cal_fail === 1'b1 && locked === 1'b0, "calibration fails off the top band");
      $display("band = %0d", band);
    end

    // Register map and channel range
    else if (name == "regs") begin
      write_reg(4'd2, 32'd21);
      check(trim == 5'd21, "SKEW sets trim");
      read_reg(4'd1, data);
      check(data == 32'(chan_word(2440.0)), "CHAN resets to 2440 MHz");
      write_reg(4'd1, 32'(chan_word(2399.9)));
      read_reg(4'd4, data);
      check(data[3] == 1'b1, "chan_error below 2400 MHz");
      read_reg(4'd1, data);
      check(data == 32'(chan_word(2440.0)), "old channel kept");
      write_reg(4'd4, 32'h8);
      read_reg(4'd4, data);
      check(data[3] == 1'b0, "chan_error clears on write 1");
      write_reg(4'd1, 32'(chan_word(2483.6)));
      read_reg(4'd4, data);
      check(data[3] == 1'b1, "chan_error above 2483.5 MHz");
      write_reg(4'd4, 32'h8);
      write_reg(4'd1, {7'd0, 5'd30, 20'd0});
      read_reg(4'd4, data);
      check(data[3] == 1'b1, "chan_error for nint 30");
      write_reg(4'd4, 32'h8);
      write_reg(4'd1, 32'(chan_word(2400.0)));
      write_reg(4'd1, 32'(chan_word(2483.5)));
      read_reg(4'd4, data);
      check(data[3] == 1'b0, "both band edges accepted");
      read_reg(4'd1, data);
      check(data == 32'(chan_word(2483.5)), "CHAN reads back");
      write_reg(4'd3, 32'd7);
      write_reg(4'd0, 32'd3);
      @(posedge refclk);
      #1 check(band == 5'd7, "override band");
      read_reg(4'd3, data);
      check(data == 32'd7, "BAND reads the band in use");
      read_reg(4'd0, data);
      check(data == 32'd3, "CTRL reads back");
      @(negedge refclk);
      check(prdata == '0, "prdata is 0 without psel");
    end

    else begin
    $fatal(1, "unknown case %s", name);
    end

    $display("errors = %0d", errors);
    $finish;
  end

endmodule
