module cdr_filter #(
    // integral gains in units of 2^-FRACTION fine steps
    parameter int FRACTION             = 4,
    parameter int ACQUIRE_PROPORTIONAL = 3,
    parameter int ACQUIRE_INTEGRAL     = 4,
    parameter int TRACK_PROPORTIONAL   = 1,
    parameter int TRACK_INTEGRAL       = 1,
    // a tracking word with fewer than STRONG_VOTES more votes one way than the other adds
    // TRACK_WEAK before rounding, in place of the proportional step
    parameter int TRACK_WEAK           = 8,
    parameter int STRONG_VOTES         = 15,
    parameter int HOLD_WORDS           = 8,
    parameter int RUN_LIMIT            = 128,
    parameter int GOOD_RUN             = 16,
    parameter int DRIFT_LIMIT          = 16,
    parameter int AVERAGE_SHIFT        = 6,
    parameter int DELAY_WORDS          = 256,
    // Strays add to a noise count that loses one a word. Data gives none, so the count stays at
    // zero while the loop is locked; a silent partner's residual offsets give 2.4 or more a word
    // with every trim within half a step, so the count passes NOISE_LIMIT in about 25 words.
    parameter int NOISE_LIMIT          = 32,
    parameter int NOISE_TOP            = 63
) (
    input  logic        clk_word,
    input  logic        rst_n,
    input  logic [5:0]  early,
    input  logic [5:0]  late,
    input  logic [5:0]  stray,
    input  logic        unbalanced,
    input  logic [8:0]  fine_preset,
    input  logic        load,
    input  logic [7:0]  lock_count,
    input  logic        handover,
    input  logic [12:0] handover_steps,
    output logic [8:0]  fine,
    output logic        tracking,
    output logic        frozen
);

    localparam int WIDTH   = 9 + FRACTION;
    localparam int TOP     = (1 << WIDTH) - 1;
    localparam int MAXCODE = 511;
    localparam int HALF    = 1 << (FRACTION - 1);
    localparam int AVERAGE = WIDTH + AVERAGE_SHIFT;

    logic [WIDTH-1:0]   integral;
    logic [WIDTH-1:0]   integral_next;
    logic [AVERAGE-1:0] average;
    logic [AVERAGE-1:0] average_next;
    logic [WIDTH-1:0]   snapshot;
    logic [WIDTH-1:0]   reference;
    logic [WIDTH-1:0]   restored;
    logic [8:0]         fine_held;
    logic [8:0]         fine_next;
    logic               loaded;
    logic [7:0]         words;
    logic [8:0]         delay;
    logic               holding;
    logic [1:0]         first_sign;
    logic [1:0]         run_sign;
    logic [7:0]         run;
    logic [5:0]         noise;
    logic [5:0]         noise_next;

    int proportional_gain;
    int integral_gain;
    int direction;
    int margin;
    int shift;
    int sum;
    int code;
    int drift;
    int noisy;

    logic reversed;
    logic quiet;
    logic good;
    logic trip;
    logic release_hold;

    function automatic logic [WIDTH-1:0] clamp(input int value);
        if (value < 0)
            return '0;
        else if (value > TOP)
            return WIDTH'(TOP);
        else
            return WIDTH'(value);
    endfunction

    function automatic logic [8:0] rounded(input logic [WIDTH-1:0] value);
        return 9'((int'(value) + HALF) >> FRACTION);
    endfunction

    // votes and gains
    always_comb begin
        proportional_gain = tracking ? TRACK_PROPORTIONAL : ACQUIRE_PROPORTIONAL;
        integral_gain     = tracking ? TRACK_INTEGRAL : ACQUIRE_INTEGRAL;

        if (late > early)
            direction = 1;
        else if (early > late)
            direction = -1;
        else
            direction = 0;
        margin = late > early ? int'(late) - int'(early) : int'(early) - int'(late);

        // signed handover shift, sign-extended from 13 bits
        shift = handover ? int'($signed(handover_steps)) : 0;

        release_hold = !holding || tracking
                       || (first_sign == 2'b01 && direction < 0)
                       || (first_sign == 2'b11 && direction > 0)
                       || int'(words) >= HOLD_WORDS;

        sum = int'(integral) + shift;
        if (release_hold && direction > 0)
            sum = sum + integral_gain;
        else if (release_hold && direction < 0)
            sum = sum - integral_gain;
        integral_next = clamp(sum);

        // A weak word in tracking only steps to the code on its side of the integrator, which
        // keeps the dither small, while a strong word still gets the whole proportional step.
        if (tracking && margin < STRONG_VOTES)
            code = (int'(integral_next) + HALF + direction * TRACK_WEAK) >> FRACTION;
        else
            code = ((int'(integral_next) + HALF) >> FRACTION) + direction * proportional_gain;
        if (code < 0)
            fine_next = 9'd0;
        else if (code > MAXCODE)
            fine_next = 9'(MAXCODE);
        else
            fine_next = 9'(code);
    end

    // lock guard
    // Votes that are noise lean as the residual offsets do without being one-sided, so a silent
    // line trips the guard: by its strays while its data samplers read both values, and by the
    // balance flag once one of them leans to a value. The saved value follows only quiet words,
    // and a frozen loop is released only once the line is quiet again.
    always_comb begin
        noisy      = int'(noise) + int'(stray) - 1;
        noise_next = noisy < 0 ? 6'd0 : noisy > NOISE_TOP ? 6'(NOISE_TOP) : 6'(noisy);
        quiet      = noise == '0 && !unbalanced;
        reversed   = (run_sign == 2'b01 && direction < 0) || (run_sign == 2'b11 && direction > 0);
        good       = tracking && !frozen && int'(run) < GOOD_RUN && quiet;
        drift      = int'(integral) - int'(reference);
        trip       = tracking && !frozen
                     && (int'(run) >= RUN_LIMIT || drift > (DRIFT_LIMIT << FRACTION)
                         || -drift > (DRIFT_LIMIT << FRACTION) || int'(noise) >= NOISE_LIMIT
                         || unbalanced);
        restored = clamp(int'(reference) + shift);

        // slow average, scaled by 2^AVERAGE_SHIFT
        average_next = AVERAGE'(int'(average) + shift * (1 << AVERAGE_SHIFT));
        if (good)
            average_next = AVERAGE'(int'(average_next) + int'(integral)
                                    - (int'(average) >> AVERAGE_SHIFT));
    end

    // The flops reset to constants and the preset reaches the output through a mux until the
    // first word clock, so no flop needs an asynchronous load from a port.
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            loaded     <= 1'b0;
            integral   <= '0;
            fine_held  <= '0;
            words      <= '0;
            tracking   <= 1'b0;
            holding    <= 1'b1;
            first_sign <= 2'b00;
            frozen     <= 1'b0;
            run        <= '0;
            run_sign   <= 2'b00;
            average    <= '0;
            snapshot   <= '0;
            reference  <= '0;
            delay      <= '0;
        end else if (!loaded || load) begin
            loaded     <= 1'b1;
            integral   <= {fine_preset, {FRACTION{1'b0}}};
            fine_held  <= fine_preset;
            average    <= {fine_preset, {(FRACTION + AVERAGE_SHIFT){1'b0}}};
            snapshot   <= {fine_preset, {FRACTION{1'b0}}};
            reference  <= {fine_preset, {FRACTION{1'b0}}};
            words      <= 8'd1;
            tracking   <= lock_count <= 8'd1;
            holding    <= 1'b1;
            first_sign <= 2'b00;
            frozen     <= 1'b0;
            run        <= '0;
            run_sign   <= 2'b00;
            delay      <= '0;
        end else if (frozen && reversed && quiet) begin
            // votes reversed, so reacquire from the restored value
            integral   <= restored;
            fine_held  <= rounded(restored);
            average    <= average_next;
            snapshot   <= clamp(int'(snapshot) + shift);
            reference  <= restored;
            words      <= 8'd1;
            tracking   <= lock_count <= 8'd1;
            holding    <= 1'b1;
            first_sign <= 2'b00;
            frozen     <= 1'b0;
            run        <= '0;
            run_sign   <= 2'b00;
            delay      <= '0;
        end else if (frozen || trip) begin
            // hold the restored value, handovers still applied
            frozen    <= 1'b1;
            integral  <= restored;
            fine_held <= rounded(restored);
            average   <= average_next;
            snapshot  <= clamp(int'(snapshot) + shift);
            reference <= restored;
            if (direction != 0)
                run_sign <= direction > 0 ? 2'b01 : 2'b11;
        end else begin
            integral  <= integral_next;
            fine_held <= fine_next;
            average   <= average_next;

            // acquisition
            if (!tracking) begin
                words    <= words + 8'd1;
                tracking <= (words + 8'd1) >= lock_count;
            end
            if (release_hold)
                holding <= 1'b0;
            if (first_sign == 2'b00 && direction != 0)
                first_sign <= direction > 0 ? 2'b01 : 2'b11;

            // one-sided run
            if (direction != 0) begin
                run_sign <= direction > 0 ? 2'b01 : 2'b11;
                if (reversed || run_sign == 2'b00)
                    run <= 8'd1;
                else if (int'(run) < RUN_LIMIT)
                    run <= run + 8'd1;
            end

            // delayed copy of the average while lock is good
            if (good && int'(delay) == DELAY_WORDS - 1) begin
                delay     <= '0;
                reference <= clamp(int'(snapshot) + shift);
                snapshot  <= clamp((int'(average_next) + (1 << (AVERAGE_SHIFT - 1))) >> AVERAGE_SHIFT);
            end else begin
                if (good)
                    delay <= delay + 9'd1;
                reference <= clamp(int'(reference) + shift);
                snapshot  <= clamp(int'(snapshot) + shift);
            end
        end
    end

    // the noise count is the line's, not the loop's, so a load does not clear it
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n)
            noise <= '0;
        else
            noise <= noise_next;
    end

    assign fine = loaded ? fine_held : fine_preset;

endmodule
