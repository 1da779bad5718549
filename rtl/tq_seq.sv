// Start-up, search, lock and retry sequencer on the ref clock.
module tq_seq #(
  parameter int HOLD_TAU_NS   = 800,     // hold time constant at slow, 0.791 us measured, rounded up
  parameter int BIAS_CYCLES   = 16,
  parameter int LOCK_TIMEOUT  = 4096,
  parameter int CLEAN_LOCK    = 65536,   // locked this long clears the failure count
  parameter int FAILURE_LIMIT = 4
) (
  input  logic       refclk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       band_override,
  input  logic       chan_written,
  input  logic       chan_delivered,
  input  logic       search_done,
  input  logic       search_off_target,
  input  logic       lock,
  input  logic       loss,
  input  logic       vt_high,          // synchronised
  input  logic       vt_low,           // synchronised
  input  logic [4:0] band,
  output logic       en,
  output logic       hold,
  output logic       cp_en,
  output logic       search,
  output logic       step_up,
  output logic       step_down,
  output logic       judging,          // lock detector running
  output logic       armed,            // lock detector watching for a loss
  output logic       locked,
  output logic       cal_fail,
  output logic       lol_event,
  output logic [3:0] state_code,
  output logic [3:0] failures
);

  // 5.3 time constants at 104 MHz, rounded up
  localparam int HOLD_CYCLES = (HOLD_TAU_NS * 53 * 104 + 9999) / 10000;

  typedef enum logic [3:0] {
    OFF         = 4'd0,
    BIAS        = 4'd1,
    VCO_ON      = 4'd2,
    BAND_SEARCH = 4'd3,
    RELEASE     = 4'd4,
    WAIT_LOCK   = 4'd5,
    LOCKED      = 4'd6,
    FAIL        = 4'd7
  } seq_state_t;

  seq_state_t state;
  logic [16:0] timer;
  logic        timer_full;
  logic        stepped;     // this attempt started from a band step
  logic        timed_out;   // the attempt before this one ran out of time

  assign state_code = state;
  assign timer_full = (timer == 17'h1ffff);

  // OUTPUTS BY STATE
  assign search  = (state == BAND_SEARCH);
  assign judging = (state == WAIT_LOCK || state == LOCKED);
  assign armed   = (state == LOCKED);

  // The outputs that leave the logic are registered one cycle after the
  // state, so a change between two state codes never glitches them.
  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      en       <= 1'b0;
      hold     <= 1'b1;
      cp_en    <= 1'b0;
      locked   <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      en       <= (state != OFF);
      hold     <= (state == OFF || state == BIAS || state == VCO_ON || state == BAND_SEARCH
                   || state == FAIL);
      cp_en    <= (state == RELEASE || state == WAIT_LOCK || state == LOCKED);
      locked   <= (state == LOCKED);
      cal_fail <= (state == FAIL);
    end
  end

  // RESTART ON A NEW CHANNEL
  // A valid CHAN write while enabled goes back to the hold wait, which also
  // waits for the word to reach the MASH before the first probe.
  logic restart;

  assign restart = enable && chan_written && state != OFF;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= OFF;
      timer     <= '0;
      failures  <= '0;
      stepped   <= 1'b0;
      timed_out <= 1'b0;
      step_up   <= 1'b0;
      step_down <= 1'b0;
      lol_event <= 1'b0;
    end else begin
      step_up   <= 1'b0;
      step_down <= 1'b0;
      lol_event <= 1'b0;
      if (!timer_full)
        timer <= timer + 1'b1;

      if (!enable) begin
        state     <= OFF;
        timer     <= '0;
        failures  <= '0;
        timed_out <= 1'b0;
      end else if (restart) begin
        state     <= VCO_ON;
        timer     <= '0;
        failures  <= '0;
        timed_out <= 1'b0;
      end else begin
        case (state)

          OFF: begin
            state <= BIAS;
            timer <= '0;
          end

          // BIAS AND OSCILLATOR START
          // The hold wait counts from BIAS and covers the oscillator's start.
          BIAS:
            if (timer == 17'(BIAS_CYCLES - 1))
              state <= VCO_ON;

          VCO_ON:
            if (timer >= 17'(HOLD_CYCLES - 1) && chan_delivered) begin
              state <= BAND_SEARCH;
              timer <= '0;
            end

          // SEARCH WITH VTUNE HELD
          BAND_SEARCH:
            if (band_override || (search_done && !search_off_target)) begin
              state   <= RELEASE;
              stepped <= 1'b0;
            end else if (search_done) begin
              state <= FAIL;
            end

          RELEASE: begin
            state <= WAIT_LOCK;
            timer <= '0;
          end

          // ACQUISITION
          // A second attempt in a row that runs out of time ends in FAIL. After
          // a band step that did not lock, the retry is a whole search, because
          // the oscillator may have moved by more than one band.
          WAIT_LOCK:
            if (lock) begin
              state     <= LOCKED;
              timer     <= '0;
              timed_out <= 1'b0;
            end else if (timer == 17'(LOCK_TIMEOUT - 1)) begin
              failures  <= failures + 1'b1;
              timer     <= '0;
              timed_out <= 1'b1;
              if (timed_out || failures >= 4'(FAILURE_LIMIT - 1))
                state <= FAIL;
              else if (stepped)
                state <= VCO_ON;
              else
                retry();
            end

          // LOCKED AND LOSS OF LOCK
          // A loss after a long clean lock starts a fresh count, so two
          // unrelated losses never add up to a failure.
          LOCKED:
            if (loss) begin
              lol_event <= 1'b1;
              timer     <= '0;
              if (timer >= 17'(CLEAN_LOCK - 1)) begin
                failures <= '0;
                retry();
              end else if (failures >= 4'(FAILURE_LIMIT - 1)) begin
                failures <= failures + 1'b1;
                state    <= FAIL;
              end else begin
                failures <= failures + 1'b1;
                retry();
              end
            end else if (timer == 17'(CLEAN_LOCK - 1)) begin
              failures <= '0;
            end

          FAIL: ;

          default: state <= OFF;
        endcase
      end
    end
  end

  // RETRY AFTER A FAILED ATTEMPT
  // At a window edge the band steps one code toward it with the pump left
  // running, otherwise the sequencer searches again.
  task automatic retry();
    if (vt_high && band != 5'd31 && !band_override) begin
      step_up <= 1'b1;
      stepped <= 1'b1;
      state   <= RELEASE;
    end else if (vt_low && band != 5'd0 && !band_override) begin
      step_down <= 1'b1;
      stepped   <= 1'b1;
      state     <= RELEASE;
    end else begin
      state <= VCO_ON;
    end
  endtask

endmodule
