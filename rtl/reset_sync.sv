module reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

    logic [1:0] pipe;

    // asserts at once, releases on clk
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            pipe <= 2'b00;
        else
            pipe <= {pipe[0], 1'b1};
    end

    assign rst_sync_n = pipe[1];

endmodule
