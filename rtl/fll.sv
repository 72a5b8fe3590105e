module fll #(
    // master/8 at 487.5 MHz over 400 reference cycles
    parameter int TARGET   = 390,
    parameter int DEADBAND = 1
) (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        start,
    input  logic        pause,
    input  logic [14:0] count,
    input  logic        valid,
    output logic        restart,
    output logic [7:0]  coarse,
    output logic        locked
);

    logic       searching;
    logic       tracking;
    logic [7:0] trial_bit;
    logic       paused;
    logic       in_band;

    assign in_band = int'(count) >= TARGET - DEADBAND && int'(count) <= TARGET + DEADBAND;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            coarse    <= '0;
            searching <= 1'b0;
            tracking  <= 1'b0;
            locked    <= 1'b0;
            trial_bit <= '0;
            paused    <= 1'b0;
            restart   <= 1'b0;
        end else begin
            paused  <= pause;
            restart <= 1'b0;

            if (start) begin
                // binary search from the top bit
                coarse    <= 8'h80;
                trial_bit <= 8'h80;
                searching <= 1'b1;
                tracking  <= 1'b0;
                locked    <= 1'b0;
                restart   <= 1'b1;
            end else if (!pause && paused) begin
                // the window in flight saw a handover's measurement codes
                restart <= 1'b1;
            end else if (!pause && valid && searching) begin
                if (int'(count) > TARGET)
                    coarse <= (coarse & ~trial_bit) | (trial_bit >> 1);
                else
                    coarse <= coarse | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;
                restart   <= 1'b1;
                // the code that the search ends on is counted again before lock
                if (trial_bit == 8'h01) begin
                    if (int'(count) > TARGET)
                        coarse <= coarse & ~trial_bit;
                    searching <= 1'b0;
                    tracking  <= 1'b1;
                end
            end else if (!pause && valid && tracking) begin
                // one code a window, locked only while the count is on target
                locked <= in_band;
                if (int'(count) > TARGET + DEADBAND && coarse != 8'h00) begin
                    coarse  <= coarse - 8'd1;
                    restart <= 1'b1;
                end else if (int'(count) < TARGET - DEADBAND && coarse != 8'hff) begin
                    coarse  <= coarse + 8'd1;
                    restart <= 1'b1;
                end
            end
        end
    end

endmodule
