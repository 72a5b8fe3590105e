module sequencer #(
    parameter int REF_WORDS     = 256,
    parameter int FLL_WORDS     = 8192,
    parameter int FEED_WORDS    = 16,
    parameter int CAL_WORDS     = 1024,
    parameter int PRESET_WORDS  = 98304,
    parameter int ACQUIRE_WORDS = 1024,
    parameter int RELOCK_WORDS  = 256,
    parameter int LOST_WORDS    = 65536,
    parameter int CLEAN_WORDS   = 16,
    parameter int RAIL_MARGIN   = 4
) (
    input  logic       clk_word,
    input  logic       rst_n,
    input  logic       start,
    input  logic       relock,
    input  logic       ref_beat,
    input  logic       fll_locked,
    input  logic       cal_done,
    input  logic       preset_done,
    input  logic       tracking,
    input  logic       frozen,
    input  logic [7:0] clean_words,
    input  logic [8:0] fine,
    output logic [3:0] state,
    output logic       fll_start,
    output logic       feed,
    output logic       cal_start,
    output logic       preset_start,
    output logic       filter_hold,
    output logic       relocking,
    output logic       filter_load,
    output logic [6:0] timeouts,
    output logic       trained
);

    // A block's done flag from an earlier run is still set when its state is entered again,
    // so it is read only once the start pulse has reached the block.
    localparam int START_WORDS = 3;

    typedef enum logic [3:0] {
        IDLE, REF_CHECK, FLL, FEED, CALIBRATE, PRESET, ACQUIRE, TRACK, RELOCK
    } state_t;

    state_t      current;
    logic [16:0] words;
    logic [2:0]  beats;
    logic        beat_last;
    logic        entered;
    logic        recovering;
    logic        acquired;

    assign state      = current;
    // the filter sits at the preset port until acquisition
    assign filter_hold = current != ACQUIRE && current != TRACK && current != RELOCK;
    assign relocking  = current == RELOCK;
    assign trained    = current == TRACK;

    // A loop slipping once in 30 words still shows 16 clean words between slips, so a fine code
    // against a rail, where the loop has no range left, is not taken as lock.
    assign acquired = tracking && !frozen && int'(clean_words) >= CLEAN_WORDS
                    && int'(fine) >= RAIL_MARGIN && int'(fine) <= 511 - RAIL_MARGIN;

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            current      <= IDLE;
            words        <= '0;
            beats        <= '0;
            beat_last    <= 1'b0;
            entered      <= 1'b0;
            recovering   <= 1'b0;
            fll_start    <= 1'b0;
            feed         <= 1'b0;
            cal_start    <= 1'b0;
            preset_start <= 1'b0;
            filter_load  <= 1'b0;
            timeouts     <= '0;
        end else begin
            beat_last    <= ref_beat;
            fll_start    <= 1'b0;
            feed         <= 1'b0;
            cal_start    <= 1'b0;
            preset_start <= 1'b0;
            filter_load  <= 1'b0;
            entered      <= 1'b0;
            words        <= words + 17'd1;

            // entry actions, one word after the state changes
            if (entered) begin
                case (current)
                    FLL:       fll_start <= 1'b1;
                    FEED:      feed <= 1'b1;
                    CALIBRATE: cal_start <= 1'b1;
                    PRESET:    preset_start <= 1'b1;
                    ACQUIRE:   filter_load <= 1'b1;
                    RELOCK:    filter_load <= 1'b1;
                    default:   ;
                endcase
            end

            if (start) begin
                current    <= REF_CHECK;
                words      <= '0;
                beats      <= '0;
                entered    <= 1'b1;
                recovering <= 1'b0;
                timeouts   <= '0;
            end else if (relock && (current == ACQUIRE || current == TRACK || current == RELOCK)) begin
                current <= RELOCK;
                words   <= '0;
                entered <= 1'b1;
            end else if (current != IDLE && !entered) begin
                case (current)
                    // the reference must toggle before the FLL and the preset count on it
                    REF_CHECK: begin
                        if (ref_beat != beat_last && beats != 3'd7)
                            beats <= beats + 3'd1;
                        if (beats >= 3'd4) begin
                            current <= FLL;
                            words   <= '0;
                            entered <= 1'b1;
                        end else if (int'(words) >= REF_WORDS) begin
                            timeouts[0] <= 1'b1;
                            words       <= '0;
                            beats       <= '0;
                        end
                    end
                    // Without lock the search starts again, so a master that starts late is
                    // still found, and training goes no further.
                    FLL: begin
                        if (fll_locked && int'(words) >= START_WORDS) begin
                            current <= FEED;
                            words   <= '0;
                            entered <= 1'b1;
                        end else if (int'(words) >= FLL_WORDS) begin
                            timeouts[1] <= 1'b1;
                            words       <= '0;
                            entered     <= 1'b1;
                        end
                    end
                    FEED: begin
                        if (int'(words) >= FEED_WORDS) begin
                            if (recovering)
                                current <= PRESET;
                            else
                                current <= CALIBRATE;
                            words   <= '0;
                            entered <= 1'b1;
                        end
                    end
                    CALIBRATE: begin
                        if ((cal_done && int'(words) >= START_WORDS) || int'(words) >= CAL_WORDS) begin
                            timeouts[2] <= timeouts[2] | !cal_done;
                            current     <= PRESET;
                            words       <= '0;
                            entered     <= 1'b1;
                        end
                    end
                    PRESET: begin
                        if ((preset_done && int'(words) >= START_WORDS) || int'(words) >= PRESET_WORDS) begin
                            timeouts[3] <= timeouts[3] | !preset_done;
                            current     <= ACQUIRE;
                            words       <= '0;
                            entered     <= 1'b1;
                        end
                    end
                    // The clean words must fall inside the state, because the preset's
                    // words before it are not the partner's data.
                    ACQUIRE: begin
                        if (acquired && int'(words) >= CLEAN_WORDS) begin
                            current    <= TRACK;
                            words      <= '0;
                            recovering <= 1'b0;
                        end else if (int'(words) >= ACQUIRE_WORDS) begin
                            timeouts[4] <= 1'b1;
                            words       <= '0;
                        end
                    end
                    // A frozen loop whose partner sends clean data again is relocked, because a
                    // phase parked on one side of the crossing may never reverse the votes that
                    // would release it. Frozen this long otherwise means the partner has gone.
                    TRACK: begin
                        if (frozen && int'(clean_words) >= CLEAN_WORDS) begin
                            current <= RELOCK;
                            words   <= '0;
                            entered <= 1'b1;
                        end else if (!frozen)
                            words <= '0;
                        else if (int'(words) >= LOST_WORDS)
                            timeouts[6] <= 1'b1;
                    end
                    // On a relock time-out the slave takes the FLL's code again and the
                    // preset reruns, because a change during idle may have left the
                    // slave beyond the reach of acquisition.
                    RELOCK: begin
                        if (acquired && int'(words) >= START_WORDS) begin
                            current <= TRACK;
                            words   <= '0;
                        end else if (int'(words) >= RELOCK_WORDS) begin
                            timeouts[5] <= 1'b1;
                            recovering  <= 1'b1;
                            current     <= FEED;
                            words       <= '0;
                            entered     <= 1'b1;
                        end
                    end
                    default: current <= IDLE;
                endcase
            end
        end
    end

endmodule
