// Behavioural multi-modulus divider with the MASH inside, for the development loop.
`timescale 1ps/1ps
module mmd_behav (
    input  wire [1:0] pins_in,   // {i_clk, rst_n}
    output wire [0:0] pins_out   // div
);
    wire        clk   = pins_in[1];
    wire        rst_n = pins_in[0];
    wire [3:0]  p;
    logic [4:0] count = 5'd0;
    logic [4:0] modulus = 5'd23;
    logic       div;

    // Icarus runs one simulation a process, so the MASH shares this one
    tq_mash_cosim mash (.pins_in({div, rst_n}), .pins_out(p));

    always @(posedge clk) begin
        if (count + 5'd1 >= modulus) begin
            count   <= 5'd0;
            modulus <= {1'b1, p};
        end else begin
            count <= count + 5'd1;
        end
    end

    assign div = (count < (modulus >> 1));
    assign pins_out[0] = div;
endmodule
