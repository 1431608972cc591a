// Decimator around the modulator model, every word checked against a direct sinc3 sum
`timescale 1ns/1ps

module pipsa_sinc3_tb;

    localparam real FULL_SCALE = 0.4;
    localparam int TAPS = 94;
    localparam int MAX_BITS = 16384;

    typedef enum {SOURCE_UNKNOWN, SOURCE_MODEL, SOURCE_ONES, SOURCE_ZEROS} source_t;

    real vin;
    logic clk;
    logic model_bit;

    pipsa_mod2_model modulator (.vin(vin), .clk(clk), .dout(model_bit));

    logic reset;
    logic in_valid;
    logic in_bit;
    logic out_valid;
    logic signed [16:0] out_data;
    source_t source;

    always_comb
        case (source)
            SOURCE_MODEL: in_bit = model_bit;
            SOURCE_ONES: in_bit = 1'b1;
            SOURCE_ZEROS: in_bit = 1'b0;
            default: in_bit = 1'bx;
        endcase

    pipsa_sinc3 dut (
        .clk(clk), .reset(reset), .in_valid(in_valid), .in_bit(in_bit),
        .out_valid(out_valid), .out_data(out_data)
    );

    // sinc3 weights, the count of ways three taps of 0 to 31 add up to each index
    int weight [TAPS];

    initial begin
        for (int m = 0; m < TAPS; m++)
            weight[m] = 0;
        for (int a = 0; a < 32; a++)
            for (int b = 0; b < 32; b++)
                for (int c = 0; c < 32; c++)
                    weight[a + b + c] += 1;
    end

    // bits taken since reset, as plus and minus one
    int history [MAX_BITS];
    int bits = 0;
    int words = 0;
    int failures = 0;
    int unknown_outputs = 0;
    logic checking = 1'b0;

    // word j covers the 94 bits that end at bit 32 j + 31; bits before reset count as zeros
    function automatic int expected_word(input int index);
        int last;
        int total;
        last = 32 * index + 31;
        total = 0;
        for (int m = 0; m < TAPS; m++)
            total += weight[m] * (last - m < 0 ? -1 : history[last - m]);
        return total;
    endfunction

    always @(posedge clk) begin
        if (checking) begin
            if (out_valid !== 1'b0 && out_valid !== 1'b1)
                unknown_outputs += 1;

            if (out_valid === 1'b1) begin
                for (int i = 0; i < 17; i++)
                    if (out_data[i] !== 1'b0 && out_data[i] !== 1'b1)
                        unknown_outputs += 1;

                if (32 * words + 32 > bits) begin
                    failures += 1;
                    $display("word %0d arrived before its 32 bits", words);
                end else if (out_data !== 17'(expected_word(words))) begin
                    failures += 1;
                    if (failures <= 10)
                        $display("word %0d: %0d, expected %0d", words, out_data, expected_word(words));
                end
                words += 1;
            end

            if (in_valid === 1'b1) begin
                if (bits >= MAX_BITS)
                    $fatal(1, "more than %0d bits", MAX_BITS);
                history[bits] = in_bit === 1'b1 ? 1 : -1;
                bits += 1;
            end
        end
    end

    // stimulus, changed on falling edges
    int seed;
    real amplitude;
    real frequency;
    real phase;
    real dc;
    real dc_steps [4] = '{-0.6, 0.25, -0.2, 0.7};
    logic tone_on = 1'b0;

    always @(clk)
        vin = tone_on ? amplitude * $sin(6.283185307179586 * frequency * $realtime * 1e-9 + phase) : dc;

    task automatic take(input source_t from, input int count, input bit gaps);
        for (int i = 0; i < count; i++) begin
            @(negedge clk);
            source = from;
            in_valid = gaps ? ($random(seed) & 3) != 0 : 1'b1;
        end
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;
        dc = 0.0;
        amplitude = FULL_SCALE * (0.4 + 0.4 * (($random(seed) & 1023) / 1024.0));
        frequency = 0.1e6 + 2.9e6 * (($random(seed) & 1023) / 1024.0);
        phase = 6.283185307179586 * (($random(seed) & 1023) / 1024.0);

        // reset test: inputs unknown before and during reset
        source = SOURCE_UNKNOWN;
        in_valid = 1'bx;
        reset = 1'b0;
        repeat (8) @(negedge clk);
        reset = 1'b1;
        repeat (4) @(negedge clk);
        reset = 1'b0;
        checking = 1'b1;

        // seeded tone
        tone_on = 1'b1;
        take(SOURCE_MODEL, 2048, 0);
        tone_on = 1'b0;

        // DC steps
        foreach (dc_steps[i]) begin
            dc = dc_steps[i] * FULL_SCALE;
            take(SOURCE_MODEL, 512, 0);
        end

        // full scale, forced in front of the decimator
        take(SOURCE_ONES, 256, 0);
        take(SOURCE_ZEROS, 256, 0);
        take(SOURCE_ONES, 160, 0);

        // model again with gaps in valid
        dc = 0.3 * FULL_SCALE;
        take(SOURCE_MODEL, 1024, 1);

        // drain
        @(negedge clk);
        in_valid = 1'b0;
        repeat (40) @(negedge clk);

        if (words < bits / 32) begin
            $display("%0d words missing", bits / 32 - words);
            failures += bits / 32 - words;
        end
        $display("bits = %0d", bits);
        $display("words = %0d", words);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
