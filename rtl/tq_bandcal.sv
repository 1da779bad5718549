// Binary band search on the count difference with vtune held.
module tq_bandcal #(
  parameter int SETTLE_CYCLES = 5,     // output register, bias settling and the two-flop count
  parameter int PROBE_LIMIT   = 1024,  // no decision by then means within 0.2%
  parameter int TIMING_LIMIT  = 2047,  // a timed probe may run past PROBE_LIMIT to its third change
  parameter int EDGE_TIME_MIN = 500    // shorter timing at band 0 or 31 means off target
) (
  input  logic       refclk,
  input  logic       rst_n,
  input  logic [7:0] count_diff,
  input  logic       search,      // level, held high by the sequencer for a whole search
  input  logic       step_up,
  input  logic       step_down,
  output logic [4:0] band,
  output logic       done,        // the search has ended, held while search stays high
  output logic       off_target   // valid with done
);

  typedef enum logic [2:0] {
    IDLE, SETTLE, PROBE, DECIDE, CHOOSE, FINISHED
  } cal_state_t;

  cal_state_t state;

  // SEARCH STATE
  logic [4:0]  result;         // code kept so far, also the last kept band
  logic [2:0]  bit_index;
  logic        final_pair;     // re-probing one band of the bracketing pair
  logic        reprobe_low;
  logic [10:0] kept_time, rejected_time;
  logic        kept_timed, rejected_timed, kept_slow;

  // PROBE STATE
  logic [7:0]  baseline;
  logic [10:0] cycles, first_up, first_down;
  logic        seen_up, seen_down, decided, slow, timed;
  logic [3:0]  settle;

  // PROBE ARITHMETIC
  logic [7:0]  offset, magnitude;
  logic [10:0] cycles_next, first_up_next, first_down_next, elapsed;
  logic        up, down, decided_next, slow_next;
  logic [10:0] rival_time;
  logic        outlasted, end_decided, end_limit, in_range;

  assign offset          = count_diff - baseline;
  assign magnitude       = offset[7] ? -offset : offset;
  assign cycles_next     = cycles + 1'b1;
  assign up              = !offset[7] && offset != '0;
  assign down            = offset[7];
  assign first_up_next   = (seen_up || !up) ? first_up : cycles_next;
  assign first_down_next = (seen_down || !down) ? first_down : cycles_next;
  assign decided_next    = decided || (magnitude >= 8'd2);
  assign slow_next       = decided ? slow : offset[7];
  assign elapsed         = cycles_next - (slow_next ? first_down_next : first_up_next);
  assign rival_time      = reprobe_low ? rejected_time : kept_time;
  assign outlasted       = final_pair && elapsed > rival_time && band != 5'd0;
  assign end_decided     = decided_next && (!timed || magnitude >= 8'd3 || outlasted);
  assign end_limit       = (!decided_next && cycles_next == PROBE_LIMIT[10:0])
                        || cycles_next == TIMING_LIMIT[10:0];
  assign in_range        = !decided_next;

  // Timing of the last probe, kept for DECIDE
  logic [10:0] probe_time;
  logic        probe_in_range;

  // NEXT TRIAL
  logic [4:0] kept_code, next_trial;
  logic [2:0] next_index;

  assign kept_code  = slow ? band : result;
  assign next_index = bit_index - 1'b1;
  assign next_trial = kept_code | (5'd1 << next_index);

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      band           <= 5'd16;
      done           <= 1'b0;
      off_target     <= 1'b0;
      result         <= '0;
      bit_index      <= 3'd4;
      final_pair     <= 1'b0;
      reprobe_low    <= 1'b0;
      kept_time      <= '0;
      rejected_time  <= '0;
      kept_timed     <= 1'b0;
      rejected_timed <= 1'b0;
      kept_slow      <= 1'b0;
      baseline       <= '0;
      cycles         <= '0;
      first_up       <= '0;
      first_down     <= '0;
      seen_up        <= 1'b0;
      seen_down      <= 1'b0;
      decided        <= 1'b0;
      slow           <= 1'b0;
      timed          <= 1'b0;
      settle         <= '0;
      probe_time     <= '0;
      probe_in_range <= 1'b0;
    end else if (!search) begin
      state <= IDLE;
      done  <= 1'b0;
      if (step_up && band != 5'd31)
        band <= band + 1'b1;
      else if (step_down && band != 5'd0)
        band <= band - 1'b1;
    end else begin
      case (state)

        // START AT THE MSB
        IDLE: begin
          result         <= '0;
          bit_index      <= 3'd4;
          final_pair     <= 1'b0;
          kept_timed     <= 1'b0;
          rejected_timed <= 1'b0;
          kept_slow      <= 1'b0;
          off_target     <= 1'b0;
          band           <= 5'd16;
          timed          <= 1'b0;
          settle         <= '0;
          state          <= SETTLE;
        end

        // WAIT AFTER A BAND CHANGE
        SETTLE: begin
          settle <= settle + 1'b1;
          if (settle == SETTLE_CYCLES[3:0] - 1'b1) begin
            baseline     <= count_diff;
            cycles       <= '0;
            first_up     <= '0;
            first_down   <= '0;
            seen_up      <= 1'b0;
            seen_down    <= 1'b0;
            decided      <= 1'b0;
            slow         <= 1'b0;
            state        <= PROBE;
          end
        end

        // COUNT UNTIL A DECISION
        // The first change of the count difference falls anywhere in the
        // first 1/e cycles, but the first to the third change is 2/e. The
        // first change is timed in each direction, because the MASH can flick
        // the difference to the wrong side when a probe starts on a count edge.
        PROBE: begin
          cycles     <= cycles_next;
          seen_up    <= seen_up || up;
          seen_down  <= seen_down || down;
          first_up   <= first_up_next;
          first_down <= first_down_next;
          decided    <= decided_next;
          slow       <= slow_next;
          if (end_decided || end_limit) begin
            probe_time     <= end_decided && !timed ? '0 : elapsed;
            probe_in_range <= in_range;
            state          <= DECIDE;
          end
        end

        // SUCCESSIVE APPROXIMATION
        // A slow band keeps its bit, a fast one clears it.
        DECIDE: begin
          if (probe_in_range) begin
            done  <= 1'b1;
            state <= FINISHED;
          end else if (final_pair) begin
            if (reprobe_low) begin
              kept_time  <= probe_time;
              kept_timed <= 1'b1;
              kept_slow  <= slow;
            end else begin
              rejected_time  <= probe_time;
              rejected_timed <= 1'b1;
            end
            state <= CHOOSE;
          end else begin
            if (slow) begin
              result     <= band;
              kept_time  <= probe_time;
              kept_timed <= timed;
              kept_slow  <= 1'b1;
            end else begin
              rejected_time  <= probe_time;
              rejected_timed <= timed;
            end
            if (bit_index == 3'd0) begin
              state <= CHOOSE;
            end else begin
              bit_index <= next_index;
              band      <= next_trial;
              timed     <= (next_index <= 3'd1);
              settle    <= '0;
              state     <= SETTLE;
            end
          end
        end

        // LAST KEPT AGAINST LAST REJECTED
        // The last kept band is always result and the last rejected is
        // result + 1. Whichever was probed before the last two bits carries
        // no timing, so it is probed once more, and that probe stops as soon
        // as it has outlasted the other band. Band 0 runs to its third change
        // because its timing also decides whether the target is out of reach.
        CHOOSE: begin
          if (result == 5'd31) begin
            band       <= 5'd31;
            off_target <= kept_time < EDGE_TIME_MIN[10:0];
            done       <= 1'b1;
            state      <= FINISHED;
          end else if (!kept_timed) begin
            band        <= result;
            final_pair  <= 1'b1;
            reprobe_low <= 1'b1;
            timed       <= 1'b1;
            settle      <= '0;
            state       <= SETTLE;
          end else if (!rejected_timed) begin
            band        <= result + 1'b1;
            final_pair  <= 1'b1;
            reprobe_low <= 1'b0;
            timed       <= 1'b1;
            settle      <= '0;
            state       <= SETTLE;
          end else begin
            if (kept_time >= rejected_time) begin
              band       <= result;
              off_target <= result == 5'd0 && !kept_slow && kept_time < EDGE_TIME_MIN[10:0];
            end else begin
              band <= result + 1'b1;
            end
            done  <= 1'b1;
            state <= FINISHED;
          end
        end

        FINISHED: begin
          if (step_up && band != 5'd31)
            band <= band + 1'b1;
          else if (step_down && band != 5'd0)
            band <= band - 1'b1;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
