// =============================================================================
// pitquad_sequencer.sv : start-up, band search, lock and frequency monitor
// =============================================================================

module pitquad_sequencer (
    input  logic        ref_clk,
    input  logic        rst_n,

    // Configuration from the register block
    input  logic        enable,
    input  logic        relock,
    input  logic        band_override_on,
    input  logic [3:0]  band_override,
    input  logic        amp_override_on,
    input  logic [2:0]  amp_override,
    input  logic [3:0]  window_log2,
    input  logic [3:0]  tolerance,
    input  logic        restart_toggle,
    input  logic        test_toggle,

    // Plant and detectors
    input  logic        amp_ok,
    input  logic        phase_clean,
    input  logic        phase_slipping,
    input  logic        loss_held,
    input  logic        trip_held,

    // Counting window
    output logic        window_start,
    output logic        window_abort,
    output logic [10:0] window_length,
    input  logic        window_done,
    input  logic        window_stopped,
    input  logic [11:0] window_count,

    // Controls and status
    output logic [3:0]  state,
    output logic        en,
    output logic        pump_en,
    output logic        pin,
    output logic [3:0]  band,
    output logic [2:0]  amp,
    output logic        locked,
    output logic        band_fail,
    output logic        fmon_err,
    output logic        fb_stopped,
    output logic        amp_fault,
    output logic        test_done,
    output logic [1:0]  test_errors,
    output logic [11:0] last_count,
    output logic        bypass_hold,
    output logic        phase_clear,
    output logic        loss_armed,
    output logic        trip_armed,
    output logic        loss_acknowledge,
    output logic        trip_acknowledge,
    output logic        reference_toggle
);

    // -------------------------------------------------------------------------
    // States and timing
    // -------------------------------------------------------------------------
    localparam logic [3:0] RESET  = 4'd0;
    localparam logic [3:0] BIAS   = 4'd1;
    localparam logic [3:0] AMP    = 4'd2;
    localparam logic [3:0] BAND   = 4'd3;
    localparam logic [3:0] CHECK  = 4'd4;
    localparam logic [3:0] CLOSE  = 4'd5;
    localparam logic [3:0] LOCKED = 4'd6;
    localparam logic [3:0] TEST   = 4'd7;
    localparam logic [3:0] FAIL   = 4'd8;

    localparam logic [6:0]  BIAS_CYCLES   = 7'd64;
    localparam logic [6:0]  AMP_CYCLES    = 7'd8;
    localparam logic [6:0]  SETTLE_CYCLES = 7'd16;
    localparam logic [6:0]  FAIL_CYCLES   = 7'd32;
    localparam logic [10:0] SEARCH_LENGTH = 11'd128;
    localparam logic [10:0] CHECK_LENGTH  = 11'd512;

    // Counts over 4W = 512: one count is 6.25 MHz of VCO, one band step about
    // 34 MHz. The reach is the control window at the lowest KVCO (45 MHz) less
    // 14 MHz kept for temperature drift.
    localparam logic [12:0] HALF_STEP = 13'd3;
    localparam logic [12:0] STEP      = 13'd5;
    localparam logic [12:0] REACH     = 13'd5;

    // -------------------------------------------------------------------------
    // Window arithmetic
    // -------------------------------------------------------------------------
    logic [3:0]         log2_w;
    logic [10:0]        length_w;
    logic [10:0]        length_4w;
    logic signed [13:0] error_w;
    logic signed [13:0] error_4w;
    logic signed [13:0] error_check;
    logic [12:0]        distance_w;
    logic [12:0]        distance_4w;
    logic [12:0]        distance_check;
    logic               in_count_window;
    logic               in_lock_window;
    logic               in_monitor_window;
    logic               in_test_window;
    logic               check_slower;
    logic               check_faster;
    logic               check_blocked;
    logic               check_fails;
    logic [3:0]         check_code;

    assign log2_w    = window_log2 < 4'd5 ? 4'd5 : (window_log2 > 4'd8 ? 4'd8 : window_log2);
    assign length_w  = 11'd1 << log2_w;
    assign length_4w = 11'd4 << log2_w;

    assign error_w     = $signed({2'b00, window_count}) - $signed({3'b000, length_w});
    assign error_4w    = $signed({2'b00, window_count}) - $signed({3'b000, length_4w});
    assign error_check = $signed({2'b00, window_count}) - $signed({3'b000, CHECK_LENGTH});

    assign distance_w     = error_w[13]     ? 13'(-error_w)     : error_w[12:0];
    assign distance_4w    = error_4w[13]    ? 13'(-error_4w)    : error_4w[12:0];
    assign distance_check = error_check[13] ? 13'(-error_check) : error_check[12:0];

    assign in_count_window   = distance_w <= 13'd1;
    assign in_lock_window    = distance_w <= 13'd2;
    assign in_monitor_window = distance_w <= {9'd0, tolerance};
    assign in_test_window    = distance_4w <= {7'd0, tolerance, 2'b00};

    assign check_slower  = !error_check[13] && distance_check > HALF_STEP;
    assign check_faster  = error_check[13] && distance_check > HALF_STEP;
    assign check_blocked = (check_slower && band == 4'd15) || (check_faster && band == 4'd0);
    assign check_fails   = (check_blocked && distance_check > REACH) || distance_check > STEP + REACH;
    assign check_code    = check_blocked ? band : band + 4'(check_slower) - 4'(check_faster);

    // -------------------------------------------------------------------------
    // Self-test codes
    // -------------------------------------------------------------------------
    logic [3:0] locked_code;
    logic [3:0] inverted_code;
    logic       inverted_faster;

    assign inverted_code   = {~locked_code[3], locked_code[2:0]};
    assign inverted_faster = locked_code[3];

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------
    logic       amp_ok_sync;
    logic [6:0] cycles;
    logic       counting;
    logic [1:0] bit_index;
    logic [1:0] good_counts;
    logic       check_passed;
    logic       restart_last;
    logic       test_last;
    logic       test_pending;
    logic [1:0] test_step;
    logic       test_flag;
    logic       test_high;
    logic       test_expected;
    logic       fail_off;
    logic       unlocking;
    logic       tripped;

    pitquad_sync amp_ok_synchroniser (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (amp_ok),
        .q     (amp_ok_sync)
    );

    assign test_flag     = window_stopped || !in_test_window;
    assign test_high     = !window_stopped && !error_4w[13];
    assign test_expected = test_step == 2'd1 ? test_flag && test_high == inverted_faster : !test_flag;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            state            <= RESET;
            cycles           <= '0;
            counting         <= 1'b0;
            bit_index        <= 2'd3;
            good_counts      <= '0;
            check_passed     <= 1'b0;
            band             <= 4'b1000;
            amp              <= '0;
            locked_code      <= 4'b1000;
            locked           <= 1'b0;
            band_fail        <= 1'b0;
            fmon_err         <= 1'b0;
            fb_stopped       <= 1'b0;
            amp_fault        <= 1'b0;
            test_done        <= 1'b0;
            test_errors      <= '0;
            test_pending     <= 1'b0;
            test_step        <= '0;
            last_count       <= '0;
            bypass_hold      <= 1'b1;
            unlocking        <= 1'b0;
            tripped          <= 1'b0;
            phase_clear      <= 1'b1;
            window_start     <= 1'b0;
            window_abort     <= 1'b0;
            window_length    <= SEARCH_LENGTH;
            restart_last     <= 1'b0;
            test_last        <= 1'b0;
            loss_acknowledge <= 1'b0;
            trip_acknowledge <= 1'b0;
            reference_toggle <= 1'b0;
        end else begin
            window_start     <= 1'b0;
            window_abort     <= 1'b0;
            phase_clear      <= 1'b0;
            restart_last     <= restart_toggle;
            test_last        <= test_toggle;
            reference_toggle <= ~reference_toggle;
            if (cycles != 7'h7f)
                cycles <= cycles + 1'b1;
            if (!loss_held)
                loss_acknowledge <= 1'b0;
            if (!trip_held)
                trip_acknowledge <= 1'b0;
            if (test_toggle != test_last)
                test_pending <= 1'b1;
            if (state != LOCKED) begin
                unlocking <= 1'b0;
                tripped   <= 1'b0;
            end

            if (!enable || restart_toggle != restart_last) begin
                // Disabled or restarted; SEL waits for EN to drop, in RESET
                state        <= RESET;
                counting     <= 1'b0;
                window_abort <= 1'b1;
                locked       <= 1'b0;
                test_pending <= 1'b0;
            end else if (loss_held && !loss_acknowledge) begin
                // Reference back after a live loss
                loss_acknowledge <= 1'b1;
                counting         <= 1'b0;
                cycles           <= '0;
                window_abort     <= 1'b1;
                locked           <= 1'b0;
                case (state)
                    BIAS, AMP: begin
                        state       <= BIAS;
                        amp         <= '0;
                        bypass_hold <= 1'b1;
                    end
                    BAND, CHECK, CLOSE, LOCKED, TEST:
                        if (check_passed) begin
                            state       <= CLOSE;
                            band        <= locked_code;
                            good_counts <= '0;
                            phase_clear <= 1'b1;
                            bypass_hold <= 1'b1;
                        end else begin
                            state       <= BAND;
                            band        <= 4'b1000;
                            bit_index   <= 2'd3;
                            bypass_hold <= 1'b1;
                        end
                    default: ;
                endcase
            end else if (trip_held && !trip_acknowledge) begin
                // Early DN trip: lock and the pump drop at once, and the window
                // runs on so that the monitor still judges a fast VCO; then CLOSE
                trip_acknowledge <= 1'b1;
                if (state == LOCKED) begin
                    locked    <= 1'b0;
                    unlocking <= 1'b1;
                    tripped   <= 1'b1;
                end
            end else begin
                case (state)
                    RESET: begin
                        cycles       <= '0;
                        bypass_hold  <= 1'b1;
                        band         <= 4'b1000;
                        amp          <= '0;
                        check_passed <= 1'b0;
                        if (enable) begin
                            state       <= BIAS;
                            band_fail   <= 1'b0;
                            fmon_err    <= 1'b0;
                            fb_stopped  <= 1'b0;
                            amp_fault   <= 1'b0;
                            test_done   <= 1'b0;
                            test_errors <= '0;
                        end
                    end

                    BIAS:
                        if (cycles == BIAS_CYCLES - 1'b1) begin
                            cycles <= '0;
                            if (amp_override_on) begin
                                amp <= amp_override;
                                if (band_override_on) begin
                                    state        <= CLOSE;
                                    band         <= band_override;
                                    locked_code  <= band_override;
                                    check_passed <= 1'b1;
                                    good_counts  <= '0;
                                    phase_clear  <= 1'b1;
                                end else begin
                                    state     <= BAND;
                                    band      <= 4'b1000;
                                    bit_index <= 2'd3;
                                end
                            end else begin
                                state <= AMP;
                                amp   <= '0;
                            end
                        end

                    // One code above the first with OK, for the swing lost with temperature
                    AMP:
                        if (cycles == AMP_CYCLES - 1'b1) begin
                            cycles <= '0;
                            if (amp_ok_sync || amp == 3'd7) begin
                                if (amp_ok_sync && amp != 3'd7)
                                    amp <= amp + 1'b1;
                                if (!amp_ok_sync)
                                    amp_fault <= 1'b1;
                                if (band_override_on) begin
                                    state        <= CLOSE;
                                    band         <= band_override;
                                    locked_code  <= band_override;
                                    check_passed <= 1'b1;
                                    good_counts  <= '0;
                                    phase_clear  <= 1'b1;
                                end else begin
                                    state     <= BAND;
                                    band      <= 4'b1000;
                                    bit_index <= 2'd3;
                                end
                            end else
                                amp <= amp + 1'b1;
                        end

                    // Binary search from the MSB; a higher code is a slower VCO
                    BAND:
                        if (!counting) begin
                            if (cycles == SETTLE_CYCLES - 1'b1) begin
                                window_start  <= 1'b1;
                                window_length <= SEARCH_LENGTH;
                                counting      <= 1'b1;
                            end
                        end else if (window_done) begin
                            counting   <= 1'b0;
                            cycles     <= '0;
                            last_count <= window_count;
                            if (window_stopped) begin
                                state       <= FAIL;
                                band_fail   <= 1'b1;
                                fb_stopped  <= 1'b1;
                                bypass_hold <= 1'b1;
                            end else begin
                                if (window_count <= {1'b0, SEARCH_LENGTH})
                                    band[bit_index] <= 1'b0;
                                if (bit_index == 2'd0)
                                    state <= CHECK;
                                else begin
                                    band[bit_index - 1'b1] <= 1'b1;
                                    bit_index              <= bit_index - 1'b1;
                                end
                            end
                        end

                    CHECK:
                        if (!counting) begin
                            if (cycles == SETTLE_CYCLES - 1'b1) begin
                                window_start  <= 1'b1;
                                window_length <= CHECK_LENGTH;
                                counting      <= 1'b1;
                            end
                        end else if (window_done) begin
                            counting   <= 1'b0;
                            cycles     <= '0;
                            last_count <= window_count;
                            if (window_stopped || check_fails) begin
                                state       <= FAIL;
                                band_fail   <= 1'b1;
                                fb_stopped  <= window_stopped;
                                bypass_hold <= 1'b1;
                            end else begin
                                state        <= CLOSE;
                                band         <= check_code;
                                locked_code  <= check_code;
                                check_passed <= 1'b1;
                                good_counts  <= '0;
                                phase_clear  <= 1'b1;
                            end
                        end

                    // Count test and phase test together
                    CLOSE:
                        if (good_counts == 2'd2 && phase_clean) begin
                            state    <= LOCKED;
                            locked   <= 1'b1;
                            counting <= 1'b0;
                        end else if (!counting) begin
                            window_start  <= 1'b1;
                            window_length <= length_w;
                            counting      <= 1'b1;
                        end else if (window_done) begin
                            counting   <= 1'b0;
                            last_count <= window_count;
                            if (window_stopped) begin
                                state       <= FAIL;
                                fb_stopped  <= 1'b1;
                                bypass_hold <= 1'b1;
                            end else if (in_count_window) begin
                                if (good_counts != 2'd2)
                                    good_counts <= good_counts + 1'b1;
                                if (good_counts == 2'd1)
                                    bypass_hold <= 1'b0;
                            end else
                                good_counts <= '0;
                        end

                    // Lock held; the counter doubles as the frequency monitor. A failed
                    // phase test clears lock and stops the pump at once, but the window
                    // runs on, so a stopped FB is still told from a slipping loop.
                    LOCKED:
                        if (test_pending && !unlocking) begin
                            state        <= TEST;
                            test_pending <= 1'b0;
                            locked       <= 1'b0;
                            counting     <= 1'b0;
                            cycles       <= '0;
                            window_abort <= 1'b1;
                            test_step    <= '0;
                            test_errors  <= '0;
                            test_done    <= 1'b0;
                            band         <= locked_code;
                        end else begin
                            if (phase_slipping && !unlocking) begin
                                locked    <= 1'b0;
                                unlocking <= 1'b1;
                            end
                            if (!counting) begin
                                window_start  <= 1'b1;
                                window_length <= length_w;
                                counting      <= 1'b1;
                            end else if (window_done) begin
                                counting   <= 1'b0;
                                cycles     <= '0;
                                last_count <= window_count;
                                if (window_stopped) begin
                                    state       <= FAIL;
                                    locked      <= 1'b0;
                                    fb_stopped  <= 1'b1;
                                    fmon_err    <= 1'b1;
                                    bypass_hold <= 1'b1;
                                end else begin
                                    if (!in_monitor_window)
                                        fmon_err <= 1'b1;
                                    if (unlocking || !in_lock_window) begin
                                        locked <= 1'b0;
                                        if (relock && !band_override_on && !tripped) begin
                                            state        <= BAND;
                                            band         <= 4'b1000;
                                            bit_index    <= 2'd3;
                                            check_passed <= 1'b0;
                                            bypass_hold  <= 1'b1;
                                        end else begin
                                            state       <= CLOSE;
                                            good_counts <= '0;
                                            phase_clear <= 1'b1;
                                        end
                                    end
                                end
                            end
                        end

                    // Self-test: locked code, MSB inverted, locked code again
                    TEST:
                        if (!counting) begin
                            if (cycles == SETTLE_CYCLES - 1'b1) begin
                                window_start  <= 1'b1;
                                window_length <= length_4w;
                                counting      <= 1'b1;
                            end
                        end else if (window_done) begin
                            counting   <= 1'b0;
                            cycles     <= '0;
                            last_count <= window_count;
                            if (!test_expected)
                                test_errors <= test_errors + 1'b1;
                            test_step <= test_step + 1'b1;
                            case (test_step)
                                2'd0:    band <= inverted_code;
                                2'd1:    band <= locked_code;
                                default: begin
                                    state       <= CLOSE;
                                    band        <= locked_code;
                                    test_done   <= 1'b1;
                                    good_counts <= '0;
                                    phase_clear <= 1'b1;
                                end
                            endcase
                        end

                    // Output handed to the bypass clock, then the VCO turned off
                    FAIL: ;

                    default:
                        state <= RESET;
                endcase
            end
        end

    // -------------------------------------------------------------------------
    // Registered controls
    // -------------------------------------------------------------------------
    assign fail_off = state == FAIL && cycles >= FAIL_CYCLES;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            en         <= 1'b0;
            pump_en    <= 1'b0;
            pin        <= 1'b0;
            loss_armed <= 1'b0;
            trip_armed <= 1'b0;
        end else begin
            en         <= state != RESET && !fail_off;
            pump_en    <= state == CLOSE || (state == LOCKED && !unlocking);
            pin        <= state == BIAS || state == AMP || state == BAND || state == CHECK
                       || state == TEST || state == FAIL;
            loss_armed <= state == BAND || state == CHECK || state == CLOSE || state == LOCKED
                       || state == TEST;
            trip_armed <= state == LOCKED && locked;
        end

endmodule
