module bbpd (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [31:0] data,
    input  logic [31:0] edges,
    output logic [5:0]  early,
    output logic [5:0]  late,
    output logic [5:0]  stray
);

    logic        last_data;
    logic        last_edge;
    logic [32:0] bits;
    logic [31:0] samples;
    logic [31:0] crossing;
    logic [31:0] first_side;

    // the last edge of the previous word sits before data[0]
    assign bits    = {data, last_data};
    assign samples = {edges[30:0], last_edge};

    // Alexander votes. Over a transition between bits[k] and bits[k+1], an edge sample equal
    // to bits[k] was taken before the transition, so the clock is early and the ring must slow
    // down (fine code down). An edge sample equal to bits[k+1] means the clock is late and the
    // ring must speed up (fine code up).
    assign crossing   = bits[32:1] ^ bits[31:0];
    assign first_side = ~(samples ^ bits[31:0]);
    assign early      = 6'($countones(crossing & first_side));
    assign late       = 6'($countones(crossing & ~first_side));

    // An edge sample between two equal bits that differs from them is a stray. Data keeps the
    // line on one side between equal bits, so a locked loop sees none; a silent partner, whose
    // samplers decide on their residual offsets and noise, gives a few in every word.
    assign stray      = 6'($countones(~crossing & ~first_side));

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            last_data <= 1'b0;
            last_edge <= 1'b0;
        end else begin
            last_data <= data[31];
            last_edge <= edges[31];
        end
    end

endmodule
