// Sinc3 decimator by 32 for the modulator's bit stream, giving one 17-bit signed word for every 32 valid bits.
// Bit 1 counts as 1 and bit 0 as 0 in three modulo-2^16 integrators, so the word is twice the filter sum less
// 32768: all ones gives +32768 and all zeros -32768. Each integrator is cut into a low and a high half, the
// high half one clock behind with the carry in a register, and each stage runs one clock behind the stage
// before, so no adder is longer than half the width. The combs run on the captured sum at the output rate,
// one half subtraction a clock, and the word leaves 12 clocks after the 32nd bit with a one-clock out_valid.

module pipsa_sinc3 (
    input  logic               clk,
    input  logic               reset,
    input  logic               in_valid,
    input  logic               in_bit,
    output logic               out_valid,
    output logic signed [16:0] out_data
);

    localparam int WIDTH = 16;
    localparam int LOW = WIDTH / 2;
    localparam int HIGH = WIDTH - LOW;

    // The bit is registered first, since DOUT changes after the falling edge and leaves half a period.
    logic valid_taken;
    logic bit_taken;

    always_ff @(posedge clk) begin
        if (reset) begin
            valid_taken <= 1'b0;
            bit_taken <= 1'b0;
        end else begin
            valid_taken <= in_valid;
            bit_taken <= in_bit;
        end
    end

    // valid and word boundary, delayed stage by stage
    logic [4:0] count;
    logic [4:1] valid_delayed;
    logic [4:1] boundary_delayed;

    always_ff @(posedge clk) begin
        if (reset) begin
            count <= '0;
            valid_delayed <= '0;
            boundary_delayed <= '0;
        end else begin
            if (valid_taken)
                count <= count + 1'b1;
            valid_delayed <= {valid_delayed[3:1], valid_taken};
            boundary_delayed <= {boundary_delayed[3:1], valid_taken && count == 5'd31};
        end
    end

    // integrators, low halves a clock ahead of high halves
    logic [LOW-1:0] low1, low2, low3, low3_delayed;
    logic [HIGH-1:0] high1, high2, high3;
    logic carry1, carry2, carry3;

    always_ff @(posedge clk) begin
        if (reset) begin
            {carry1, low1} <= '0;
            {carry2, low2} <= '0;
            {carry3, low3} <= '0;
            low3_delayed <= '0;
            high1 <= '0;
            high2 <= '0;
            high3 <= '0;
        end else begin
            if (valid_taken)
                {carry1, low1} <= low1 + LOW'(bit_taken);
            if (valid_delayed[1]) begin
                high1 <= high1 + HIGH'(carry1);
                {carry2, low2} <= low2 + low1;
            end
            if (valid_delayed[2]) begin
                high2 <= high2 + high1 + HIGH'(carry2);
                {carry3, low3} <= low3 + low2;
            end
            if (valid_delayed[3]) begin
                high3 <= high3 + high2 + HIGH'(carry3);
                low3_delayed <= low3;
            end
        end
    end

    // combs, one half subtraction a clock
    logic [WIDTH-1:0] sum, sum_previous;
    logic [WIDTH-1:0] comb1, comb1_previous;
    logic [WIDTH-1:0] comb2, comb2_previous;
    logic [WIDTH-1:0] comb3;
    logic [LOW-1:0] difference_low;
    logic borrow;
    logic [7:1] step;
    logic [16:0] doubled;

    assign doubled = {comb3, 1'b0};

    always_ff @(posedge clk) begin
        if (reset) begin
            step <= '0;
            sum <= '0;
            sum_previous <= '0;
            comb1 <= '0;
            comb1_previous <= '0;
            comb2 <= '0;
            comb2_previous <= '0;
            comb3 <= '0;
            {borrow, difference_low} <= '0;
            out_valid <= 1'b0;
            out_data <= '0;
        end else begin
            step <= {step[6:1], boundary_delayed[4]};
            out_valid <= step[7];

            if (boundary_delayed[4])
                sum <= {high3, low3_delayed};

            if (step[1])
                {borrow, difference_low} <= {1'b0, sum[LOW-1:0]} - {1'b0, sum_previous[LOW-1:0]};
            if (step[2]) begin
                comb1 <= {sum[WIDTH-1:LOW] - sum_previous[WIDTH-1:LOW] - HIGH'(borrow), difference_low};
                sum_previous <= sum;
            end

            if (step[3])
                {borrow, difference_low} <= {1'b0, comb1[LOW-1:0]} - {1'b0, comb1_previous[LOW-1:0]};
            if (step[4]) begin
                comb2 <= {comb1[WIDTH-1:LOW] - comb1_previous[WIDTH-1:LOW] - HIGH'(borrow), difference_low};
                comb1_previous <= comb1;
            end

            if (step[5])
                {borrow, difference_low} <= {1'b0, comb2[LOW-1:0]} - {1'b0, comb2_previous[LOW-1:0]};
            if (step[6]) begin
                comb3 <= {comb2[WIDTH-1:LOW] - comb2_previous[WIDTH-1:LOW] - HIGH'(borrow), difference_low};
                comb2_previous <= comb2;
            end

            if (step[7])
                out_data <= doubled - 17'd32768;
        end
    end

endmodule
