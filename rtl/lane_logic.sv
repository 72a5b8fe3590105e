module lane_logic (
    input  logic        clk250,
    input  logic        clk_ref,
    input  logic        clk_master,
    input  logic        rst_n,
    input  logic [7:0]  d,
    input  logic [7:0]  e,
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,
    output logic        clk_word,
    output logic [7:0]  master_coarse,
    output logic [7:0]  slave_coarse,
    output logic [8:0]  fine,
    output logic [47:0] trim,
    output logic        trained
);

    logic        rst_word_n;
    logic        rst_ref_n;
    logic        rst_master_n;
    logic [31:0] data;
    logic [31:0] edges;
    logic [5:0]  early;
    logic [5:0]  late;
    logic [5:0]  stray;
    logic        unbalanced;

    logic        start;
    logic        relock;
    logic        prbs_clear;
    logic [7:0]  lock_count;
    logic [3:0]  state;
    logic [6:0]  timeouts;

    logic [14:0] master_count;
    logic        master_valid;
    logic        fll_restart;
    logic        fll_start;
    logic        fll_locked;
    logic [7:0]  fll_code;
    logic [14:0] fll_count;

    logic        feed;
    logic        lpf_restart;
    logic        measuring;
    logic [7:0]  master_override;
    logic        handover;
    logic [12:0] handover_steps;

    logic [14:0] word_count;
    logic        word_valid;
    logic        preset_restart;
    logic        preset_start;
    logic        preset_done;
    logic        preset_missed;
    logic [8:0]  preset_code;
    logic [11:0] fine_gain;

    logic        cal_start;
    logic        cal_done;
    logic [7:0]  rail;

    logic        filter_load;
    logic        filter_hold;
    logic        relocking;
    logic [8:0]  filter_preset;
    logic [8:0]  fine_last;
    logic        tracking;
    logic        frozen;

    logic [15:0] prbs_errors;
    logic [7:0]  clean_words;

    logic [3:0]  ref_divider;
    logic        ref_beat;

    // resets, one per clock
    reset_sync word_reset (
        .clk        (clk250),
        .rst_n      (rst_n),
        .rst_sync_n (rst_word_n)
    );

    reset_sync ref_reset (
        .clk        (clk_ref),
        .rst_n      (rst_n),
        .rst_sync_n (rst_ref_n)
    );

    reset_sync master_reset (
        .clk        (clk_master),
        .rst_n      (rst_n),
        .rst_sync_n (rst_master_n)
    );

    // data path
    deser8to32 deser (
        .clk250   (clk250),
        .rst_n    (rst_word_n),
        .d        (d),
        .e        (e),
        .clk_word (clk_word),
        .data     (data),
        .edges    (edges)
    );

    bbpd detector (
        .clk_word (clk_word),
        .rst_n    (rst_word_n),
        .data     (data),
        .edges    (edges),
        .early    (early),
        .late     (late),
        .stray    (stray)
    );

    data_balance balance (
        .clk_word   (clk_word),
        .rst_n      (rst_word_n),
        .restart    (filter_load || filter_hold),
        .data       (data),
        .unbalanced (unbalanced)
    );

    prbs_check prbs (
        .clk_word    (clk_word),
        .rst_n       (rst_word_n),
        .clear       (prbs_clear),
        .data        (data),
        .errors      (prbs_errors),
        .clean_words (clean_words)
    );

    // reference activity, seen in the word domain
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n)
            ref_divider <= '0;
        else
            ref_divider <= ref_divider + 4'd1;
    end

    sync_bit ref_beat_sync (
        .clk   (clk_word),
        .rst_n (rst_word_n),
        .in    (ref_divider[3]),
        .out   (ref_beat)
    );

    // master loop
    // The long count is about 31950 at the target, and its 15 bits leave 2.5 % of headroom. A
    // handover overrides the master to codes within about 1.6 codes (1.6 % at a 1 % step) of its
    // locked code.
    window_counter #(
        .SHORT_WINDOW (400),
        .LONG_WINDOW  (32768)
    ) master_counter (
        .clk_source   (clk_master),
        .rst_source_n (rst_master_n),
        .clk_ref      (clk_ref),
        .rst_ref_n    (rst_ref_n),
        .clk_word     (clk_word),
        .rst_word_n   (rst_word_n),
        .long_window  (measuring),
        .restart      (fll_restart || lpf_restart),
        .count        (master_count),
        .valid        (master_valid)
    );

    fll master_loop (
        .clk_word (clk_word),
        .rst_n    (rst_word_n),
        .start    (fll_start),
        .pause    (measuring),
        .count    (master_count),
        .valid    (master_valid && !measuring),
        .restart  (fll_restart),
        .coarse   (fll_code),
        .locked   (fll_locked)
    );

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n)
            fll_count <= '0;
        else if (master_valid && !measuring)
            fll_count <= master_count;
    end

    assign master_coarse = measuring ? master_override : fll_code;

    coarse_lpf feed_forward (
        .clk_word        (clk_word),
        .rst_n           (rst_word_n),
        .master_code     (fll_code),
        .master_valid    (master_valid),
        .feed            (feed),
        .locked          (trained && tracking && !frozen),
        .fine            (fine),
        .gain            (fine_gain),
        .count           (master_count),
        .valid           (master_valid && measuring),
        .restart         (lpf_restart),
        .measuring       (measuring),
        .master_override (master_override),
        .slave_coarse    (slave_coarse),
        .handover        (handover),
        .handover_steps  (handover_steps)
    );

    // slave preset
    window_counter #(
        .SHORT_WINDOW (8192),
        .LONG_WINDOW  (8192)
    ) word_counter (
        .clk_source   (clk_word),
        .rst_source_n (rst_word_n),
        .clk_ref      (clk_ref),
        .rst_ref_n    (rst_ref_n),
        .clk_word     (clk_word),
        .rst_word_n   (rst_word_n),
        .long_window  (1'b0),
        .restart      (preset_restart),
        .count        (word_count),
        .valid        (word_valid)
    );

    slave_preset preset (
        .clk_word (clk_word),
        .rst_n    (rst_word_n),
        .start    (preset_start),
        .count    (word_count),
        .valid    (word_valid),
        .restart  (preset_restart),
        .code     (preset_code),
        .gain     (fine_gain),
        .busy     (),
        .done     (preset_done),
        .missed   (preset_missed)
    );

    // calibration
    offset_cal calibration (
        .clk_word (clk_word),
        .rst_n    (rst_word_n),
        .start    (cal_start),
        .data     (data),
        .edges    (edges),
        .trim     (trim),
        .rail     (rail),
        .busy     (),
        .done     (cal_done)
    );

    // slave loop
    // A relock loads the filter's own code of the word before, so acquisition restarts
    // where idle held it without a combinational loop through the filter's output mux.
    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n)
            fine_last <= 9'd256;
        else
            fine_last <= fine;
    end

    assign filter_preset = relocking ? fine_last : preset_code;

    cdr_filter filter (
        .clk_word       (clk_word),
        .rst_n          (rst_word_n),
        .early          (early),
        .late           (late),
        .stray          (stray),
        .unbalanced     (unbalanced),
        .fine_preset    (filter_preset),
        .load           (filter_load || filter_hold),
        .lock_count     (lock_count),
        .handover       (handover),
        .handover_steps (handover_steps),
        .fine           (fine),
        .tracking       (tracking),
        .frozen         (frozen)
    );

    sequencer control (
        .clk_word     (clk_word),
        .rst_n        (rst_word_n),
        .start        (start),
        .relock       (relock),
        .ref_beat     (ref_beat),
        .fll_locked   (fll_locked),
        .cal_done     (cal_done),
        .preset_done  (preset_done),
        .tracking     (tracking),
        .frozen       (frozen),
        .clean_words  (clean_words),
        .fine         (fine),
        .state        (state),
        .fll_start    (fll_start),
        .feed         (feed),
        .cal_start    (cal_start),
        .preset_start (preset_start),
        .filter_hold  (filter_hold),
        .relocking    (relocking),
        .filter_load  (filter_load),
        .timeouts     (timeouts),
        .trained      (trained)
    );

    regs registers (
        .clk_word      (clk_word),
        .rst_n         (rst_word_n),
        .write         (reg_write),
        .address       (reg_address),
        .write_data    (reg_write_data),
        .read_data     (reg_read_data),
        .start         (start),
        .relock        (relock),
        .prbs_clear    (prbs_clear),
        .lock_count    (lock_count),
        .state         (state),
        .fll_locked    (fll_locked),
        .tracking      (tracking),
        .frozen        (frozen),
        .cal_done      (cal_done),
        .preset_missed (preset_missed),
        .trained       (trained),
        .rail          (rail),
        .timeouts      (timeouts),
        .master_coarse (master_coarse),
        .slave_coarse  (slave_coarse),
        .fine          (fine),
        .trim          (trim),
        .prbs_errors   (prbs_errors),
        .fll_count     (fll_count),
        .fine_gain     (fine_gain)
    );

endmodule
