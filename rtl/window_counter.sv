module window_counter #(
    parameter int SHORT_WINDOW = 400,
    parameter int LONG_WINDOW  = 16384,
    parameter int WIDTH        = 15
) (
    input  logic             clk_source,
    input  logic             rst_source_n,
    input  logic             clk_ref,
    input  logic             rst_ref_n,
    input  logic             clk_word,
    input  logic             rst_word_n,
    input  logic             long_window,
    input  logic             restart,
    output logic [WIDTH-1:0] count,
    output logic             valid
);

    logic [WIDTH-1:0] source_count;
    logic [WIDTH-1:0] source_gray;
    logic [WIDTH-1:0] gray_capture;
    logic [WIDTH-1:0] gray_seen;
    logic [WIDTH-1:0] seen;
    logic [WIDTH-1:0] start;
    logic [WIDTH-1:0] result;
    logic [14:0]      ticks;
    logic             result_toggle;
    logic             result_epoch;
    logic             epoch;
    logic             window_long;
    logic             request;
    logic             request_long;
    logic             request_seen;
    logic             request_last;
    logic             result_seen;
    logic             result_last;

    // free-running count, Gray-coded for the crossing
    always_ff @(posedge clk_source or negedge rst_source_n) begin
        if (!rst_source_n) begin
            source_count <= '0;
            source_gray  <= '0;
        end else begin
            source_count <= source_count + 1'b1;
            source_gray  <= (source_count + 1'b1) ^ ((source_count + 1'b1) >> 1);
        end
    end

    // reference domain
    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            gray_capture <= '0;
            gray_seen    <= '0;
        end else begin
            gray_capture <= source_gray;
            gray_seen    <= gray_capture;
        end
    end

    for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
        assign seen[i] = ^gray_seen[WIDTH-1:i];
    end

    sync_bit request_sync (
        .clk   (clk_ref),
        .rst_n (rst_ref_n),
        .in    (request),
        .out   (request_seen)
    );

    always_ff @(posedge clk_ref or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            request_last  <= 1'b0;
            epoch         <= 1'b0;
            window_long   <= 1'b0;
            ticks         <= '0;
            start         <= '0;
            result        <= '0;
            result_epoch  <= 1'b0;
            result_toggle <= 1'b0;
        end else begin
            request_last <= request_seen;
            if (request_seen != request_last) begin
                // request_long is held since the toggle was launched
                epoch       <= request_seen;
                window_long <= request_long;
                ticks       <= '0;
                start       <= seen;
            end else if (int'(ticks) == (window_long ? LONG_WINDOW : SHORT_WINDOW) - 1) begin
                ticks         <= '0;
                start         <= seen;
                result        <= seen - start;
                result_epoch  <= epoch;
                result_toggle <= !result_toggle;
            end else begin
                ticks <= ticks + 1'b1;
            end
        end
    end

    // word domain
    sync_bit result_sync (
        .clk   (clk_word),
        .rst_n (rst_word_n),
        .in    (result_toggle),
        .out   (result_seen)
    );

    always_ff @(posedge clk_word or negedge rst_word_n) begin
        if (!rst_word_n) begin
            request      <= 1'b0;
            request_long <= 1'b0;
            result_last  <= 1'b0;
            count        <= '0;
            valid        <= 1'b0;
        end else begin
            result_last <= result_seen;
            valid       <= 1'b0;
            if (restart) begin
                request      <= !request;
                request_long <= long_window;
            end else if (result_seen != result_last && result_epoch == request) begin
                // result and its epoch are held for a whole window
                count <= result;
                valid <= 1'b1;
            end
        end
    end

endmodule
