// Pixel control reset test
`timescale 1ns / 1ps

module pixel_ctrl_reset_tb;

    localparam int PIXELS = 4;
    localparam int RANDOM_CYCLES = 200;
    localparam int REPORTED = 10;

    // every input unknown at power-up but the gates
    logic sclk = 1'bx;
    logic rst_n = 1'bx;
    logic sdi = 1'bx;
    logic update = 1'bx;
    logic [PIXELS-1:0] gate = '0;
    logic [PIXELS-1:0] sdo, mask, gate_seq;

    int samples = 0;
    int unknown_outputs = 0;
    int wrong_values = 0;
    int seed = 1;

    pixel_chain #(.PIXELS(PIXELS)) chain (
        .sclk    (sclk),
        .rst_n   (rst_n),
        .sdi     (sdi),
        .update  (update),
        .gate    (gate),
        .sdo     (sdo),
        .mask    (mask),
        .gate_seq(gate_seq)
    );

    // count each unknown output bit
    task automatic sample(input string where);
        logic [3*PIXELS-1:0] outputs;
        outputs = {sdo, mask, gate_seq};
        samples++;
        for (int i = 0; i < 3 * PIXELS; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknown_outputs++;
                if (unknown_outputs <= REPORTED)
                    $display("pixel_ctrl_reset_tb: FAIL at %0t: %s: sdo %b mask %b gate_seq %b", $realtime,
                             where, sdo, mask, gate_seq);
            end
        end
    endtask

    // a reset leaves the chain clear and every pixel unmasked
    task automatic expect_cleared(input string where);
        sample(where);
        if (sdo !== '0 || mask !== '0 || gate_seq !== gate) begin
            wrong_values++;
            $display("pixel_ctrl_reset_tb: FAIL at %0t: %s: sdo %b mask %b gate_seq %b, gate %b", $realtime,
                     where, sdo, mask, gate_seq, gate);
        end
    endtask

    task automatic clock;
        #4 sclk = 1'b1;
        #5 sclk = 1'b0;
        #1;
    endtask

    // Shift unknown data into every flop and load it, so that the next reset starts from an unknown
    // state as at power-up.
    task automatic fill_unknown;
        rst_n = 1'b1;
        sclk = 1'b0;
        sdi = 1'bx;
        update = 1'b0;
        repeat (PIXELS) clock();
        update = 1'b1;
        clock();
        update = 1'bx;
        clock();
    endtask

    // known random inputs after a reset, sampled on both clock phases
    task automatic run_random(input int cycles);
        for (int i = 0; i < cycles; i++) begin
            sdi = $random(seed);
            update = ($random(seed) & 3) == 0;
            gate = $random(seed);
            #4 sample("random inputs");
            sclk = 1'b1;
            #1 sample("rising SCLK");
            #4 sclk = 1'b0;
            #1 sample("falling SCLK");
        end
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        $timeformat(-9, 1, " ns", 0);

        // power-up: every flop and clock unknown, reset asserted after 3 ns
        $display("pixel_ctrl_reset_tb: power-up with every flop unknown");
        #3 rst_n = 1'b0;
        #1 expect_cleared("power-up reset");

        // clock and data toggling, still unknown, while reset is held
        for (int i = 0; i < 4; i++) begin
            sclk = i[0];
            sdi = 1'bx;
            update = 1'bx;
            #5 expect_cleared("reset held with unknown inputs");
        end

        // release with known inputs
        sclk = 1'b0;
        sdi = 1'b0;
        update = 1'b0;
        gate = 4'b0101;
        #2 rst_n = 1'b1;
        #3 expect_cleared("reset released");
        run_random(RANDOM_CYCLES);

        // unknown state loaded in every flop, then a reset between clock edges
        $display("pixel_ctrl_reset_tb: reset from an unknown state");
        for (int pass = 0; pass < 3; pass++) begin
            fill_unknown();
            if ((^{sdo, mask}) !== 1'bx)
                $fatal(1, "pixel_ctrl_reset_tb: the flops are known before the reset");
            gate = $random(seed);
            #2 rst_n = 1'b0;
            #1 expect_cleared("reset from an unknown state");
            sdi = 1'b0;
            update = 1'b0;
            #2 rst_n = 1'b1;
            #2 expect_cleared("reset released");
            run_random(RANDOM_CYCLES);
        end

        $display("pixel_ctrl_reset_tb: samples = %0d", samples);
        $display("pixel_ctrl_reset_tb: unknown_outputs = %0d", unknown_outputs);
        $display("pixel_ctrl_reset_tb: wrong_values = %0d", wrong_values);
        $display("pixel_ctrl_reset_tb: finished");
        $finish;
    end

endmodule
