// Register file on the ref clock with the channel word's range check.
module tq_regs (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] pwdata,         // bits 31:25 are never stored
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,

  output logic        enable,
  output logic        band_override,
  output logic [4:0]  nint,
  output logic [19:0] frac,
  output logic        chan_written,       // a CHAN write was taken this cycle
  output logic [4:0]  trim,
  output logic [4:0]  override_band,

  input  logic [4:0]  band,
  input  logic        locked,
  input  logic        lol_event,
  input  logic        cal_fail,
  input  logic [3:0]  state,
  input  logic [3:0]  failures,
  output logic        lol
);

  localparam logic [3:0] ADDR_CTRL   = 4'd0;
  localparam logic [3:0] ADDR_CHAN   = 4'd1;
  localparam logic [3:0] ADDR_SKEW   = 4'd2;
  localparam logic [3:0] ADDR_BAND   = 4'd3;
  localparam logic [3:0] ADDR_STATUS = 4'd4;

  // Channel words nearest 2400.0 and 2483.5 MHz, as N times 2^20
  localparam logic [24:0] N_LOW  = 25'd24197908;
  localparam logic [24:0] N_HIGH = 25'd25039793;
  localparam logic [19:0] FRAC_RESET = 20'd483958;  // 2440 MHz

  // WRITE DECODE
  logic        write;
  logic [24:0] chan_word;
  logic        chan_valid;

  assign write     = psel && pwrite;
  assign chan_word = pwdata[24:0];

  // The MASH adds -3 to +4, so nint must stay within 19 to 27.
  assign chan_valid = chan_word >= N_LOW && chan_word <= N_HIGH
                   && pwdata[24:20] >= 5'd19 && pwdata[24:20] <= 5'd27;

  logic chan_error;

  always_ff @(posedge refclk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      band_override <= 1'b0;
      nint          <= 5'd23;
      frac          <= FRAC_RESET;
      chan_written  <= 1'b0;
      trim          <= 5'd16;
      override_band <= 5'd16;
      chan_error    <= 1'b0;
      lol           <= 1'b0;
    end else begin
      chan_written <= 1'b0;

      if (write && paddr == ADDR_CTRL) begin
        enable        <= pwdata[0];
        band_override <= pwdata[1];
      end

      if (write && paddr == ADDR_CHAN) begin
        if (chan_valid) begin
          nint         <= pwdata[24:20];
          frac         <= pwdata[19:0];
          chan_written <= 1'b1;
        end else begin
          chan_error <= 1'b1;
        end
      end else if (write && paddr == ADDR_STATUS && pwdata[3]) begin
        chan_error <= 1'b0;
      end

      if (write && paddr == ADDR_SKEW)
        trim <= pwdata[4:0];

      if (write && paddr == ADDR_BAND)
        override_band <= pwdata[4:0];

      // A new loss of lock wins over a clear in the same cycle
      if (lol_event)
        lol <= 1'b1;
      else if (write && paddr == ADDR_STATUS && pwdata[1])
        lol <= 1'b0;
    end
  end

  // READ
  always_comb begin
    prdata = '0;
    if (psel) begin
      case (paddr)
        ADDR_CTRL:   prdata[1:0]  = {band_override, enable};
        ADDR_CHAN:   prdata[24:0] = {nint, frac};
        ADDR_SKEW:   prdata[4:0]  = trim;
        ADDR_BAND:   prdata[4:0]  = band;
        ADDR_STATUS: prdata[11:0] = {failures, state, chan_error, cal_fail, lol, locked};
        default:     prdata = '0;
      endcase
    end
  end

endmodule
