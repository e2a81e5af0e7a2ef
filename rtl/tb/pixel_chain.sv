// Pixel control chain for the testbenches
`timescale 1ns / 1ps

module pixel_chain #(
    parameter int PIXELS = 4
) (
    input  logic              sclk,
    input  logic              rst_n,
    input  logic              sdi,
    input  logic              update,
    input  logic [PIXELS-1:0] gate,
    output logic [PIXELS-1:0] sdo,
    output logic [PIXELS-1:0] mask,
    output logic [PIXELS-1:0] gate_seq
);

    logic [PIXELS:0] link;

    // pixels in one chain, as in a column
    assign link[0] = sdi;
    assign sdo = link[PIXELS:1];

    genvar i;
    for (i = 0; i < PIXELS; i++) begin : pixel
        pixel_ctrl dut (
            .sclk    (sclk),
            .rst_n   (rst_n),
            .sdi     (link[i]),
            .update  (update),
            .gate    (gate[i]),
            .sdo     (link[i+1]),
            .mask    (mask[i]),
            .gate_seq(gate_seq[i])
        );
    end

endmodule
