module offset_cal #(
    parameter int SETTLE_WORDS  = 4,
    parameter int DENSITY_WORDS = 64
) (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        start,
    input  logic [31:0] data,
    input  logic [31:0] edges,
    output logic [47:0] trim,
    output logic [7:0]  rail,
    output logic        busy,
    output logic        done
);

    // samples per sampler in one density count, and the rail check bounds
    localparam int SAMPLES = 8 * DENSITY_WORDS;

    logic [5:0] code [8];
    logic [5:0] kept [8];
    logic [9:0] ones [8];
    logic [3:0] seen [8];
    logic [5:0] trial_bit;
    logic       checking;
    logic [7:0] words;

    // samplers 0 to 3 give every fourth data bit, 4 to 7 every fourth edge bit
    localparam logic [31:0] EVERY_FOURTH = 32'h11111111;

    for (genvar k = 0; k < 4; k++) begin : count_ones
        assign seen[k]     = 4'($countones(data & (EVERY_FOURTH << k)));
        assign seen[k + 4] = 4'($countones(edges & (EVERY_FOURTH << k)));
        assign trim[6 * k +: 6]       = code[k];
        assign trim[6 * (k + 4) +: 6] = code[k + 4];
    end

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            for (int k = 0; k < 8; k++) begin
                code[k] <= 6'd32;
                kept[k] <= '0;
                ones[k] <= '0;
            end
            rail      <= '0;
            trial_bit <= '0;
            checking  <= 1'b0;
            words     <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else if (start) begin
            for (int k = 0; k < 8; k++) begin
                code[k] <= 6'd32;
                kept[k] <= '0;
                ones[k] <= '0;
            end
            rail      <= '0;
            trial_bit <= 6'd32;
            checking  <= 1'b0;
            words     <= '0;
            busy      <= 1'b1;
            done      <= 1'b0;
        end else if (busy) begin
            words <= words + 8'd1;

            // count ones once the new codes have reached the words
            if (int'(words) >= SETTLE_WORDS)
                for (int k = 0; k < 8; k++)
                    ones[k] <= ones[k] + 10'(seen[k]);

            if (int'(words) == SETTLE_WORDS + DENSITY_WORDS) begin
                words <= '0;
                for (int k = 0; k < 8; k++)
                    ones[k] <= '0;

                if (checking) begin
                    // a code at a rail that still leans past it is out of range
                    for (int k = 0; k < 8; k++)
                        rail[k] <= (code[k] == 6'd63 && int'(ones[k]) > SAMPLES * 3 / 4)
                                   || (code[k] == 6'd0 && int'(ones[k]) < SAMPLES / 4);

                    // a search bit decided by noise next to its threshold leaves the code one step
                    // short, which the final count still leans against, so move it back by one
                    for (int k = 0; k < 8; k++) begin
                        if (code[k] != 6'd63 && int'(ones[k]) > SAMPLES * 3 / 4)
                            code[k] <= code[k] + 6'd1;
                        else if (code[k] != 6'd0 && int'(ones[k]) < SAMPLES / 4)
                            code[k] <= code[k] - 6'd1;
                    end
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    // more ones than zeros needs a higher code
                    for (int k = 0; k < 8; k++) begin
                        if (int'(ones[k]) > SAMPLES / 2) begin
                            kept[k] <= kept[k] | trial_bit;
                            code[k] <= kept[k] | trial_bit | (trial_bit >> 1);
                        end else begin
                            code[k] <= kept[k] | (trial_bit >> 1);
                        end
                    end
                    trial_bit <= trial_bit >> 1;
                    if (trial_bit == 6'd1)
                        checking <= 1'b1;
                end
            end
        end
    end

endmodule
