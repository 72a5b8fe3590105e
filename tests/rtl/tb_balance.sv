`timescale 1ns/1ps

// Drives data_balance with a 32-bit data word and the restart bit a line from +words= and writes
// the flag seen before each word clock, then the one after the last, to +flags=.
module tb_balance;

    logic        clk_word = 1'b0;
    logic        rst_n    = 1'b1;
    logic        restart  = 1'b0;
    logic [31:0] data     = '0;
    wire         unbalanced;

    data_balance dut (.*);

    integer words;
    integer flags;
    integer fields;
    integer value;
    integer again;
    string  path;

    initial begin
        if (!$value$plusargs("words=%s", path))
            $fatal(1, "no +words= file");
        words = $fopen(path, "r");
        if (words == 0)
            $fatal(1, "cannot open %s", path);
        if (!$value$plusargs("flags=%s", path))
            $fatal(1, "no +flags= file");
        flags = $fopen(path, "w");
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        while (!$feof(words)) begin
            fields = $fscanf(words, "%d %d\n", value, again);
            if (fields != 2)
                $fatal(1, "bad word line");
            data = 32'(value);
            restart = again[0];
            $fdisplay(flags, "%0d", unbalanced);
            #4 clk_word = 1'b1;
            #4 clk_word = 1'b0;
        end
        $fdisplay(flags, "%0d", unbalanced);
        $fclose(flags);
        $finish;
    end

endmodule
