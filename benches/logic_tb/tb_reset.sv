`timescale 1ps/1ps

module tb_reset;

    logic        clk250 = 1'b0;
    logic        clk_ref = 1'b0;
    logic        clk_master = 1'b0;
    logic        rst_n = 1'b1;
    logic [7:0]  d = '0;
    logic [7:0]  e = '0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = '0;
    logic [15:0] reg_write_data = '0;
    wire  [15:0] reg_read_data;
    wire         clk_word;
    wire  [7:0]  master_coarse;
    wire  [7:0]  slave_coarse;
    wire  [8:0]  fine;
    wire  [47:0] trim;
    wire         trained;

    lane_logic dut (.*);

    logic run250 = 1'b0;
    logic run_ref = 1'b0;
    logic run_master = 1'b0;

    always #2000 if (run250) clk250 = ~clk250;
    always #8000 if (run_ref) clk_ref = ~clk_ref;
    always #8200 if (run_master) clk_master = ~clk_master;

    wire [90:0] outputs = {reg_read_data, clk_word, master_coarse, slave_coarse, fine, trim, trained};
    int unknown = 0;

    task automatic check(input string when);
        int found;
        found = 0;
        for (int address = 0; address < 16; address++) begin
            reg_address = 4'(address);
            #1;
            for (int i = 0; i < $bits(outputs); i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    found++;
        end
        reg_address = '0;
        $display("%-44s %0d unknown output bits", when, found);
        unknown += found;
    endtask

    initial begin
        // reset with no clock running
        #1000 rst_n = 1'b0;
        #1000 check("reset, every clock stopped");

        // release and run
        run250 = 1'b1;
        run_ref = 1'b1;
        run_master = 1'b1;
        #20000 rst_n = 1'b1;
        #2000000 check("2 us after release, clocks running");

        // word clock stopped, reference running
        run250 = 1'b0;
        #100000 rst_n = 1'b0;
        #1000 check("reset with the word clock stopped");
        #100000 rst_n = 1'b1;
        #100000 check("released with the word clock stopped");

        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
