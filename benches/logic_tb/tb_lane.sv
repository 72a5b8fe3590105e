`timescale 1ps/1fs

module tb_lane (
    input  logic        clk250,
    input  logic        clk_ref,
    input  logic        clk_master,
    input  logic        rst_n,
    input  logic [31:0] next_data,
    input  logic [31:0] next_edges,
    // a silent partner's words come BLOCK_WORDS at a time, in two blocks read in turn, so the
    // plant writes once a block and not once a word; word k is bits 64k up (data, then edges)
    input  logic        block_mode,
    input  logic [64*256-1:0] block_a,
    input  logic [64*256-1:0] block_b,
    output logic        block_side,
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,
    output logic        clk_word,
    output logic [7:0]  master_coarse,
    output logic [7:0]  slave_coarse,
    output logic [8:0]  fine,
    output logic [47:0] trim,
    output logic        trained,
    output logic [5:0]  snap_early,
    output logic [5:0]  snap_late,
    output logic [5:0]  snap_stray,
    output logic        snap_unbalanced,
    output logic        snap_load,
    output logic [8:0]  snap_preset,
    output logic        snap_handover,
    output logic [12:0] snap_steps,
    output logic [8:0]  snap_fine,
    output logic [7:0]  snap_lock_count
);

    logic [7:0]  d = '0;
    logic [7:0]  e = '0;
    logic [31:0] data_word = '0;
    logic [31:0] edge_word = '0;
    logic [7:0]  block_word = '0;
    initial block_side = 1'b0;

    lane_logic dut (.*);

    // The plant writes a word at each fall of the word clock. It is taken just before the
    // demux slot of its first byte and sent a byte a clk250 cycle, and the filter's inputs
    // are sampled at the same point, once the new word has reached the detector.
    always @(negedge clk250) begin
        if (dut.deser.slot == 2'd0) begin
            if (block_mode) begin
                data_word = block_side ? block_b[64 * block_word +: 32] : block_a[64 * block_word +: 32];
                edge_word = block_side ? block_b[64 * block_word + 32 +: 32] : block_a[64 * block_word + 32 +: 32];
                if (block_word == 8'd255)
                    block_side <= !block_side;
                block_word = block_word + 8'd1;
            end else begin
                data_word  = next_data;
                edge_word  = next_edges;
                block_word = '0;
                block_side <= 1'b0;
            end
            snap_early      <= dut.early;
            snap_late       <= dut.late;
            snap_stray      <= dut.stray;
            snap_unbalanced <= dut.unbalanced;
            snap_load       <= dut.filter.load;
            snap_preset     <= dut.filter.fine_preset;
            snap_handover   <= dut.filter.handover;
            snap_steps      <= dut.filter.handover_steps;
            snap_fine       <= dut.fine;
            snap_lock_count <= dut.filter.lock_count;
        end
        d <= data_word[8 * dut.deser.slot +: 8];
        e <= edge_word[8 * dut.deser.slot +: 8];
    end

endmodule
