`timescale 1ns / 1fs
module tb_logic;
  import tq_model_pkg::*;

  localparam int  GRACE = 40;              // reference cycles the logic may take to see a slip or the window
  localparam int  CLEAN_LIMIT = 4608;      // the lock count and the 4096-cycle attempt together
  localparam real LOCK_DEADLINE_US = 100.0;
  localparam real RESIDUAL_LIMIT = 0.6;    // band steps, 0.55 and the difference of adjacent steps
  localparam real FREQ_TOLERANCE_HZ = 100e3;
  localparam int  SKEW_CYCLES = 3000;      // reference cycles after each SKEW write
  localparam int  SKEW_MEAN_CYCLES = 512;  // vtune is averaged over the last of them
  localparam real SKEW_TOLERANCE = 0.15;   // settled vtune move against the table's, share of it

  logic        go = 1'b0;
  logic        rst_n = 1'b1;
  logic        psel = 1'b0, pwrite = 1'b0;
  logic [3:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        discharge = 1'b1;
  real         temp = 27.0;
  real         shift = 0.0;
  real         kick = 0.0;
  int          kick_count = 0;
  logic        scramble = 1'b1;
  longint      seed = 64'd20261221;
  logic        locked, lol, cal_fail;

  tq_model_top dut (
    .go, .rst_n, .psel, .pwrite, .paddr, .pwdata, .prdata, .discharge, .temp, .shift, .kick,
    .kick_count, .scramble, .seed, .locked, .lol, .cal_fail
  );

  string corner = "tt";
  string case_name = "none";
  int    failures = 0;
  int    case_failures = 0;
  real   target_hz = 0.0;

  function automatic void fail(string text);
    failures++;
    case_failures++;
    $display("FAIL corner=%s case=%s t_us=%.3f %s", corner, case_name, now_s() * 1e6, text);
  endfunction

  function automatic real now_us();
    return now_s() * 1e6;
  endfunction

  // REGISTER PORT
  task automatic write_reg(input logic [3:0] addr, input logic [31:0] data);
    @(negedge dut.ref_clk);
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = addr;
    pwdata = data;
    @(negedge dut.ref_clk);
    psel = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [31:0] data);
    @(negedge dut.ref_clk);
    psel = 1'b1;
    pwrite = 1'b0;
    paddr = addr;
    #1;
    data = prdata;
    @(negedge dut.ref_clk);
    psel = 1'b0;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge dut.ref_clk);
  endtask

  // CHANNELS
  function automatic int frac_for(real osc_hz);
    return int'($floor((osc_hz / (2.0 * fref_hz) - 23.0) * 1048576.0 + 0.5));
  endfunction

  function automatic real drifted(int band, real v);
    return osc_freq(band, v) * (1.0 + osc_tc_per_k * (temp - temp_c)) * (1.0 + shift);
  endfunction

  function automatic real band_step(int band, real v);
    return band < 31 ? drifted(band + 1, v) - drifted(band, v) : drifted(band, v) - drifted(band - 1, v);
  endfunction

  // The band whose frequency at the hold voltage lies nearest to f
  function automatic int nearest_band(real f);
    int best = 0;
    for (int b = 1; b < BANDS; b++)
      if (magnitude(drifted(b, hold_v) - f) < magnitude(drifted(best, hold_v) - f)) best = b;
    return best;
  endfunction

  // TRUTH FROM THE MODEL
  // A reference cycle is bad when the pump is off, the PFD slips or the cycle's mean vtune leaves
  // the window. locked may lag a bad cycle by GRACE cycles, and must not be high over one inside
  // the last 512 cycles before that. After CLEAN_LIMIT clean cycles locked must be high.
  int    cycle = 0;
  int    clean_run = 0;
  bit    bad_history [1024];
  int    bad_in_window = 0;
  int    slips_seen = 0;
  int    slips_pumped = 0;       // this case's slips with the pump on
  real   vtune_top = 0.0;        // this case's highest cycle mean of vtune with the pump on
  bit    monitor = 1'b0;
  bit    lock_false_reported = 1'b0;
  int    lol_events = 0;
  logic  locked_last = 1'b0;
  real   t_lock_rise = 0.0;

  always @(posedge dut.ref_clk) begin
    bit bad;
    bad = 1'b0;
    if (dut.pfd_cp.slips != slips_seen) begin
      if (dut.cp_en) begin
        bad = 1'b1;
        slips_pumped += dut.pfd_cp.slips - slips_seen;
      end
      slips_seen = dut.pfd_cp.slips;
    end
    if (dut.average > window_hi || dut.average < window_lo) bad = 1'b1;
    if (!dut.cp_en || !dut.en) bad = 1'b1;
    if (dut.cp_en && dut.average > vtune_top) vtune_top = dut.average;
    cycle++;
    bad_history[cycle % 1024] = bad;
    bad_in_window += bad_history[(cycle - GRACE + 1024) % 1024];
    bad_in_window -= bad_history[(cycle - 513 + 1024) % 1024];
    if (monitor && locked && bad_in_window > 0 && !lock_false_reported) begin
      fail("locked is high over a slip or vtune outside the window in the model");
      lock_false_reported = 1'b1;
    end
    if (!locked) lock_false_reported = 1'b0;
    clean_run = bad ? 0 : clean_run + 1;
    if (monitor && clean_run == CLEAN_LIMIT && !locked)
      fail($sformatf("locked low after %0d clean cycles of the model", CLEAN_LIMIT));
    if (locked_last && !locked) lol_events++;
    locked_last = locked;
  end

  // CODES
  // The div domain leaves reset on its second edge, and a two-state simulator shows its flops
  // at 0 until then, so the modulus is judged from the third divided edge after enable.
  int div_edges = 0;

  always @(posedge dut.div) begin
    div_edges = dut.en ? div_edges + 1 : 0;
    if (monitor && div_edges > 2 && (dut.p < 5'd16 || dut.p > 5'd31))
      fail($sformatf("modulus %0d outside 16 to 31", dut.p));
  end

  always @(posedge dut.ref_clk) begin
    if (monitor && locked && cal_fail)
      fail("locked and cal_fail together");
    if (!rst_n && (!dut.hold || dut.cp_en || dut.en))
      fail("hold low, cp_en or en high in reset");
  end

  // SEARCHES
  real   t_search_start = 0.0;
  int    searches = 0;
  real   residual_worst = 0.0;
  bit    judge_residual = 1'b0;
  real   search_worst_us = 0.0;
  real   last_residual = 0.0;
  int    last_band = 0;
  logic  cp_en_last = 1'b0, en_last = 1'b0;

  always @(posedge dut.ref_clk) begin
    real f_band, step, residual;
    if (dut.en && !en_last) t_search_start = now_us();
    if (!dut.cp_en && cp_en_last) t_search_start = now_us();
    if (dut.cp_en && !cp_en_last && monitor) begin
      f_band = drifted(int'(dut.band), hold_v);
      residual = f_band - target_hz;
      step = residual > 0.0 ? band_step(int'(dut.band) - (dut.band > 0 ? 1 : 0), hold_v)
                            : band_step(int'(dut.band), hold_v);
      last_residual = residual / step;
      last_band = int'(dut.band);
      searches++;
      if (judge_residual && magnitude(last_residual) > residual_worst) residual_worst = magnitude(last_residual);
      if (judge_residual && now_us() - t_search_start > search_worst_us) search_worst_us = now_us() - t_search_start;
      $display("search corner=%s case=%s band=%0d residual_steps=%.3f residual_mhz=%.3f search_us=%.2f judged=%0d",
               corner, case_name, dut.band, last_residual, residual / 2e6, now_us() - t_search_start,
               judge_residual);
      if (judge_residual && magnitude(last_residual) > RESIDUAL_LIMIT)
        fail($sformatf("band %0d leaves %.3f band steps", last_band, last_residual));
    end
    cp_en_last = dut.cp_en;
    en_last = dut.en;
  end

  // CASE STEPS
  // +case=NAME runs one case alone
  function automatic bit wanted(string name);
    string only;
    return !$value$plusargs("case=%s", only) || only == name;
  endfunction

  task automatic set_channel(input int nint, input int frac);
    target_hz = channel_osc_hz(nint, frac);
    write_reg(4'd1, {7'd0, nint[4:0], frac[19:0]});
  endtask

  task automatic start_case(input string name, input real temperature);
    case_name = name;
    case_failures = 0;
    monitor = 1'b0;
    rst_n = 1'b0;
    discharge = 1'b1;
    shift = 0.0;
    temp = temperature;
    cycles(20);
    discharge = 1'b0;
    rst_n = 1'b1;
    cycles(4);
    lol_events = 0;
    slips_pumped = 0;
    vtune_top = 0.0;
    judge_residual = 1'b1;
    monitor = 1'b1;
  endtask

  task automatic power_up(input int nint, input int frac, input logic override_band = 1'b0,
                          input int band_code = 0);
    set_channel(nint, frac);
    if (override_band) write_reg(4'd3, band_code);
    write_reg(4'd0, override_band ? 32'd3 : 32'd1);
  endtask

  task automatic wait_lock(input real limit_us, output bit ok);
    real t_end;
    t_end = now_us() + limit_us;
    while (!locked && !cal_fail && now_us() < t_end) cycles(1);
    ok = locked;
    t_lock_rise = now_us();
    if (!ok) fail($sformatf("no lock within %.0f us (cal_fail %0d)", limit_us, cal_fail));
  endtask

  // The oscillator's phase over 4096 reference cycles gives its mean frequency.
  task automatic check_frequency();
    real phase0, f;
    cycles(1);
    phase0 = dut.phase;
    cycles(4096);
    f = (dut.phase - phase0) * fref_hz / 4096.0;
    if (magnitude(f - target_hz) / 2.0 > FREQ_TOLERANCE_HZ)
      fail($sformatf("LO at %.6f MHz against %.6f MHz", f / 2e6, target_hz / 2e6));
  endtask

  // The LO moves by the drift from 27 C to each end of the range, and the band must leave room
  // inside the window on the side that the loop then needs.
  task automatic check_range();
    real up_hz, down_hz, hot_hz, cold_hz, scale, need_up, need_down;
    scale = 1.0 + osc_tc_per_k * (27.0 - temp_c);
    up_hz = osc_freq(last_band, window_hi) * scale - target_hz;
    down_hz = target_hz - osc_freq(last_band, window_lo) * scale;
    hot_hz = osc_tc_per_k * (85.0 - 27.0) * target_hz;
    cold_hz = osc_tc_per_k * (-40.0 - 27.0) * target_hz;
    need_up = -(hot_hz < cold_hz ? hot_hz : cold_hz);
    need_down = hot_hz > cold_hz ? hot_hz : cold_hz;
    $display("range corner=%s band=%0d up_mhz=%.2f down_mhz=%.2f drift_hot_mhz=%.2f drift_cold_mhz=%.2f",
             corner, last_band, up_hz / 2e6, down_hz / 2e6, hot_hz / 2e6, cold_hz / 2e6);
    if (up_hz < need_up || down_hz < need_down)
      fail("the chosen band leaves less range than the drift from 27 C to a temperature end");
  endtask

  task automatic end_case();
    $display("case corner=%s case=%s failures=%0d lol_events=%0d slips_pumped=%0d", corner, case_name,
             case_failures, lol_events, slips_pumped);
    write_reg(4'd0, 32'd0);
    monitor = 1'b0;
  endtask

  task automatic case_channel(input string name, input real osc_hz);
    bit ok;
    start_case(name, temp_c);
    power_up(23, frac_for(osc_hz));
    wait_lock(LOCK_DEADLINE_US, ok);
    if (ok) check_frequency();
    end_case();
  endtask

  // A shift that leaves the railed loop short of the channel by 3 MHz at the LO
  function automatic real rail_shift(int band, bit top);
    real f_rail;
    f_rail = osc_freq(band, top ? clamp_hi : clamp_lo) * (1.0 + osc_tc_per_k * (temp - temp_c));
    return top ? (target_hz - 6e6) / f_rail - 1.0 : (target_hz + 6e6) / f_rail - 1.0;
  endfunction

  // A shift that puts the channel 40 mV inside the window on the band steps codes toward the edge, so the
  // loop on its own band ends past the edge; one band step recovers it when steps is 1, and a new search
  // must when steps is 2
  function automatic real edge_shift(int band, bit top, int steps = 1);
    int next;
    real v;
    next = top ? band + steps : band - steps;
    v = top ? window_hi - 0.04 : window_lo + 0.04;
    return target_hz / (osc_freq(next, v) * (1.0 + osc_tc_per_k * (temp - temp_c))) - 1.0;
  endfunction

  task automatic case_rail(input string name, input real osc_hz, input bit top, input int steps = 1);
    bit ok;
    start_case(name, temp_c);
    power_up(23, frac_for(osc_hz));
    wait_lock(LOCK_DEADLINE_US, ok);
    if (ok) begin
      shift = edge_shift(last_band, top, steps);
      wait_lock_loss(50.0);
      cycles(4);
      if (!lol) fail("lol not set after a loss of lock");
      wait_lock(LOCK_DEADLINE_US, ok);
      if (ok) check_frequency();
    end
    end_case();
  endtask

  task automatic wait_lock_loss(input real limit_us);
    real t_end;
    t_end = now_us() + limit_us;
    while (locked && now_us() < t_end) cycles(1);
    if (locked) fail($sformatf("locked still high %.0f us after the loop was disturbed", limit_us));
  endtask

  // With the band forced, the loop stays railed 3 MHz short and must never read locked.
  task automatic case_railed_override(input string name, input real osc_hz);
    int band;
    start_case(name, temp_c);
    judge_residual = 1'b0;
    band = nearest_band(osc_hz);
    target_hz = channel_osc_hz(23, frac_for(osc_hz));
    shift = rail_shift(band, 1'b1);
    power_up(23, frac_for(osc_hz), 1'b1, band);
    repeat (20) begin
      cycles(1040);
      if (locked) begin
        fail("locked while railed 3 MHz short");
        break;
      end
    end
    $display("railed corner=%s band=%0d slips=%0d vtune_top_v=%.3f", corner, band, slips_pumped, vtune_top);
    if (slips_pumped == 0) fail("the railed loop never slipped, so the case did not test what it should");
    end_case();
  endtask

  task automatic slip_now();
    kick = 1.5;
    kick_count++;
  endtask

  task automatic case_slip(input string name, input real osc_hz);
    bit ok;
    start_case(name, temp_c);
    power_up(23, frac_for(osc_hz));
    wait_lock(LOCK_DEADLINE_US, ok);
    if (ok) begin
      cycles(1000);
      slip_now();
      wait_lock_loss(2.0);
      cycles(4);
      if (!lol) fail("lol not set after a slip");
      wait_lock(LOCK_DEADLINE_US, ok);
      if (ok) check_frequency();
    end
    end_case();
  endtask

  task automatic case_two_losses(input string name, input real osc_hz);
    bit ok;
    real t_first;
    start_case(name, temp_c);
    power_up(23, frac_for(osc_hz));
    wait_lock(LOCK_DEADLINE_US, ok);
    if (ok) begin
      slip_now();
      t_first = now_us();
      wait_lock_loss(2.0);
      wait_lock(LOCK_DEADLINE_US, ok);
      while (now_us() < t_first + 1000.0) cycles(64);
      slip_now();
      wait_lock_loss(2.0);
      wait_lock(LOCK_DEADLINE_US, ok);
      if (cal_fail) fail("cal_fail after two losses of lock 1 ms apart");
      if (ok) check_frequency();
    end
    end_case();
  endtask

  // Lock at 27 C, then ramp to one end of the temperature range over 1 ms.
  task automatic case_drift(input string name, input real osc_hz, input real end_c);
    bit ok;
    real t0, rate;
    start_case(name, 27.0);
    power_up(23, frac_for(osc_hz));
    wait_lock(LOCK_DEADLINE_US, ok);
    if (ok) begin
      check_range();
      rate = (end_c - 27.0) / 1000.0;
      $display("drift corner=%s case=%s from_c=27 to_c=%.0f rate_k_per_ms=%.1f", corner, name, end_c, rate * 1000.0);
      t0 = now_us();
      while (now_us() < t0 + 1000.0) begin
        cycles(16);
        temp = 27.0 + rate * (now_us() - t0);
      end
      temp = end_c;
      if (!locked) wait_lock(LOCK_DEADLINE_US, ok);
      if (ok) check_frequency();
      if (lol_events > 0) fail($sformatf("%0d losses of lock during the ramp", lol_events));
    end
    end_case();
  endtask

  task automatic case_hops(input string name, input real osc_first_hz, input int hops, input real step_hz);
    bit ok;
    start_case(name, temp_c);
    power_up(23, frac_for(osc_first_hz));
    wait_lock(LOCK_DEADLINE_US, ok);
    for (int k = 1; k <= hops && ok; k++) begin
      set_channel(23, frac_for(osc_first_hz + k * step_hz));
      cycles(32);
      if (locked) fail("locked still high 32 cycles after a CHAN write");
      if (dut.cp_en) fail("pump still enabled 32 cycles after a CHAN write");
      wait_lock(LOCK_DEADLINE_US, ok);
      if (ok) check_frequency();
    end
    end_case();
  endtask

  task automatic expect_chan_error(input int nint, input int frac, input string what);
    logic [31:0] status, word_before, word_after;
    read_reg(4'd1, word_before);
    write_reg(4'd1, {7'd0, nint[4:0], frac[19:0]});
    cycles(64);
    read_reg(4'd1, word_after);
    if (word_after != word_before) fail({"CHAN changed by the refused write of ", what});
    read_reg(4'd4, status);
    if (!status[3]) fail({"chan_error not set for ", what});
    if (!locked) fail({"lock lost after the refused write of ", what});
    check_frequency();
    write_reg(4'd4, 32'h8);
    read_reg(4'd4, status);
    if (status[3]) fail("chan_error not cleared by writing 1");
  endtask

  task automatic case_bad_channels(input string name, input real osc_hz);
    bit ok;
    start_case(name, temp_c);
    power_up(23, frac_for(osc_hz));
    wait_lock(LOCK_DEADLINE_US, ok);
    if (ok) begin
      expect_chan_error(23, frac_for(2.0 * 2399.0e6), "2399 MHz");
      expect_chan_error(23, frac_for(2.0 * 2490.0e6), "2490 MHz");
      expect_chan_error(30, 0, "nint 30 (modulus above 31)");
      expect_chan_error(14, 0, "nint 14 (modulus below 16)");
    end
    end_case();
  endtask

  task automatic case_unreachable(input string name, input real osc_hz, input real offset);
    real t_end;
    start_case(name, temp_c);
    judge_residual = 1'b0;
    shift = offset;
    power_up(23, frac_for(osc_hz));
    t_end = now_us() + 400.0;
    while (!cal_fail && now_us() < t_end) begin
      cycles(1);
      if (locked) begin
        fail("locked on a channel out of reach");
        break;
      end
    end
    if (!cal_fail) fail("cal_fail not set within 400 us");
    cycles(2000);
    if (locked) fail("locked after cal_fail");
    end_case();
  endtask

  // SKEW WRITES WHILE LOCKED
  // The receiver's image-rejection calibration writes SKEW with the loop locked, and every write
  // moves the oscillator by the trim's pull. Lock must hold through each write, and vtune must
  // settle where the table's pull puts it, so the case shows that the oscillator saw the code.
  function automatic real pulled(int band, real v, int code);
    return trimmed(osc_freq(band, v), code) * (1.0 + osc_tc_per_k * (temp - temp_c)) * (1.0 + shift);
  endfunction

  task automatic mean_vtune(input int count, output real mean, inout real lead_low, inout real lead_high);
    real sum;
    sum = 0.0;
    repeat (count) begin
      cycles(1);
      sum += dut.average;
      if (dut.lead_s < lead_low) lead_low = dut.lead_s;
      if (dut.lead_s > lead_high) lead_high = dut.lead_s;
    end
    mean = sum / count;
  endtask

  task automatic case_skew(input string name, input real osc_hz);
    int codes [8] = '{0, 8, 16, 24, 31, 0, 31, 0};
    logic [31:0] word;
    bit ok;
    int band, old_code, dropped, slips_before, losses_before;
    real v_before, v_after, v_expected, slope, pull_hz, lead_low, lead_high;
    start_case(name, temp_c);
    power_up(23, frac_for(osc_hz));
    wait_lock(LOCK_DEADLINE_US, ok);
    if (ok) begin
      band = int'(dut.band);
      old_code = int'(dut.trim);
      slips_before = slips_pumped;
      losses_before = lol_events;
      lead_low = 1.0;
      lead_high = -1.0;
      mean_vtune(SKEW_MEAN_CYCLES, v_before, lead_low, lead_high);
      foreach (codes[k]) begin
        pull_hz = pulled(band, v_before, codes[k]) - pulled(band, v_before, old_code);
        slope = (pulled(band, v_before + 0.01, codes[k]) - pulled(band, v_before - 0.01, codes[k])) / 0.02;
        v_expected = v_before - pull_hz / slope;
        write_reg(4'd2, codes[k]);
        read_reg(4'd2, word);
        if (word[4:0] != codes[k][4:0]) fail($sformatf("SKEW reads %0d after a write of %0d", word[4:0], codes[k]));
        lead_low = 1.0;
        lead_high = -1.0;
        dropped = 0;
        repeat (SKEW_CYCLES - SKEW_MEAN_CYCLES) begin
          cycles(1);
          if (!locked) dropped++;
          if (dut.lead_s < lead_low) lead_low = dut.lead_s;
          if (dut.lead_s > lead_high) lead_high = dut.lead_s;
        end
        mean_vtune(SKEW_MEAN_CYCLES, v_after, lead_low, lead_high);
        if (!locked) dropped++;
        $display("skew corner=%s case=%s code=%0d from=%0d pull_mhz=%.3f vtune_mv=%.2f expected_mv=%.2f lead_low_ns=%.3f lead_high_ns=%.3f unlocked_cycles=%0d",
                 corner, name, codes[k], old_code, pull_hz / 1e6, (v_after - v_before) * 1e3,
                 (v_expected - v_before) * 1e3, lead_low * 1e9, lead_high * 1e9, dropped);
        if (dropped > 0) fail($sformatf("locked low in %0d cycles after a SKEW write of %0d", dropped, codes[k]));
        if (magnitude(v_after - v_expected) > SKEW_TOLERANCE * magnitude(v_expected - v_before) + 1e-3)
          fail($sformatf("vtune moved %.2f mV after SKEW %0d to %0d, the table's pull needs %.2f mV",
                         (v_after - v_before) * 1e3, old_code, codes[k], (v_expected - v_before) * 1e3));
        v_before = v_after;
        old_code = codes[k];
      end
      if (lol_events > losses_before)
        fail($sformatf("%0d losses of lock during the SKEW writes", lol_events - losses_before));
      if (slips_pumped > slips_before)
        fail($sformatf("%0d slips during the SKEW writes", slips_pumped - slips_before));
      if (lol) fail("lol set during the SKEW writes");
      check_frequency();
    end
    end_case();
  endtask

  // LOCK TIME ALONE
  task automatic run_lock_time();
    bit ok;
    real t_enable;
    start_case("lock_time", temp_c);
    set_channel(23, frac_for(2.0 * 2440.3e6));
    t_enable = now_us();
    write_reg(4'd0, 32'd1);
    wait_lock(LOCK_DEADLINE_US, ok);
    $display("lock_time_us = %.3f", ok ? t_lock_rise - t_enable : -1.0);
    end_case();
  endtask

  // TRACE
  initial begin
    real period_us;
    if ($value$plusargs("trace_us=%f", period_us))
      forever begin
        #(period_us * 1e3);
        $display("trace t_us=%.2f en=%0d hold=%0d cp_en=%0d band=%0d p=%0d vtune=%.4f osc_mhz=%.3f target_mhz=%.3f lead_ns=%.3f slips=%0d locked=%0d cal_fail=%0d",
                 now_us(), dut.en, dut.hold, dut.cp_en, dut.band, dut.p, dut.average, dut.freq_hz / 1e6,
                 target_hz / 1e6, dut.lead_s * 1e9, dut.pfd_cp.slips, locked, cal_fail);
      end
  end

  // MAIN
  initial begin
    string path;
    string only;
    int b_mid, b_low;
    real f_mid, f, step;
    if (!$value$plusargs("params=%s", path)) begin
      $display("no +params=FILE");
      $finish;
    end
    void'($value$plusargs("corner=%s", corner));
    load(path);
    if (load_errors != 0) begin
      $display("failures = %0d", load_errors);
      $finish;
    end
    go = 1'b1;
    cycles(10);

    if ($value$plusargs("only=%s", only) && only == "lock_time") begin
      run_lock_time();
      $display("failures = %0d", failures);
      $finish;
    end

    f_mid = 2.0 * 2441.75e6;

    // Channels at the band edges and mid-band
    if (wanted("chan_2400.0")) case_channel("chan_2400.0", 2.0 * 2400.0e6);
    if (wanted("chan_2441.75")) case_channel("chan_2441.75", f_mid);
    if (wanted("chan_2483.5")) case_channel("chan_2483.5", 2.0 * 2483.5e6);

    // Channels a fraction of a band step from a band, above a mid band and below a band ending in 11
    b_mid = nearest_band(f_mid);
    b_low = b_mid | 3;
    if (drifted(b_low, hold_v) > 2.0 * 2483.5e6 - 5e6) b_low = b_low - 4;
    // Each runs three times, and every run draws new probe phases.
    for (int k = 0; k < 9; k++) begin
      real fraction;
      string name;
      fraction = k % 3 == 0 ? 0.2 : k % 3 == 1 ? 0.3 : 0.45;
      f = drifted(b_mid, hold_v) + fraction * band_step(b_mid, hold_v);
      name = $sformatf("above_band%0d_%.2f_run%0d", b_mid, fraction, k / 3 + 1);
      if (wanted(name)) case_channel(name, f);
      f = drifted(b_low, hold_v) - fraction * band_step(b_low - 1, hold_v);
      name = $sformatf("below_band%0d_%.2f_run%0d", b_low, fraction, k / 3 + 1);
      if (wanted(name)) case_channel(name, f);
    end

    // Loss of lock at each rail, and a loop railed short that must not read locked
    if (wanted("rail_top")) case_rail("rail_top", f_mid, 1'b1);
    if (wanted("rail_bottom")) case_rail("rail_bottom", f_mid, 1'b0);
    if (wanted("rail_top_two_bands")) case_rail("rail_top_two_bands", f_mid, 1'b1, 2);
    if (wanted("rail_bottom_two_bands")) case_rail("rail_bottom_two_bands", f_mid, 1'b0, 2);
    if (wanted("railed_3mhz_short")) case_railed_override("railed_3mhz_short", f_mid);

    // Slips
    if (wanted("slip_after_lock")) case_slip("slip_after_lock", f_mid);
    if (wanted("two_losses_1ms")) case_two_losses("two_losses_1ms", f_mid);

    // Temperature drift from 27 C
    if (wanted("drift_to_85c")) case_drift("drift_to_85c", f_mid, 85.0);
    if (wanted("drift_to_minus40c")) case_drift("drift_to_minus40c", f_mid, -40.0);

    // Register writes
    if (wanted("hops_up_10mhz")) case_hops("hops_up_10mhz", 2.0 * 2420.0e6, 4, 2.0 * 10e6);
    if (wanted("hops_down_10mhz")) case_hops("hops_down_10mhz", 2.0 * 2470.0e6, 3, -2.0 * 10e6);
    if (wanted("chan_out_of_range")) case_bad_channels("chan_out_of_range", f_mid);
    if (wanted("skew_writes_locked")) case_skew("skew_writes_locked", f_mid);

    // Calibration that cannot succeed
    if (wanted("unreachable_high")) case_unreachable("unreachable_high", f_mid, 0.15);
    if (wanted("unreachable_low")) case_unreachable("unreachable_low", f_mid, -0.15);

    $display("summary corner=%s searches=%0d residual_worst_steps=%.3f search_worst_us=%.2f",
             corner, searches, residual_worst, search_worst_us);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
