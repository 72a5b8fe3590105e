// Balance of the four data samplers, a block of words at a time.
//
// Data, scrambled or coded, sets each data sampler to one and to zero about equally often: PRBS7
// gives each sampler an m-sequence of its own, 64 ones in 127, and random data leaves a block of
// 256 samples outside 64 to 192 ones with a chance of about 1e-15. A silent partner's samplers
// decide on their residual offsets plus noise, and one that sits more than about 0.7 noise rms
// from its threshold reads the same value on over three quarters of its samples. A silent line
// whose data samplers all stay within that band gives at least two strays a word, which the
// filter's noise count sees, so between them the two flags cover every residual offset.
//
// A restart, which the lane gives with every load of the filter, clears the flag and begins a
// block, so that a verdict on the line from before an acquisition does not trip the new one.
module data_balance #(
    // 32 words give each data sampler 256 samples
    parameter int BLOCK_WORDS = 32,
    // a quarter and three quarters of a block's samples
    parameter int LOW_ONES    = 64,
    parameter int HIGH_ONES   = 192
) (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        restart,
    input  logic [31:0] data,
    output logic        unbalanced
);

    logic [4:0] words;
    logic [8:0] ones [4];
    logic [8:0] total [4];
    logic       outside;

    // data bit j comes from data sampler j % 4
    always_comb begin
        outside = 1'b0;
        for (int k = 0; k < 4; k++) begin
            total[k] = ones[k] + 9'($countones(data & (32'h11111111 << k)));
            outside = outside || int'(total[k]) < LOW_ONES || int'(total[k]) > HIGH_ONES;
        end
    end

    // the flag holds a whole block's verdict until the next block ends
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            words      <= '0;
            unbalanced <= 1'b0;
            for (int k = 0; k < 4; k++)
                ones[k] <= '0;
        end else if (restart) begin
            words      <= '0;
            unbalanced <= 1'b0;
            for (int k = 0; k < 4; k++)
                ones[k] <= '0;
        end else if (int'(words) == BLOCK_WORDS - 1) begin
            words      <= '0;
            unbalanced <= outside;
            for (int k = 0; k < 4; k++)
                ones[k] <= '0;
        end else begin
            words <= words + 5'd1;
            for (int k = 0; k < 4; k++)
                ones[k] <= total[k];
        end
    end

endmodule
