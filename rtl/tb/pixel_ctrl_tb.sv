// Pixel control testbench
`timescale 1ns / 1ps

module pixel_ctrl_tb;

    localparam int PIXELS = 4;
    localparam int RANDOM_CYCLES = 20000;
    localparam int REPORTED = 10;

    logic sclk = 1'b0;
    logic rst_n = 1'bx;
    logic sdi = 1'b0;
    logic update = 1'b0;
    logic [PIXELS-1:0] gate = '0;
    logic [PIXELS-1:0] sdo, mask, gate_seq;

    // reference model
    logic [PIXELS-1:0] model_chain = '0;
    logic [PIXELS-1:0] model_mask = '0;

    int checks = 0;
    int failures = 0;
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

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORTED)
            $display("pixel_ctrl_tb: FAIL at %0t: %s", $realtime, what);
    endtask

    // compare every output with the model
    task automatic compare(input string where);
        logic [PIXELS-1:0] expected_gate;
        expected_gate = gate | model_mask;
        checks++;
        if (sdo !== model_chain || mask !== model_mask || gate_seq !== expected_gate)
            fail($sformatf("%s: sdo %b mask %b gate_seq %b, model %b %b %b", where, sdo, mask, gate_seq,
                           model_chain, model_mask, expected_gate));
    endtask

    // model of one rising SCLK
    task automatic model_clock;
        if (rst_n === 1'b1) begin
            if (update) begin
                model_mask = model_chain;
            end else begin
                model_chain = {model_chain[PIXELS-2:0], sdi};
            end
        end
    endtask

    task automatic model_reset;
        model_chain = '0;
        model_mask = '0;
    endtask

    // One SCLK period of 20 ns. Inputs change 1 ns after the falling edge, the gates once more and an
    // optional reset pulse before the rising edge, and every output is checked after each change.
    task automatic cycle(input logic data, input logic load, input logic [PIXELS-1:0] gates,
                         input logic [PIXELS-1:0] late_gates, input bit reset_pulse);
        logic [PIXELS-1:0] mask_before;
        logic load_at_edge;

        sdi = data;
        update = load;
        gate = gates;
        #1 compare("inputs");

        if (reset_pulse) begin
            #1 rst_n = 1'b0;
            model_reset();
            #1 compare("reset asserted");
            #1 rst_n = 1'b1;
            #1 compare("reset released");
        end else begin
            #4;
        end

        gate = late_gates;
        #1 compare("gate change");

        #2 sclk = 1'b1;
        mask_before = mask;
        load_at_edge = update;
        model_clock();
        #1 compare("rising SCLK");
        if (!load_at_edge && mask !== mask_before)
            fail($sformatf("mask moved from %b to %b without update", mask_before, mask));

        #10 sclk = 1'b0;
        #1 compare("falling SCLK");
    endtask

    task automatic step(input logic data, input logic load, input logic [PIXELS-1:0] gates);
        cycle(data, load, gates, gates, 0);
    endtask

    task automatic shift_word(input logic [PIXELS-1:0] word, input logic [PIXELS-1:0] gates = '0);
        for (int i = PIXELS - 1; i >= 0; i--)
            step(word[i], 1'b0, gates);
    endtask

    task automatic load_word(input logic [PIXELS-1:0] word);
        shift_word(word);
        step(1'b0, 1'b1, '0);
        if (mask !== word)
            fail($sformatf("mask %b after loading %b", mask, word));
        checks++;
    endtask

    initial begin
        void'($value$plusargs("seed=%d", seed));
        $timeformat(-9, 1, " ns", 0);
        $display("pixel_ctrl_tb: %0d pixels in one chain, seed %0d", PIXELS, seed);

        // power-up reset
        #1 rst_n = 1'b0;
        #2 compare("power-up reset");
        #2 rst_n = 1'b1;
        #5 compare("reset released");
        if (mask !== '0 || gate_seq !== '0)
            fail("pixel masked or gated after reset");

        // load a word and clear it
        $display("pixel_ctrl_tb: directed loads");
        load_word(4'b1011);
        load_word(4'b0100);
        load_word(4'b0000);
        load_word(4'b1111);

        // shift walking ones with no update while the mask holds 1111, then while it holds 0000
        $display("pixel_ctrl_tb: directed shifts without update");
        for (int pass = 0; pass < 2; pass++) begin
            for (int i = 0; i < 3 * PIXELS; i++) begin
                step(i % (PIXELS + 1) == 0, 1'b0, '0);
                if (gate_seq !== (pass == 0 ? 4'b1111 : 4'b0000))
                    fail($sformatf("gate_seq %b while shifting", gate_seq));
                checks++;
            end
            load_word('0);
        end

        // hold update for several clocks while SDI toggles
        $display("pixel_ctrl_tb: directed update held");
        shift_word(4'b0110);
        for (int i = 0; i < 4; i++)
            step(i[0], 1'b1, '0);
        if (mask !== 4'b0110 || sdo !== 4'b0110)
            fail($sformatf("chain %b mask %b after a held update", sdo, mask));
        checks++;

        // gate alone, then with the mask
        $display("pixel_ctrl_tb: directed gate");
        for (int i = 0; i < 2 ** PIXELS; i++)
            cycle(1'b0, 1'b0, i[PIXELS-1:0], ~i[PIXELS-1:0], 0);
        load_word('0);
        for (int i = 0; i < 2 ** PIXELS; i++)
            cycle(1'b0, 1'b0, i[PIXELS-1:0], ~i[PIXELS-1:0], 0);

        // reset with masks set, with the clock running and update high
        $display("pixel_ctrl_tb: directed reset");
        load_word(4'b1101);
        cycle(1'b1, 1'b0, '0, '0, 1);
        if (mask !== '0 || gate_seq !== '0)
            fail($sformatf("mask %b gate_seq %b after reset", mask, gate_seq));
        checks++;
        shift_word(4'b1111);
        cycle(1'b1, 1'b1, '0, '0, 1);
        if (mask !== '0)
            fail($sformatf("mask %b after reset during update", mask));
        checks++;

        // random sequences
        $display("pixel_ctrl_tb: %0d random cycles", RANDOM_CYCLES);
        for (int i = 0; i < RANDOM_CYCLES; i++) begin
            logic data, load;
            logic [PIXELS-1:0] gates, late_gates;
            bit reset_pulse;
            data = $random(seed);
            load = ($random(seed) & 7) == 0;
            gates = $random(seed) & $random(seed);
            late_gates = ($random(seed) & 1) ? gates : $random(seed) & $random(seed);
            reset_pulse = ($random(seed) & 255) == 0;
            cycle(data, load, gates, late_gates, reset_pulse);
            if ((i + 1) % 5000 == 0)
                $display("pixel_ctrl_tb: %0d cycles, %0d failures", i + 1, failures);
        end

        $display("pixel_ctrl_tb: checks = %0d", checks);
        $display("pixel_ctrl_tb: failures = %0d", failures);
        $display("pixel_ctrl_tb: finished");
        $finish;
    end

endmodule
