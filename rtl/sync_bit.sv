module sync_bit (
    input  logic clk,
    input  logic rst_n,
    input  logic in,
    output logic out
);

    logic capture;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            capture <= 1'b0;
            out     <= 1'b0;
        end else begin
            capture <= in;
            out     <= capture;
        end
    end

endmodule
