module regs (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic        write,
    input  logic [3:0]  address,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,
    output logic        start,
    output logic        relock,
    output logic        prbs_clear,
    output logic [7:0]  lock_count,
    input  logic [3:0]  state,
    input  logic        fll_locked,
    input  logic        tracking,
    input  logic        frozen,
    input  logic        cal_done,
    input  logic        preset_missed,
    input  logic        trained,
    input  logic [7:0]  rail,
    input  logic [6:0]  timeouts,
    input  logic [7:0]  master_coarse,
    input  logic [7:0]  slave_coarse,
    input  logic [8:0]  fine,
    input  logic [47:0] trim,
    input  logic [15:0] prbs_errors,
    input  logic [14:0] fll_count,
    input  logic [11:0] fine_gain
);

    // control bits are pulses, the lock count is held
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            start      <= 1'b0;
            relock     <= 1'b0;
            prbs_clear <= 1'b0;
            lock_count <= 8'd32;
        end else begin
            start      <= write && address == 4'd0 && write_data[0];
            relock     <= write && address == 4'd0 && write_data[1];
            prbs_clear <= write && address == 4'd0 && write_data[2];
            if (write && address == 4'd1)
                lock_count <= write_data[7:0];
        end
    end

    always_comb begin
        case (address)
            4'd1:    read_data = {8'h00, lock_count};
            4'd2:    read_data = {6'h00, preset_missed, trained, cal_done, frozen, tracking, fll_locked, state};
            4'd3:    read_data = {8'h00, rail};
            4'd4:    read_data = {9'h000, timeouts};
            4'd5:    read_data = {slave_coarse, master_coarse};
            4'd6:    read_data = {7'h00, fine};
            4'd7:    read_data = {2'b00, trim[11:6], 2'b00, trim[5:0]};
            4'd8:    read_data = {2'b00, trim[23:18], 2'b00, trim[17:12]};
            4'd9:    read_data = {2'b00, trim[35:30], 2'b00, trim[29:24]};
            4'd10:   read_data = {2'b00, trim[47:42], 2'b00, trim[41:36]};
            4'd11:   read_data = prbs_errors;
            4'd12:   read_data = {1'b0, fll_count};
            4'd13:   read_data = {4'h0, fine_gain};
            default: read_data = '0;
        endcase
    end

endmodule
