`timescale 1ps/1ps

// d_cosim maps its pins to the leftmost bit of a vector first, so ascending
// ranges make pin k of the instance line bit k here.
module lane_logic_cosim #(
    parameter int LOCK_COUNT = 32
) (
    input  wire [0:26] pins_in,
    output wire [0:10] pins_out
);

    wire [8:0] fine;
    wire       clk_word;
    wire       tracking;

    slave_loop core (
        .clk250      (pins_in[0]),
        .rst_n       (pins_in[1]),
        .d           ({pins_in[9], pins_in[8], pins_in[7], pins_in[6],
                       pins_in[5], pins_in[4], pins_in[3], pins_in[2]}),
        .e           ({pins_in[17], pins_in[16], pins_in[15], pins_in[14],
                       pins_in[13], pins_in[12], pins_in[11], pins_in[10]}),
        .fine_preset ({pins_in[26], pins_in[25], pins_in[24], pins_in[23], pins_in[22],
                       pins_in[21], pins_in[20], pins_in[19], pins_in[18]}),
        .lock_count  (8'(LOCK_COUNT)),
        .clk_word    (clk_word),
        .fine        (fine),
        .tracking    (tracking)
    );

    assign pins_out = {fine[0], fine[1], fine[2], fine[3], fine[4], fine[5], fine[6],
                       fine[7], fine[8], clk_word, tracking};

endmodule
