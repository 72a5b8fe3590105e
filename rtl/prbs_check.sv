module prbs_check (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        clear,
    input  logic [31:0] data,
    output logic [15:0] errors,
    output logic [7:0]  clean_words
);

    logic [6:0]  last;
    logic [38:0] stream;
    logic [31:0] wrong;
    logic [5:0]  count;

    // x^7 + x^6 + 1, each bit predicted from the seven before it
    assign stream = {data, last};
    assign wrong  = stream[38:7] ^ stream[31:0] ^ stream[32:1];
    assign count  = 6'($countones(wrong));

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            last        <= '0;
            errors      <= '0;
            clean_words <= '0;
        end else begin
            last <= data[31:25];
            if (clear)
                errors <= '0;
            else if (int'(errors) + int'(count) > 16'hffff)
                errors <= 16'hffff;
            else
                errors <= errors + 16'(count);
            // A word of zeros satisfies the polynomial, as the generator's locked-up state does,
            // so it is not counted as clean and a dead input cannot pass for lock.
            if (count != '0 || data == '0)
                clean_words <= '0;
            else if (clean_words != 8'hff)
                clean_words <= clean_words + 8'd1;
        end
    end

endmodule
