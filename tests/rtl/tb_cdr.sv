`timescale 1ps/1ps

module tb_cdr;

    localparam real STEP_UI = 0.0058;
    localparam real WINDOW  = 0.02;
    localparam int  PRESET  = 301;

    logic       clk250 = 1'b0;
    logic       rst_n  = 1'b0;
    logic [7:0] d = '0;
    logic [7:0] e = '0;
    logic [8:0] fine_preset = 9'(PRESET);
    logic [7:0] lock_count  = 8'd32;
    wire        clk_word;
    wire  [8:0] fine;
    wire        tracking;

    slave_loop dut (
        .clk250      (clk250),
        .rst_n       (rst_n),
        .d           (d),
        .e           (e),
        .fine_preset (fine_preset),
        .lock_count  (lock_count),
        .clk_word    (clk_word),
        .fine        (fine),
        .tracking    (tracking)
    );

    always #2000 clk250 = ~clk250;

    // prbs7 pattern
    bit pattern [0:126];

    initial begin : build_pattern
        bit [6:0] state;
        state = 7'h7f;
        for (int i = 0; i < 127; i++) begin
            pattern[i] = state[6];
            state = {state[5:0], state[6] ^ state[5]};
        end
    end

    // phase model
    real    lag;
    real    ppm;
    real    step_ppm;
    int     step_word;
    bit     closed;
    bit     running;
    integer seed;
    longint bit_count;
    int     word;
    logic [7:0] d_pipe;
    logic [7:0] e_pipe;

    function automatic bit transmitted(longint m);
        longint r;
        r = m % 127;
        if (r < 0)
            r = r + 127;
        return pattern[r];
    endfunction

    // a sample within WINDOW of a transition reads at random
    function automatic bit decide(real x);
        longint m;
        real    fraction;
        m = longint'($floor(x));
        fraction = x - m;
        if (fraction < WINDOW && transmitted(m - 1) != transmitted(m))
            return $random(seed) & 1;
        if (fraction > 1.0 - WINDOW && transmitted(m) != transmitted(m + 1))
            return $random(seed) & 1;
        return transmitted(m);
    endfunction

    // statistics per word
    int  settle;
    int  quiet;
    int  eye;
    bit  slipped;
    real peak;
    real low;
    real high;
    int  fine_start;
    int  fine_stop;

    function automatic real wrapped(real x);
        return x - $floor(x + 0.5);
    endfunction

    task automatic record_word();
        real w;
        int  index;
        w = wrapped(lag);
        index = $rtoi($floor(lag + 0.5));
        if (word == step_word)
            ppm = step_ppm;
        if (word == 8)
            fine_start = fine;
        if (word == 72)
            fine_stop = fine;
        if (word == settle)
            eye = index;
        if (word >= settle) begin
            if (index != eye)
                slipped = 1'b1;
            if (w > peak)
                peak = w;
            if (-w > peak)
                peak = -w;
        end
        if (word >= quiet) begin
            if (w < low)
                low = w;
            if (w > high)
                high = w;
        end
        word = word + 1;
    endtask

    // The lag is the sampling instant minus the eye centre in UI, positive
    // when the clock is late. A higher fine code runs the ring faster and so
    // takes the lag down; a positive ppm is data faster than the ring.
    always @(posedge clk250) begin
        if (running) begin
            d <= #200 d_pipe;
            e <= #200 e_pipe;
            for (int k = 0; k < 8; k++) begin
                d_pipe[k] = decide(bit_count + 0.5 + lag);
                e_pipe[k] = decide(bit_count + 1.0 + lag);
                lag = lag + ppm * 1.0e-6;
                if (closed)
                    lag = lag - (int'(fine) - PRESET) * STEP_UI / 32.0;
                bit_count = bit_count + 1;
                if (bit_count % 32 == 0)
                    record_word();
            end
        end
    end

    int passed = 0;
    int failed = 0;

    task automatic verdict(input string name, input bit ok, input string detail);
        if (ok)
            passed = passed + 1;
        else
            failed = failed + 1;
        $display("%-20s %s  %s", name, ok ? "pass" : "FAIL", detail);
    endtask

    task automatic start(input real start_lag, input real start_ppm, input bit loop_closed,
                         input int case_seed, input int lock);
        running   = 1'b0;
        rst_n     = 1'b0;
        lag       = start_lag;
        ppm       = start_ppm;
        step_ppm  = start_ppm;
        step_word = -1;
        closed    = loop_closed;
        seed      = case_seed;
        bit_count = 0;
        word      = 0;
        slipped   = 1'b0;
        peak      = 0.0;
        low       = 1.0;
        high      = -1.0;
        d_pipe    = '0;
        e_pipe    = '0;
        lock_count = 8'(lock);
        repeat (4) @(posedge clk250);
        #1000;
        rst_n   = 1'b1;
        running = 1'b1;
    endtask

    task automatic run_words(input int words);
        wait (word >= words);
        @(posedge clk250);
        running = 1'b0;
    endtask

    // open loop with the clock held off the eye centre
    task automatic vote_case(input string name, input real start_lag, input int lock,
                             input int first_step, input int slope);
        int  first;
        bit  ok;
        settle = 1 << 30;
        quiet  = 1 << 30;
        start(start_lag, 0.0, 1'b0, 11, lock);
        wait (fine != 9'(PRESET));
        first = int'(fine) - PRESET;
        run_words(80);
        ok = first == first_step
             && fine_stop - fine_start >= slope - 1
             && fine_stop - fine_start <= slope + 1;
        verdict(name, ok, $sformatf("lag %+.2f UI, first step %0d, %0d steps in 64 words",
                                    start_lag, first, fine_stop - fine_start));
    endtask

    task automatic loop_case(input string name, input real start_lag, input real start_ppm,
                             input real later_ppm, input int change_word, input int words,
                             input int case_seed, input real peak_limit);
        bit ok;
        settle = 64;
        quiet  = change_word >= 0 ? change_word + 128 : 128;
        start(start_lag, start_ppm, 1'b1, case_seed, 32);
        step_ppm  = later_ppm;
        step_word = change_word;
        run_words(words);
        ok = !slipped && peak <= peak_limit && tracking && (high - low) <= 0.1;
        verdict(name, ok, $sformatf("slip %0d, peak %.3f UI, dither %.3f UI p-p, fine %0d",
                                    slipped, peak, high - low, fine));
    endtask

    initial begin
        wait (pattern[126] !== 1'bx);

        start(0.0, 0.0, 1'b1, 3, 32);
        verdict("preset", fine == 9'(PRESET) && !tracking, $sformatf("fine %0d at release", fine));
        run_words(1);

        // one-sided votes hold the acquisition integral until word 8
        vote_case("vote_late", 0.25, 255, 3, 16);
        vote_case("vote_early", -0.25, 255, -3, -16);
        vote_case("vote_late_tracking", 0.25, 1, 1, 4);
        vote_case("vote_early_tracking", -0.25, 1, -1, -4);

        loop_case("lock_late_fast", 0.3, 200.0, 200.0, -1, 1200, 21, 0.1);
        loop_case("lock_late_slow", 0.3, -200.0, -200.0, -1, 1200, 22, 0.1);
        loop_case("lock_early_fast", -0.3, 200.0, 200.0, -1, 1200, 23, 0.1);
        loop_case("lock_early_slow", -0.3, -200.0, -200.0, -1, 1200, 24, 0.1);
        loop_case("track_plus_300", 0.0, 0.0, 300.0, 100, 3000, 31, 0.1);
        loop_case("track_minus_300", 0.0, 0.0, -300.0, 100, 3000, 32, 0.1);
        loop_case("acquire_plus_300", 0.0, 300.0, 300.0, -1, 3000, 33, 0.1);
        loop_case("acquire_minus_300", 0.0, -300.0, -300.0, -1, 3000, 34, 0.1);
        loop_case("handover_400", 0.0, 0.0, 400.0, 100, 1200, 36, 0.25);
        loop_case("dither_zero", 0.0, 0.0, 0.0, -1, 3000, 35, 0.1);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "rtl testbench failed");
        $finish;
    end

endmodule
