// Start-up and calibration sequencer

module bearclk_seq #(
    parameter int BIAS_CYCLES = 256,
    parameter int BAND_WAIT = 64,
    parameter int BAND_WINDOW = 128,
    parameter int LOCK_WINDOW = 64,
    parameter int LOCK_GOOD = 4,
    parameter int ACQUIRE_WINDOWS = 16,
    parameter int ACK_TIMEOUT = 16,
    parameter int ALIGN_CYCLES = 4,
    parameter int TRACK_VOTES = 8,
    parameter int PHASE_RUN = 64,
    parameter int PHASE_WINDOW = 64,
    parameter int PHASE_FLAGS = 16
) (
    input  logic       ref_clk,
    input  logic       rst_n,

    // settings
    input  logic       enable,
    input  logic       sar_test,
    input  logic       band_override,
    input  logic [3:0] band_value,
    input  logic       trim_override,
    input  logic [6:0] trim_value,
    input  logic [7:0] settle_wait,
    input  logic       restart_search,
    input  logic       restart_trim,
    input  logic [4:0] sticky_clear,    // ref stopped, timeout, phase, search, loss

    // synchronised inputs
    input  logic       sample,
    input  logic       phase_flag,
    input  logic       ref_lost,
    input  logic       done,
    input  logic [9:0] count,

    // counter gate and watchdog
    output logic       gate,
    output logic       arm,
    output logic       ref_lost_ack,

    // analog controls, before their output flops
    output logic       en,
    output logic       pfd_en,
    output logic       preset,
    output logic       div_reset,
    output logic [3:0] band,
    output logic [6:0] trim,
    output logic       trim_trial,
    output logic       lock,

    // status
    output logic [3:0] state_code,
    output logic       loss_of_lock,
    output logic       out_of_range,
    output logic       search_failed,
    output logic       phase_standing,
    output logic       count_timeout,
    output logic       ref_stopped
);

    typedef enum logic [3:0] {
        IDLE    = 4'd0,
        BIAS    = 4'd1,
        SEARCH  = 4'd2,
        ALIGN   = 4'd3,
        ACQUIRE = 4'd4,
        SETTLE  = 4'd5,
        TRIM    = 4'd6,
        CONFIRM = 4'd7,
        LOCKED  = 4'd8,
        FAILED  = 4'd9
    } state_t;

    typedef enum logic [1:0] {
        WIN_IDLE,
        WIN_GATE,
        WIN_ACK
    } window_t;

    localparam logic [9:0] TARGET = 10'(BAND_WINDOW);
    localparam logic [9:0] LOCK_COUNT = 10'(LOCK_WINDOW);

    state_t state;
    logic [11:0] timer;

    // window engine
    window_t window;
    logic       window_start;
    logic [7:0] window_length;
    logic [7:0] window_timer;
    logic       window_done;
    logic       window_bad;
    logic [9:0] window_count;
    logic       done_start;
    logic       window_stale;

    // band search
    logic [2:0] search_step;
    logic       search_waiting;
    logic [3:0] search_band;
    logic [9:0] band_error;
    logic [9:0] kept_error;
    logic       search_keep;
    logic [3:0] search_clear;
    logic [3:0] search_next;
    logic [9:0] count_error;
    logic       retry;

    // acquire and lock windows
    logic [4:0] acquire_count;
    logic [2:0] good_run;
    logic       window_exact;
    logic       window_lost;

    // SAR and tracking
    logic [9:0] period_count;
    logic [9:0] period_last;
    logic [6:0] vote_length;
    logic [6:0] ones;
    logic [6:0] ones_next;
    logic [2:0] sar_bit;
    logic [6:0] code;
    logic       trial;
    logic [6:0] sar_result;
    logic [3:0] track_run;
    logic       track_up;
    logic       voted;
    logic       vote_up;
    logic       vote_down;
    logic       pinned_up;
    logic       pinned_down;
    logic [6:0] phase_run;
    logic       phase_stuck;
    logic [5:0] flag_cycle;
    logic [4:0] flag_count;
    logic       phase_out;
    logic       phase_restart;
    logic       sar_in_range;
    logic       ref_lost_seen;
    logic       sample_last;
    logic       sar_test_last;
    logic       period_restart;

    // restarts
    logic       monitored;
    logic       go_search;
    logic       window_abort;

    assign vote_length = sar_test ? 7'd32 : 7'd64;
    assign period_restart = sar_test != sar_test_last;
    assign period_last = sar_test ? 10'd127 : 10'd511;
    assign ones_next = ones + 7'(sample);
    assign vote_down = ones_next > (vote_length >> 1);
    assign vote_up = ones_next < (vote_length >> 1);
    assign pinned_up = code == 7'd127 && !trial;
    assign pinned_down = code == 7'd0 && trial;
    assign sar_result = vote_down ? code & 7'h7e : code;

    assign count_error = (window_count > LOCK_COUNT) ? window_count - LOCK_COUNT
                                                     : LOCK_COUNT - window_count;
    assign window_exact = !window_bad && window_count == LOCK_COUNT;
    assign window_lost = window_bad || count_error >= 10'd2;
    assign band_error = (window_count > TARGET) ? window_count - TARGET : TARGET - window_count;

    // next band of the binary search
    assign search_keep = window_bad || window_count > TARGET;
    assign search_clear = search_keep ? search_band : search_band & ~(4'b1000 >> search_step[1:0]);
    assign search_next = (search_step == 3'd3) ? search_clear
                                               : search_clear | (4'b0100 >> search_step[1:0]);

    // a standing phase error that the trim can't follow
    assign phase_stuck = state == LOCKED && !trim_override && phase_run >= 7'(PHASE_RUN)
                         && ((sample && pinned_down) || (!sample && pinned_up));

    // Fire on the flag that passes PHASE_FLAGS in a window, not at the window's end, so that
    // a standing error clears LOCK within one window of its start wherever it falls.
    assign phase_out = state == LOCKED && phase_flag && flag_count == 5'(PHASE_FLAGS);

    // Restart only after an in-range trim without trim_override. Otherwise the error is only
    // flagged, because a new search would end at the same code.
    assign phase_restart = (phase_stuck || phase_out) && sar_in_range && !trim_override;

    // back to the band search
    assign monitored = state == SETTLE || state == TRIM || state == CONFIRM || state == LOCKED;
    always_comb begin
        go_search = 1'b0;
        if (state == ACQUIRE && window_done && !(window_exact && good_run == 3'(LOCK_GOOD - 1))
                && acquire_count == 5'(ACQUIRE_WINDOWS - 1) && !retry)
            go_search = 1'b1;
        if (monitored && window_done && window_lost)
            go_search = 1'b1;
        if (ref_lost && !ref_lost_seen && (monitored || state == ACQUIRE))
            go_search = 1'b1;
        if (restart_search && state != IDLE && state != BIAS)
            go_search = 1'b1;
        if (phase_restart)
            go_search = 1'b1;
    end
    assign window_abort = go_search || !enable;

    // Decode the controls from the state. The decode glitches while the state bits
    // resolve, so bearclk_ctrl launches every control from its own flop.
    always_comb begin
        en = 1'b1;
        pfd_en = 1'b0;
        preset = 1'b1;
        div_reset = 1'b0;
        lock = 1'b0;
        arm = 1'b0;
        case (state)
            IDLE: begin
                en = 1'b0;
                div_reset = 1'b1;
            end
            BIAS, FAILED: div_reset = 1'b1;
            // Release the divider in ALIGN's last cycle, which its rising-edge flop turns
            // into a release on the edge that starts ACQUIRE.
            ALIGN: div_reset = timer != 12'd0 || window_abort;
            // SEARCH lasts one cycle under band_override, so the divider stays in reset
            SEARCH: div_reset = band_override;
            ACQUIRE, SETTLE, TRIM, CONFIRM: begin
                pfd_en = 1'b1;
                preset = 1'b0;
                arm = 1'b1;
            end
            LOCKED: begin
                pfd_en = 1'b1;
                preset = 1'b0;
                arm = 1'b1;
                lock = 1'b1;
            end
            default: ;
        endcase
    end

    assign state_code = state;
    assign trim = trim_override ? trim_value : code;
    assign trim_trial = trial && !trim_override;
    assign ref_lost_ack = ref_lost_seen;

    // count window with handshake time-out
    // An acknowledge that moves while the gate is open is left over from an earlier
    // window (fb stopped and came back), so the window is marked bad.
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            window <= WIN_IDLE;
            gate <= 1'b0;
            window_timer <= '0;
            window_done <= 1'b0;
            window_bad <= 1'b0;
            window_count <= '0;
            done_start <= 1'b0;
            window_stale <= 1'b0;
            count_timeout <= 1'b0;
        end else begin
            window_done <= 1'b0;
            if (sticky_clear[3])
                count_timeout <= 1'b0;
            if (window_abort) begin
                gate <= 1'b0;
                window <= WIN_IDLE;
            end else case (window)
                WIN_IDLE:
                    if (window_start) begin
                        gate <= 1'b1;
                        window_timer <= window_length - 8'd1;
                        done_start <= done;
                        window_stale <= 1'b0;
                        window <= WIN_GATE;
                    end
                WIN_GATE: begin
                    if (done != done_start) begin
                        window_stale <= 1'b1;
                        done_start <= done;
                    end
                    if (window_timer == 8'd0) begin
                        gate <= 1'b0;
                        window_timer <= 8'(ACK_TIMEOUT);
                        window <= WIN_ACK;
                    end else begin
                        window_timer <= window_timer - 8'd1;
                    end
                end
                WIN_ACK:
                    if (done != done_start) begin
                        window_done <= 1'b1;
                        window_bad <= window_stale;
                        window_count <= count;
                        window <= WIN_IDLE;
                    end else if (window_timer == 8'd0) begin
                        window_done <= 1'b1;
                        window_bad <= 1'b1;
                        window_count <= '0;
                        count_timeout <= 1'b1;
                        window <= WIN_IDLE;
                    end else begin
                        window_timer <= window_timer - 8'd1;
                    end
                default: window <= WIN_IDLE;
            endcase
        end
    end

    // sequencer
    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            timer <= '0;
            window_start <= 1'b0;
            window_length <= 8'(LOCK_WINDOW);
            search_step <= '0;
            search_waiting <= 1'b0;
            search_band <= '0;
            kept_error <= '0;
            retry <= 1'b0;
            band <= '0;
            acquire_count <= '0;
            good_run <= '0;
            period_count <= '0;
            ones <= '0;
            sar_bit <= '0;
            code <= 7'd64;
            trial <= 1'b0;
            track_run <= '0;
            track_up <= 1'b0;
            voted <= 1'b0;
            phase_run <= '0;
            flag_cycle <= '0;
            flag_count <= '0;
            sar_in_range <= 1'b0;
            sample_last <= 1'b0;
            sar_test_last <= 1'b0;
            loss_of_lock <= 1'b0;
            out_of_range <= 1'b0;
            search_failed <= 1'b0;
            phase_standing <= 1'b0;
            ref_lost_seen <= 1'b0;
            ref_stopped <= 1'b0;
        end else begin
            window_start <= 1'b0;
            if (sticky_clear[0])
                loss_of_lock <= 1'b0;
            if (sticky_clear[2])
                phase_standing <= 1'b0;
            if (!ref_lost)
                ref_lost_seen <= 1'b0;
            if (sticky_clear[4])
                ref_stopped <= 1'b0;

            sar_test_last <= sar_test;

            // run of equal sampler decisions
            sample_last <= sample;
            if (sample != sample_last)
                phase_run <= 7'd1;
            else if (phase_run != 7'd127)
                phase_run <= phase_run + 7'd1;

            // flagged cycles in each phase window of LOCKED
            if (state != LOCKED) begin
                flag_cycle <= '0;
                flag_count <= '0;
            end else begin
                flag_cycle <= (flag_cycle == 6'(PHASE_WINDOW - 1)) ? 6'd0 : flag_cycle + 6'd1;
                if (flag_cycle == 6'(PHASE_WINDOW - 1))
                    flag_count <= '0;
                else if (phase_flag && flag_count != 5'(PHASE_FLAGS + 1))
                    flag_count <= flag_count + 5'd1;
            end

            case (state)
                IDLE:
                    if (enable) begin
                        timer <= 12'(BIAS_CYCLES - 1);
                        state <= BIAS;
                    end

                // wait for the bias to settle
                BIAS:
                    if (timer == 12'd0) begin
                        retry <= 1'b0;
                        state <= SEARCH;
                        search_step <= '0;
                        search_waiting <= 1'b0;
                        search_band <= 4'b1000;
                        band <= 4'b1000;
                        timer <= 12'(BAND_WAIT - 1);
                    end else begin
                        timer <= timer - 12'd1;
                    end

                // binary search, then the neighbour on the far side of the target
                SEARCH:
                    if (band_override) begin
                        band <= band_value;
                        timer <= 12'(ALIGN_CYCLES - 1);
                        state <= ALIGN;
                    end else if (!search_waiting) begin
                        if (timer == 12'd0) begin
                            window_length <= 8'(BAND_WINDOW);
                            window_start <= 1'b1;
                            search_waiting <= 1'b1;
                        end else begin
                            timer <= timer - 12'd1;
                        end
                    end else if (window_done) begin
                        search_waiting <= 1'b0;
                        timer <= 12'(BAND_WAIT - 1);
                        if (search_step < 3'd4) begin
                            // a missing count is taken as too fast, because an overdriven divider drops out
                            band <= search_next;
                            search_band <= search_next;
                            search_step <= search_step + 3'd1;
                        end else if (search_step == 3'd4) begin
                            kept_error <= window_bad ? 10'h3ff : band_error;
                            search_step <= 3'd5;
                            if (window_bad || window_count == TARGET
                                    || (window_count > TARGET && band == 4'd15)
                                    || (window_count < TARGET && band == 4'd0)) begin
                                timer <= 12'(ALIGN_CYCLES - 1);
                                state <= ALIGN;
                            end else begin
                                band <= (window_count > TARGET) ? band + 4'd1 : band - 4'd1;
                            end
                        end else begin
                            // keep the nearer of the two
                            if (window_bad || band_error >= kept_error)
                                band <= search_band;
                            timer <= 12'(ALIGN_CYCLES - 1);
                            state <= ALIGN;
                        end
                    end

                // restart the divider in step with REF_CLK
                ALIGN:
                    if (timer == 12'd0) begin
                        acquire_count <= '0;
                        good_run <= '0;
                        code <= 7'd64;
                        trial <= 1'b0;
                        window_length <= 8'(LOCK_WINDOW);
                        window_start <= 1'b1;
                        state <= ACQUIRE;
                    end else begin
                        timer <= timer - 12'd1;
                    end

                // close the loop and wait for four exact windows
                ACQUIRE:
                    if (window_done) begin
                        if (window_exact && good_run == 3'(LOCK_GOOD - 1)) begin
                            retry <= 1'b0;
                            timer <= {settle_wait, 4'b0};
                            window_start <= 1'b1;
                            state <= SETTLE;
                        end else if (acquire_count == 5'(ACQUIRE_WINDOWS - 1)) begin
                            if (retry) begin
                                search_failed <= 1'b1;
                                state <= FAILED;
                            end else begin
                                retry <= 1'b1;
                            end
                        end else begin
                            good_run <= window_exact ? good_run + 3'd1 : 3'd0;
                            acquire_count <= acquire_count + 5'd1;
                            window_start <= 1'b1;
                        end
                    end

                // let the coarse path settle from the acquisition step
                SETTLE:
                    if (timer == 12'd0) begin
                        code <= 7'd64;
                        trial <= 1'b1;
                        sar_bit <= 3'd6;
                        period_count <= '0;
                        ones <= '0;
                        out_of_range <= 1'b0;
                        phase_standing <= 1'b0;
                        if (trim_override) begin
                            trial <= 1'b0;
                            state <= LOCKED;
                        end else begin
                            state <= TRIM;
                        end
                    end else begin
                        timer <= timer - 12'd1;
                    end

                // rounding SAR, one bit a period, trial unit on during every trial
                // A change of sar_test restarts the bit's period, because the count
                // may already be past the new period's end.
                TRIM:
                    if (period_restart) begin
                        period_count <= '0;
                        ones <= '0;
                    end else if (period_count == period_last) begin
                        period_count <= '0;
                        ones <= '0;
                        if (vote_down)
                            code[sar_bit] <= 1'b0;
                        if (sar_bit == 3'd0) begin
                            trial <= 1'b0;
                            out_of_range <= sar_result == 7'd0 || sar_result == 7'd127;
                            sar_in_range <= !(sar_result == 7'd0 || sar_result == 7'd127);
                            track_run <= '0;
                            voted <= 1'b0;
                            state <= CONFIRM;
                        end else begin
                            code[sar_bit - 3'd1] <= 1'b1;
                            sar_bit <= sar_bit - 3'd1;
                        end
                    end else begin
                        period_count <= period_count + 10'd1;
                        if (period_count > period_last - 10'(vote_length))
                            ones <= ones_next;
                    end

                // track in half steps after eight agreeing votes
                // CONFIRM holds LOCK low until the votes change sign, so a SAR result
                // thrown off by a slow settling tail is walked back before LOCK.
                CONFIRM, LOCKED: begin
                    if (period_restart) begin
                        period_count <= '0;
                        ones <= '0;
                    end else if (period_count == 10'(vote_length - 1)) begin
                        period_count <= '0;
                        ones <= '0;
                        if (!trim_override && (vote_up || vote_down)) begin
                            if (track_run != 4'd0 && track_up != vote_up) begin
                                track_run <= 4'd1;
                            end else if (track_run == 4'(TRACK_VOTES - 1)) begin
                                track_run <= '0;
                                if (vote_up && !pinned_up) begin
                                    if (trial)
                                        trial <= 1'b0;
                                    else begin
                                        code <= code + 7'd1;
                                        trial <= 1'b1;
                                        out_of_range <= code == 7'd126;
                                    end
                                end else if (vote_down && !pinned_down) begin
                                    if (!trial)
                                        trial <= 1'b1;
                                    else begin
                                        code <= code - 7'd1;
                                        trial <= 1'b0;
                                        out_of_range <= code == 7'd1;
                                    end
                                end
                            end else begin
                                track_run <= track_run + 4'd1;
                            end
                            track_up <= vote_up;
                            voted <= 1'b1;
                        end else begin
                            track_run <= '0;
                        end
                        if (state == CONFIRM && (!(vote_up || vote_down)
                                || (voted && track_up != vote_up)
                                || (vote_up && pinned_up) || (vote_down && pinned_down)))
                            state <= LOCKED;
                    end else begin
                        period_count <= period_count + 10'd1;
                        ones <= ones_next;
                    end

                    if (phase_stuck || phase_out)
                        phase_standing <= 1'b1;
                    if (phase_restart)
                        loss_of_lock <= 1'b1;
                end

                FAILED: ;
                default: state <= IDLE;
            endcase

            // keep counting while the loop is closed
            if (monitored && window_done) begin
                if (window_lost)
                    loss_of_lock <= 1'b1;
                else
                    window_start <= 1'b1;
            end

            // REF_CLK came back after the watchdog fired
            if (ref_lost && !ref_lost_seen) begin
                ref_lost_seen <= 1'b1;
                ref_stopped <= 1'b1;
                if (monitored)
                    loss_of_lock <= 1'b1;
            end

            // register writes
            if (restart_trim && monitored) begin
                timer <= {settle_wait, 4'b0};
                state <= SETTLE;
            end
            if (restart_search) begin
                retry <= 1'b0;
                search_failed <= 1'b0;
            end

            if (go_search) begin
                state <= SEARCH;
                search_step <= '0;
                search_waiting <= 1'b0;
                search_band <= 4'b1000;
                band <= 4'b1000;
                code <= 7'd64;
                trial <= 1'b0;
                timer <= 12'(BAND_WAIT - 1);
            end
            if (sticky_clear[1])
                search_failed <= 1'b0;
            if (!enable)
                state <= IDLE;
        end
    end

endmodule
