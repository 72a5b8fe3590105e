module slave_loop (
    input  logic       clk250,
    input  logic       rst_n,
    input  logic [7:0] d,
    input  logic [7:0] e,
    input  logic [8:0] fine_preset,
    input  logic [7:0] lock_count,
    output logic       clk_word,
    output logic [8:0] fine,
    output logic       tracking
);

    logic        rst_sync_n;
    logic [1:0]  rst_pipe;
    logic [31:0] data;
    logic [31:0] edges;
    logic [5:0]  early;
    logic [5:0]  late;
    logic [5:0]  stray;
    logic        unbalanced;

    // reset asserts at once and releases on clk250
    always_ff @(posedge clk250 or negedge rst_n) begin
        if (!rst_n)
            rst_pipe <= 2'b00;
        else
            rst_pipe <= {rst_pipe[0], 1'b1};
    end

    assign rst_sync_n = rst_pipe[1];

    deser8to32 deser (
        .clk250   (clk250),
        .rst_n    (rst_sync_n),
        .d        (d),
        .e        (e),
        .clk_word (clk_word),
        .data     (data),
        .edges    (edges)
    );

    bbpd detector (
        .clk_word (clk_word),
        .rst_n    (rst_sync_n),
        .data     (data),
        .edges    (edges),
        .early    (early),
        .late     (late),
        .stray    (stray)
    );

    data_balance balance (
        .clk_word   (clk_word),
        .rst_n      (rst_sync_n),
        .restart    (1'b0),
        .data       (data),
        .unbalanced (unbalanced)
    );

    cdr_filter filter (
        .clk_word       (clk_word),
        .rst_n          (rst_sync_n),
        .early          (early),
        .late           (late),
        .stray          (stray),
        .unbalanced     (unbalanced),
        .fine_preset    (fine_preset),
        .load           (1'b0),
        .lock_count     (lock_count),
        .handover       (1'b0),
        .handover_steps ('0),
        .fine           (fine),
        .tracking       (tracking),
        .frozen         ()
    );

endmodule
