module coarse_lpf #(
    // average over 2^SHIFT windows, in 1/16 codes
    parameter int SHIFT      = 2,
    parameter int HYSTERESIS = 8
) (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [7:0]  master_code,
    input  logic        master_valid,
    input  logic        feed,
    input  logic        locked,
    input  logic [8:0]  fine,
    input  logic [11:0] gain,
    input  logic [14:0] count,
    input  logic        valid,
    output logic        restart,
    output logic        measuring,
    output logic [7:0]  master_override,
    output logic [7:0]  slave_coarse,
    output logic        handover,
    output logic [12:0] handover_steps
);

    typedef enum logic [2:0] {WATCH, LOW, HIGH, SCALE, PRODUCT, DIVIDE, APPLY} step_t;

    step_t       step;
    logic [11:0] average;
    logic        upward;
    logic [14:0] low_count;
    logic [39:0] dividend;
    logic [27:0] partial;
    logic [27:0] shifted;
    logic [26:0] divisor;
    logic [39:0] quotient;
    logic [5:0]  bits_left;
    logic        below;
    logic [36:0] multiplicand;
    logic [14:0] multiplier;
    logic [36:0] product;
    logic [26:0] divisor_part;
    logic [14:0] divisor_bits;
    logic [21:0] scale;
    int          above;
    int          target;

    always_comb begin
        above   = int'(average) - (int'(slave_coarse) << 4);
        shifted = {partial[26:0], dividend[39]};

        // fine steps per coarse step, scaled by the slave's offset from mid code
        scale = below ? 22'((1 << 20) - int'(product)) : 22'((1 << 20) + int'(product));

        target         = quotient > 40'd4095 ? 4095 : int'(quotient);
        handover       = step == APPLY;
        handover_steps = 13'(upward ? -target : target);
    end

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            step            <= WATCH;
            average         <= '0;
            slave_coarse    <= '0;
            upward          <= 1'b0;
            low_count       <= '0;
            dividend        <= '0;
            partial         <= '0;
            below           <= 1'b0;
            multiplicand    <= '0;
            multiplier      <= '0;
            product         <= '0;
            divisor_part    <= '0;
            divisor_bits    <= '0;
            divisor         <= '0;
            quotient        <= '0;
            bits_left       <= '0;
            restart         <= 1'b0;
            measuring       <= 1'b0;
            master_override <= '0;
        end else begin
            restart <= 1'b0;

            // low-pass of the master code
            if (feed) begin
                average <= {master_code, 4'h0};
            end else if (master_valid && !measuring) begin
                average <= 12'(int'(average) + (((int'(master_code) << 4) - int'(average)) >>> SHIFT));
            end

            // a feed-forward abandons a handover in progress
            if (feed) begin
                slave_coarse <= master_code;
                measuring    <= 1'b0;
                step         <= WATCH;
            end else case (step)
                WATCH: begin
                    if (locked && above > 16 + HYSTERESIS && slave_coarse != 8'hff) begin
                        upward          <= 1'b1;
                        master_override <= slave_coarse;
                        measuring       <= 1'b1;
                        restart         <= 1'b1;
                        step            <= LOW;
                    end else if (locked && -above > 16 + HYSTERESIS && slave_coarse != 8'h00) begin
                        upward          <= 1'b0;
                        master_override <= slave_coarse - 8'd1;
                        measuring       <= 1'b1;
                        restart         <= 1'b1;
                        step            <= LOW;
                    end
                end

                // master counted on both sides of the boundary
                LOW: begin
                    if (valid) begin
                        low_count       <= count;
                        master_override <= master_override + 8'd1;
                        restart         <= 1'b1;
                        step            <= HIGH;
                    end
                end

                HIGH: begin
                    if (valid) begin
                        measuring    <= 1'b0;
                        below        <= fine < 9'd256;
                        multiplicand <= 37'(gain);
                        multiplier   <= 15'(fine < 9'd256 ? 9'd256 - fine : fine - 9'd256);
                        product      <= '0;
                        divisor_part <= 27'(gain);
                        // an upward move divides by the higher count, so the fine move is
                        // exactly the step over 1 + step
                        divisor_bits <= upward ? count : low_count;
                        divisor      <= '0;
                        low_count    <= count > low_count ? count - low_count : '0;
                        if (low_count == '0 || gain == '0)
                            step <= WATCH;
                        else
                            step <= SCALE;
                    end
                end

                // shift-and-add products, one bit a word, with low_count now holding the count difference
                SCALE: begin
                    if (multiplier == '0) begin
                        multiplicand <= 37'(scale);
                        multiplier   <= low_count;
                        product      <= '0;
                        step         <= PRODUCT;
                    end else begin
                        if (multiplier[0])
                            product <= product + multiplicand;
                        multiplicand <= multiplicand << 1;
                        multiplier   <= multiplier >> 1;
                    end
                end

                PRODUCT: begin
                    if (multiplier == '0 && divisor_bits == '0) begin
                        dividend  <= 40'(product) << 4;
                        partial   <= '0;
                        quotient  <= '0;
                        bits_left <= 6'd40;
                        step      <= DIVIDE;
                    end else begin
                        if (multiplier[0])
                            product <= product + multiplicand;
                        if (divisor_bits[0])
                            divisor <= divisor + divisor_part;
                        multiplicand <= multiplicand << 1;
                        multiplier   <= multiplier >> 1;
                        divisor_part <= divisor_part << 1;
                        divisor_bits <= divisor_bits >> 1;
                    end
                end

                // restoring division, one quotient bit a word
                DIVIDE: begin
                    if (bits_left == '0) begin
                        step <= APPLY;
                    end else begin
                        bits_left <= bits_left - 6'd1;
                        dividend  <= dividend << 1;
                        if (shifted >= {1'b0, divisor}) begin
                            partial  <= shifted - {1'b0, divisor};
                            quotient <= {quotient[38:0], 1'b1};
                        end else begin
                            partial  <= shifted;
                            quotient <= {quotient[38:0], 1'b0};
                        end
                    end
                end

                // the filter moves its integrator on this same edge
                APPLY: begin
                    slave_coarse <= upward ? slave_coarse + 8'd1 : slave_coarse - 8'd1;
                    step         <= WATCH;
                end

                default: step <= WATCH;
            endcase
        end
    end

endmodule
