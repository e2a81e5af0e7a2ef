// Pixel mask control
module pixel_ctrl (
    input  logic sclk,
    input  logic rst_n,
    input  logic sdi,
    input  logic update,
    input  logic gate,
    output logic sdo,
    output logic mask,
    output logic gate_seq
);

    logic chain;

    // shift on SCLK, or hold the chain while the mask loads
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            chain <= 1'b0;
            mask  <= 1'b0;
        end else if (update) begin
            mask <= chain;
        end else begin
            chain <= sdi;
        end
    end

    assign sdo = chain;

    // a set mask holds the pixel as GATE does
    assign gate_seq = gate | mask;

endmodule
