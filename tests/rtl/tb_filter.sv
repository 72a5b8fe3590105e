`timescale 1ns/1ps

module tb_filter;

    logic        clk_word = 1'b0;
    logic        rst_n    = 1'b1;
    logic [5:0]  early    = '0;
    logic [5:0]  late     = '0;
    logic [5:0]  stray    = '0;
    logic        unbalanced = 1'b0;
    logic [8:0]  fine_preset = '0;
    logic        load     = 1'b0;
    logic [7:0]  lock_count = '0;
    logic        handover = 1'b0;
    logic [12:0] handover_steps = '0;
    wire  [8:0]  fine;
    wire         tracking;
    wire         frozen;

    cdr_filter dut (.*);

    integer votes;
    integer codes;
    integer fields;
    integer e, l, ld, h, s, p, c, n, u;
    string  path;

    initial begin
        if (!$value$plusargs("votes=%s", path))
            $fatal(1, "no +votes= file");
        votes = $fopen(path, "r");
        if (votes == 0)
            $fatal(1, "cannot open %s", path);
        if (!$value$plusargs("codes=%s", path))
            $fatal(1, "no +codes= file");
        codes = $fopen(path, "w");

        // first line: preset and lock count
        fields = $fscanf(votes, "%d %d\n", p, c);
        if (fields != 2)
            $fatal(1, "bad first line");
        fine_preset = 9'(p);
        lock_count  = 8'(c);
        #1 rst_n = 1'b0;
        #4 rst_n = 1'b1;
        $fdisplay(codes, "%0d %0d %0d", fine, tracking, frozen);

        while (!$feof(votes)) begin
            fields = $fscanf(votes, "%d %d %d %d %d %d %d %d\n", e, l, ld, h, s, p, n, u);
            if (fields != 8)
                $fatal(1, "bad vote line");
            early = 6'(e);
            late = 6'(l);
            stray = 6'(n);
            unbalanced = u[0];
            load = ld[0];
            handover = h[0];
            handover_steps = 13'(s);
            fine_preset = 9'(p);
            #4 clk_word = 1'b1;
            #4 clk_word = 1'b0;
            $fdisplay(codes, "%0d %0d %0d", fine, tracking, frozen);
        end
        $fclose(codes);
        $finish;
    end

endmodule
