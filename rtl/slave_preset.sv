module slave_preset #(
    // word clocks in 8192 reference cycles at 500 MHz
    parameter int TARGET   = 8192,
    parameter int MISS_MAX = 2
) (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        start,
    input  logic [14:0] count,
    input  logic        valid,
    output logic        restart,
    output logic [8:0]  code,
    output logic [11:0] gain,
    output logic        busy,
    output logic        done,
    output logic        missed
);

    logic [8:0]  trial_bit;
    logic [8:0]  kept;
    logic [8:0]  best;
    logic [14:0] best_error;
    logic [14:0] first_count;
    logic        first;
    logic        second;
    logic        last_trial;
    logic [14:0] error;
    logic [14:0] final_error;
    logic        slow;

    always_comb begin
        slow        = int'(count) < TARGET;
        error       = slow ? 15'(TARGET - int'(count)) : 15'(int'(count) - TARGET);
        final_error = error < best_error ? error : best_error;
    end

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            code        <= 9'd256;
            kept        <= '0;
            trial_bit   <= '0;
            best        <= 9'd256;
            best_error  <= '1;
            first_count <= '0;
            first       <= 1'b0;
            second      <= 1'b0;
            last_trial  <= 1'b0;
            gain        <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
            missed      <= 1'b0;
            restart     <= 1'b0;
        end else begin
            restart <= 1'b0;

            if (start) begin
                code       <= 9'd256;
                kept       <= '0;
                trial_bit  <= 9'd256;
                best_error <= '1;
                first      <= 1'b1;
                second     <= 1'b0;
                last_trial <= 1'b0;
                busy       <= 1'b1;
                done       <= 1'b0;
                missed     <= 1'b0;
                restart    <= 1'b1;
            end else if (busy && valid) begin
                restart <= 1'b1;

                // fine gain from the first two trials, 128 codes apart
                first  <= 1'b0;
                second <= first;
                if (first)
                    first_count <= count;
                if (second)
                    gain <= 12'(first_count > count ? first_count - count : count - first_count);

                if (error < best_error) begin
                    best       <= code;
                    best_error <= error;
                end

                if (last_trial) begin
                    busy    <= 1'b0;
                    done    <= 1'b1;
                    missed  <= int'(final_error) > MISS_MAX;
                    restart <= 1'b0;
                    code    <= error < best_error ? code : best;
                end else if (trial_bit != 9'd1) begin
                    kept      <= slow ? kept | trial_bit : kept;
                    code      <= (slow ? kept | trial_bit : kept) | (trial_bit >> 1);
                    trial_bit <= trial_bit >> 1;
                end else begin
                    // one more trial on the unmeasured side of the result
                    last_trial <= 1'b1;
                    code       <= slow ? (code == 9'd511 ? code : code + 9'd1) : code - 9'd1;
                    if (slow && code == 9'd511) begin
                        busy    <= 1'b0;
                        done    <= 1'b1;
                        missed  <= int'(final_error) > MISS_MAX;
                        restart <= 1'b0;
                        code    <= error < best_error ? code : best;
                    end
                end
            end
        end
    end

endmodule
