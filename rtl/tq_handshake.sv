// Toggle handshake that carries a word from the ref domain into the div domain.
module tq_handshake #(
  parameter int               WIDTH = 25,
  parameter logic [WIDTH-1:0] RESET = '0
) (
  input  logic             refclk,
  input  logic             ref_rst_n,
  input  logic [WIDTH-1:0] word,        // ref domain, may change at any time
  output logic             delivered,   // the div side holds word
  input  logic             div,
  input  logic             div_rst_n,
  output logic [WIDTH-1:0] div_word
);

  // REF SIDE
  // held stays still from a toggle of request until the acknowledge returns,
  // so the div side can take it as a quasi-static bus.
  logic [WIDTH-1:0] held;
  logic             request, ack_seen, idle;

  assign idle      = (request == ack_seen);
  assign delivered = idle && (held == word);

  always_ff @(posedge refclk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      held    <= RESET;
      request <= 1'b0;
    end else if (idle && held != word) begin
      held    <= word;
      request <= ~request;
    end
  end

  // DIV SIDE
  logic request_seen, ack;

  tq_sync sync_request (.clk(div), .rst_n(div_rst_n), .d(request), .q(request_seen));

  always_ff @(posedge div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      div_word <= RESET;
      ack      <= 1'b0;
    end else if (request_seen != ack) begin
      div_word <= held;
      ack      <= request_seen;
    end
  end

  tq_sync sync_ack (.clk(refclk), .rst_n(ref_rst_n), .d(ack), .q(ack_seen));

endmodule
