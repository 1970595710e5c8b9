// =============================================================================
// logic_tb.sv : control logic closed around the plant model
// =============================================================================

`timescale 1ps/1fs

module logic_tb;
    import model_params::*;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------
    localparam real BYPASS_HALF_PS = 5000.0;
    localparam real RELEASE_PS     = 100.0e3;
    localparam real LOCK_LIMIT_US  = 60.0;
    localparam real WATCHDOG_US    = 400.0;
    localparam int  DIVIDE         = 32;

    // Register map
    localparam logic [3:0] CONTROL       = 4'h0;
    localparam logic [3:0] BAND_OVERRIDE = 4'h1;
    localparam logic [3:0] AMP_OVERRIDE  = 4'h2;
    localparam logic [3:0] WINDOW        = 4'h3;
    localparam logic [3:0] STATUS        = 4'h4;
    localparam logic [3:0] EVENTS        = 4'h5;
    localparam logic [3:0] BAND_CODE     = 4'h6;
    localparam logic [3:0] AMP_CODE      = 4'h7;
    localparam logic [3:0] COUNT_LOW     = 4'h8;
    localparam logic [3:0] COUNT_HIGH    = 4'h9;

    localparam logic [7:0] ENABLE   = 8'h01;
    localparam logic [7:0] RESTART  = 8'h02;
    localparam logic [7:0] BYPASS   = 8'h04;
    localparam logic [7:0] RELOCK   = 8'h08;
    localparam logic [7:0] SELFTEST = 8'h10;

    // Sequencer states
    localparam logic [3:0] BAND_STATE   = 4'd3;
    localparam logic [3:0] CHECK_STATE  = 4'd4;
    localparam logic [3:0] CLOSE_STATE  = 4'd5;
    localparam logic [3:0] LOCKED_STATE = 4'd6;
    localparam logic [3:0] FAIL_STATE   = 4'd8;

    // -------------------------------------------------------------------------
    // Plant and logic
    // -------------------------------------------------------------------------
    logic       ref_clk   = 0;
    logic       byp_clk   = 0;
    logic       rst_n     = 0;
    logic       pump_dead = 0;
    logic       osc_dead  = 0;
    logic       fb_stuck  = 0;
    logic       fb_clk;
    logic       up;
    logic       dn;
    logic       amp_ok;
    real        vctrl;
    real        f_vco;

    logic [3:0] reg_addr  = 0;
    logic [7:0] reg_wdata = 0;
    logic       reg_write = 0;
    logic [7:0] reg_rdata;
    logic       en;
    logic       pump_en;
    logic       pin;
    logic       sel;
    logic       stop;
    logic [3:0] band;
    logic [2:0] amp;
    logic       locked;
    logic       lor;
    logic       band_fail;
    logic       fmon_err;

    pitquad_ctrl dut (
        .ref_clk   (ref_clk),
        .fb_clk    (fb_clk),
        .byp_clk   (byp_clk),
        .rst_n     (rst_n),
        .amp_ok    (amp_ok),
        .up        (up),
        .dn        (dn),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_write (reg_write),
        .reg_rdata (reg_rdata),
        .en        (en),
        .pump_en   (pump_en),
        .pin       (pin),
        .sel       (sel),
        .stop      (stop),
        .band      (band),
        .amp       (amp),
        .locked    (locked),
        .lor       (lor),
        .band_fail (band_fail),
        .fmon_err  (fmon_err)
    );

    pitquad_model plant (
        .ref_clk   (ref_clk),
        .en        (en),
        .pump_en   (pump_en),
        .pin       (pin),
        .band      (band),
        .amp       (amp),
        .fb_clk    (fb_clk),
        .up        (up),
        .dn        (dn),
        .amp_ok    (amp_ok),
        .vctrl     (vctrl),
        .f_vco     (f_vco),
        .pump_dead (pump_dead),
        .osc_dead  (osc_dead),
        .fb_stuck  (fb_stuck)
    );

    // -------------------------------------------------------------------------
    // Clocks
    // -------------------------------------------------------------------------
    real ref_half_ps  = 5000.0;
    bit  ref_on       = 1;
    int  skip_edges   = 0;
    real ref_shift_ps = 0.0;

    // A skipped rising edge keeps REF low for one whole extra period; a shift
    // delays every later REF edge once, which sets REF's phase against BYP
    initial forever begin
        if (ref_shift_ps > 0.0) begin
            #(ref_shift_ps);
            ref_shift_ps = 0.0;
        end
        #(ref_half_ps);
        if (!ref_on)
            ref_clk = 0;
        else if (!ref_clk && skip_edges > 0) begin
            skip_edges--;
            #(ref_half_ps);
        end else
            ref_clk = !ref_clk;
    end

    initial forever begin
        #(BYPASS_HALF_PS);
        byp_clk = !byp_clk;
    end

    // -------------------------------------------------------------------------
    // Register port
    // -------------------------------------------------------------------------
    task automatic write_register(logic [3:0] address, logic [7:0] data);
        @(negedge byp_clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_write = 1;
        @(negedge byp_clk);
        reg_write = 0;
    endtask

    task automatic read_register(logic [3:0] address, output logic [7:0] data);
        @(negedge byp_clk);
        reg_addr = address;
        @(posedge byp_clk);
        data = reg_rdata;
    endtask

    task automatic read_count(output int count);
        logic [7:0] low;
        logic [7:0] high;
        read_register(COUNT_LOW, low);
        read_register(COUNT_HIGH, high);
        count = {high[3:0], low};
    endtask

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------
    string case_name;
    int    problems = 0;
    int    checks   = 0;
    string seen = "";

    function automatic void note(string text);
        seen = {seen, seen.len() > 0 ? "; " : "", text};
    endfunction

    function automatic void expect_that(bit condition, string text);
        checks++;
        if (!condition) begin
            problems++;
            note({"FAILED ", text});
        end
    endfunction

    function automatic real now_us();
        return $realtime / 1.0e6;
    endfunction

    function automatic real ref_hz();
        return 1.0e12 / (2.0 * ref_half_ps);
    endfunction

    function automatic real error_ppm();
        return (f_vco / (DIVIDE * ref_hz()) - 1.0) * 1.0e6;
    endfunction

    task automatic start(real hz);
        ref_half_ps = 0.5e12 / hz;
        rst_n       = 0;
        #(RELEASE_PS);
        @(negedge byp_clk);
        rst_n = 1;
        repeat (3) @(negedge byp_clk);
    endtask

    // Time in microseconds until the condition holds, or -1 past the limit
    task automatic wait_locked(real limit_us, output real at_us);
        real begin_us;
        begin_us = now_us();
        at_us    = -1.0;
        while (now_us() - begin_us < limit_us) begin
            #(10.0e3);
            if (locked) begin
                at_us = now_us() - begin_us;
                break;
            end
        end
    endtask

    task automatic wait_state(logic [3:0] target, real limit_us, output bit reached);
        real begin_us;
        begin_us = now_us();
        reached  = 0;
        while (now_us() - begin_us < limit_us) begin
            #(10.0e3);
            if (dut.state == target) begin
                reached = 1;
                break;
            end
        end
    endtask

    task automatic lock_first(real hz, output bit ok);
        real at_us;
        start(hz);
        wait_locked(LOCK_LIMIT_US, at_us);
        ok = at_us >= 0.0;
        expect_that(ok, "no lock to start from");
    endtask

    // The amplitude code the sequencer should hold: one above the first with OK at bank 1000
    function automatic int expected_amp();
        for (int code = 0; code < 8; code++)
            if (get($sformatf("swing_%0d", code)) * get("swing_band_8") > get("ok_v"))
                return code == 7 ? 7 : code + 1;
        return 7;
    endfunction

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    task automatic lock_from_reset(real hz);
        real at_us;
        start(hz);
        wait_locked(LOCK_LIMIT_US, at_us);
        note($sformatf("reference %.1f MHz, lock asserted at %.2f us after reset", hz / 1e6, at_us));
        expect_that(at_us >= 0.0, "lock within 60 us");
        #(2.0e6);
        note($sformatf("band %0d, A %0d, VCTRL %.3f V, VCO %.1f ppm from 32 x REF", band, amp, vctrl, error_ppm()));
        expect_that(locked, "lock held 2 us later");
        expect_that(error_ppm() < 100.0 && error_ppm() > -100.0, "VCO within 100 ppm");
        expect_that(pump_en && !pin && en, "pump on and PIN released");
        expect_that(!sel && !stop && !band_fail && !fmon_err && !lor, "PLL clock selected, no fault flags");
    endtask

    // Counter with a fixed band and a dead pump, REF set to FB over the ratio
    task automatic counter_at(int code, real ratio);
        int  count;
        real fb_hz;
        real expected;
        pump_dead = 1;
        start(100.0e6);
        write_register(BAND_OVERRIDE, 8'h80 | 8'(code));
        write_register(CONTROL, ENABLE | RELOCK | RESTART);
        #(5.0e6);
        fb_hz = f_vco / DIVIDE;
        if (ratio > 0.0)
            ref_half_ps = 0.5e12 * ratio / fb_hz;
        #(6.0e6);
        read_count(count);
        expected = 128.0 * f_vco / DIVIDE / ref_hz();
        note($sformatf("band %0d, FB %.3f MHz, REF %.3f MHz, count %0d against %.2f", band, f_vco / DIVIDE / 1e6,
                       ref_hz() / 1e6, count, expected));
        expect_that(band == 4'(code), "band held at the override");
        expect_that(real'(count) - expected <= 1.0 && expected - real'(count) <= 1.0, "count within 1 of 128 x FB/REF");
    endtask

    task automatic band_unreachable();
        bit reached;
        start(80.0e6);
        wait_state(FAIL_STATE, LOCK_LIMIT_US, reached);
        note($sformatf("reference 80 MHz, state %0d, band %0d, band_fail %0b", dut.state, band, band_fail));
        expect_that(reached && band_fail, "band_fail raised");
        #(1.0e6);
        note($sformatf("pump_en %0b, sel %0b, stop %0b, en %0b", pump_en, sel, stop, en));
        expect_that(!pump_en && sel && !locked, "pump off, bypass selected, no lock");
        expect_that(stop && !en, "VCO turned off after the handover, STOP raised");
    endtask

    task automatic dead_pump();
        bit    ever_locked;
        real   begin_us;
        string verdict;
        pump_dead   = 1;
        ever_locked = 0;
        start(100.0e6);
        begin_us = now_us();
        while (now_us() - begin_us < 60.0) begin
            #(10.0e3);
            if (locked)
                ever_locked = 1;
        end
        verdict = ever_locked ? "asserted" : "never asserted";
        note($sformatf("60 us with a dead pump: state %0d, band %0d, VCO %.0f ppm from target, lock %s", dut.state,
                       band, error_ppm(), verdict));
        expect_that(!ever_locked, "lock never asserted");
    endtask

    task automatic slow_slip();
        bit  ok;
        real at_us;
        real begin_us;
        lock_first(100.0e6, ok);
        if (ok) begin
            #(2.0e6);
            pump_dead   = 1;
            ref_half_ps = ref_half_ps / 1.003;
            begin_us    = now_us();
            at_us       = -1.0;
            while (now_us() - begin_us < 30.0) begin
                #(10.0e3);
                if (!locked) begin
                    at_us = now_us() - begin_us;
                    break;
                end
            end
            note($sformatf("pump dead and REF 0.3 %% fast (0.38 counts a window): lock cleared after %.2f us", at_us));
            expect_that(at_us >= 0.0, "lock cleared within 30 us");
        end
    endtask

    task automatic missing_edge();
        bit  ok;
        bit  bad;
        real cut_us;
        real pump_off_ns;
        real at_us;
        lock_first(100.0e6, ok);
        if (ok) begin
            #(1.0e6);
            @(posedge ref_clk);
            skip_edges  = 1;
            cut_us      = now_us();
            pump_off_ns = -1.0;
            bad         = 0;
            while (now_us() - cut_us < 0.2) begin
                #(100.0);
                if (!pump_en && pump_off_ns < 0.0)
                    pump_off_ns = (now_us() - cut_us) * 1e3;
                if (!pump_en && locked)
                    bad = 1;
            end
            note($sformatf("pump off %.1f ns after the last REF edge, lor %0b", pump_off_ns, lor));
            expect_that(pump_off_ns > 0.0 && pump_off_ns < 25.0, "pump off within one period of the missing edge");
            wait_locked(LOCK_LIMIT_US, at_us);
            note($sformatf("relocked %.2f us later through state CLOSE", at_us));
            expect_that(!bad, "never pump off with lock asserted");
            expect_that(at_us >= 0.0, "relock");
        end
    endtask

    task automatic lost_in_lock();
        bit         ok;
        real        cut_us;
        real        flag_ns;
        real        at_us;
        logic [3:0] band_before;
        logic [7:0] events;
        lock_first(100.0e6, ok);
        if (ok) begin
            #(1.0e6);
            @(negedge ref_clk);
            ref_on      = 0;
            cut_us      = now_us();
            band_before = band;
            flag_ns     = -1.0;
            while (now_us() - cut_us < 2.0) begin
                #(100.0);
                if (lor && flag_ns < 0.0)
                    flag_ns = (now_us() - cut_us) * 1e3 - 5.0;
            end
            note($sformatf("lor %.1f ns after the first missing edge; pump_en %0b, locked %0b, sel %0b", flag_ns,
                           pump_en, locked, sel));
            expect_that(flag_ns > 0.0 && flag_ns < 8.0 * 10.0, "lor within 8 feedback periods");
            expect_that(!pump_en && !locked && sel && band == band_before, "pump off, lock cleared, SEL, band frozen");
            ref_on = 1;
            #(0.3e6);
            note($sformatf("REF back: state %0d, sel %0b", dut.state, sel));
            expect_that(dut.state == CLOSE_STATE && sel, "CLOSE with SEL held");
            wait_locked(LOCK_LIMIT_US, at_us);
            #(0.1e6);
            read_register(EVENTS, events);
            note($sformatf("relocked %.2f us after the return, sel %0b, sticky %0b", at_us, sel, events[1]));
            expect_that(at_us >= 0.0 && !sel && !lor, "relocked and SEL returned");
            expect_that(events[1] == 1'b1, "sticky loss bit set");
            write_register(EVENTS, 8'h02);
            read_register(EVENTS, events);
            expect_that(events[1] == 1'b0, "sticky loss bit cleared");
        end
    endtask

    task automatic lost_in(logic [3:0] target);
        bit  reached;
        real at_us;
        start(100.0e6);
        wait_state(target, LOCK_LIMIT_US, reached);
        expect_that(reached, "state reached");
        if (reached) begin
            #(300.0e3);
            @(negedge ref_clk);
            ref_on = 0;
            #(200.0e3);
            note($sformatf("lost in state %0d: lor %0b, pump_en %0b, sel %0b", target, lor, pump_en, sel));
            expect_that(lor && !pump_en && sel, "lor, pump off, SEL");
            ref_on = 1;
            #(100.0e3);
            note($sformatf("REF back: state %0d, band %b, pin %0b", dut.state, band, pin));
            if (target == BAND_STATE)
                expect_that(dut.state == BAND_STATE && band == 4'b1000 && pin, "BAND restarted from 1000 with PIN");
            else
                expect_that(dut.state == CLOSE_STATE, "CLOSE resumed");
            wait_locked(LOCK_LIMIT_US, at_us);
            note($sformatf("locked %.2f us after the return", at_us));
            expect_that(at_us >= 0.0, "lock");
        end
    endtask

    task automatic fb_stopped_in_lock();
        bit  ok;
        real cut_us;
        real unlock_us;
        real stop_us;
        real sel_us;
        lock_first(100.0e6, ok);
        if (ok) begin
            #(0.5e6);
            fb_stuck  = 1;
            cut_us    = now_us();
            stop_us   = -1.0;
            sel_us    = -1.0;
            unlock_us = -1.0;
            while (now_us() - cut_us < 5.0) begin
                #(1.0e3);
                if (!locked && !pump_en && unlock_us < 0.0)
                    unlock_us = now_us() - cut_us;
                if (stop && stop_us < 0.0)
                    stop_us = now_us() - cut_us;
                if (sel && sel_us < 0.0)
                    sel_us = now_us() - cut_us;
            end
            note($sformatf("FB stuck: lock cleared and pump off at %.3f us", unlock_us));
            expect_that(unlock_us >= 0.0 && unlock_us < 0.3, "lock cleared and pump off within 0.3 us");
            note($sformatf("STOP at %.2f us, SEL at %.2f us, state %0d, locked %0b, fb_stopped %0b, fmon_err %0b",
                           stop_us, sel_us, dut.state, locked, dut.fb_stopped, fmon_err));
            expect_that(!locked && dut.fb_stopped && fmon_err, "lock cleared, fb_stopped and fmon_err");
            expect_that(stop_us > 0.0 && sel_us > stop_us, "STOP, then SEL");
        end
    endtask

    // REF stepped at the start of a window with the pump dead, so the whole window sees it
    task automatic step_in_window(real ratio, output bit flagged, output int count);
        real  begin_us;
        logic was_open;
        begin_us = now_us();
        was_open = dut.window_open;
        while (now_us() - begin_us < 5.0 && !(dut.window_open && !was_open)) begin
            was_open = dut.window_open;
            #(500.0);
        end
        pump_dead   = 1;
        ref_half_ps = ref_half_ps / ratio;
        begin_us    = now_us();
        while (now_us() - begin_us < 5.0 && dut.state == LOCKED_STATE)
            #(10.0e3);
        flagged = fmon_err;
        #(0.2e6);
        read_count(count);
        pump_dead   = 0;
        ref_half_ps = 5000.0;
    endtask

    task automatic fmon_flag();
        bit  ok;
        bit  flagged;
        int  count;
        real at_us;
        lock_first(100.0e6, ok);
        if (ok) begin
            #(2.0e6);
            step_in_window(1.01, flagged, count);
            note($sformatf("REF 1 %% fast: count %0d, fmon_err %0b", count, flagged));
            expect_that(!flagged && count >= 126 && count <= 127, "count within 128 +- 2, no flag");
            wait_locked(LOCK_LIMIT_US, at_us);
            expect_that(at_us >= 0.0, "relock");
            #(2.0e6);
            step_in_window(1.03, flagged, count);
            note($sformatf("REF 3 %% fast: count %0d, fmon_err %0b", count, flagged));
            expect_that(flagged && count >= 124 && count <= 125, "count outside 128 +- 2, flagged");
        end
    endtask

    task automatic fmon_flag_slow();
        bit  ok;
        bit  flagged;
        int  count;
        lock_first(100.0e6, ok);
        if (ok) begin
            #(2.0e6);
            step_in_window(0.97, flagged, count);
            note($sformatf("REF 3 %% slow: count %0d, fmon_err %0b", count, flagged));
            expect_that(flagged && count >= 131 && count <= 132, "count outside 128 +- 2, flagged");
        end
    endtask

    task automatic no_oscillation();
        bit         reached;
        logic [7:0] events;
        osc_dead = 1;
        start(100.0e6);
        wait_state(FAIL_STATE, 30.0, reached);
        #(1.0e6);
        read_register(EVENTS, events);
        note($sformatf("no oscillation: state %0d at %.1f us, band_fail %0b, fb_stopped %0b, amplitude fault %0b, A %0d",
                       dut.state, now_us(), band_fail, dut.fb_stopped, events[2], amp));
        expect_that(reached && band_fail && dut.fb_stopped && events[2], "band_fail, fb_stopped, amplitude fault");
        expect_that(stop && sel && !pump_en, "STOP and SEL, pump off");
    endtask

    task automatic bypass_vco_stopped();
        bit  ok;
        bit  order_bad;
        real cut_us;
        real stop_us;
        real at_us;
        lock_first(100.0e6, ok);
        if (ok) begin
            #(0.5e6);
            write_register(CONTROL, RELOCK);
            cut_us    = now_us();
            stop_us   = -1.0;
            order_bad = 0;
            while (now_us() - cut_us < 1.0) begin
                #(100.0);
                if (sel && !stop)
                    order_bad = 1;
                if (stop && stop_us < 0.0)
                    stop_us = now_us() - cut_us;
            end
            note($sformatf("enable cleared: EN %0b, STOP at %.3f us, SEL %0b", en, stop_us, sel));
            expect_that(!en && stop && sel && !order_bad, "VCO off, STOP then SEL");
            write_register(CONTROL, RELOCK | BYPASS);
            #(0.2e6);
            expect_that(stop && sel, "force bypass with the VCO off: STOP and SEL held");
            write_register(CONTROL, ENABLE | RELOCK | BYPASS);
            wait_locked(LOCK_LIMIT_US, at_us);
            #(0.2e6);
            note($sformatf("enabled with force bypass: locked after %.2f us, STOP %0b, SEL %0b", at_us, stop, sel));
            expect_that(at_us >= 0.0 && !stop && sel, "locked, STOP released, SEL forced");
            write_register(CONTROL, ENABLE | RELOCK);
            #(0.2e6);
            expect_that(!sel, "SEL released with force bypass");
        end
    endtask

    task automatic amp_held();
        logic [7:0] code;
        int         expected;
        start(100.0e6);
        #(5.0e6);
        read_register(AMP_CODE, code);
        expected = expected_amp();
        note($sformatf("A %0d read after AMP, output %0d, expected %0d (one above the first OK at bank 1000)", code, amp,
                       expected));
        expect_that(int'(code) == expected && int'(amp) == expected, "A held one step above the first OK");
    endtask

    task automatic fmon_selftest();
        bit         ok;
        bit         flagged;
        real        begin_us;
        real        at_us;
        logic [7:0] events;
        lock_first(100.0e6, ok);
        if (ok) begin
            #(3.0e6);
            expect_that(!fmon_err, "no flag in lock");
            write_register(CONTROL, ENABLE | RELOCK | SELFTEST);
            begin_us = now_us();
            events   = 0;
            flagged  = 0;
            while (now_us() - begin_us < 30.0 && !events[3]) begin
                #(0.5e6);
                if (fmon_err)
                    flagged = 1;
                read_register(EVENTS, events);
            end
            note($sformatf("self-test at band %0d: done %0b, errors %0d after %.1f us", dut.sequencer.locked_code,
                           events[3], events[5:4], now_us() - begin_us));
            expect_that(events[3] && events[5:4] == 2'd0, "self-test done with no errors");
            expect_that(!flagged, "fmon_err kept low by the self-test");
            wait_locked(LOCK_LIMIT_US, at_us);
            expect_that(at_us >= 0.0, "relock after the self-test");
        end
    endtask

    task automatic registers();
        logic [7:0] value;
        bit         ok;
        start(100.0e6);
        read_register(CONTROL, value);
        expect_that(value == 8'h09, $sformatf("CONTROL resets to 09, read %02x", value));
        read_register(WINDOW, value);
        expect_that(value == 8'h27, $sformatf("WINDOW resets to 27, read %02x", value));
        write_register(BAND_OVERRIDE, 8'h05);
        read_register(BAND_OVERRIDE, value);
        expect_that(value == 8'h05, $sformatf("BAND_OVERRIDE 05, read %02x", value));
        write_register(BAND_OVERRIDE, 8'h8a);
        read_register(BAND_OVERRIDE, value);
        expect_that(value == 8'h8a, $sformatf("BAND_OVERRIDE 8a, read %02x", value));
        write_register(BAND_OVERRIDE, 8'h00);
        write_register(AMP_OVERRIDE, 8'h83);
        read_register(AMP_OVERRIDE, value);
        expect_that(value == 8'h83, $sformatf("AMP_OVERRIDE 83, read %02x", value));
        write_register(AMP_OVERRIDE, 8'h00);
        write_register(WINDOW, 8'h38);
        read_register(WINDOW, value);
        expect_that(value == 8'h38, $sformatf("WINDOW 38, read %02x", value));
        write_register(WINDOW, 8'h27);
        write_register(STATUS, 8'hff);
        read_register(CONTROL, value);
        expect_that(value == 8'h09, "write to STATUS leaves CONTROL");
        lock_first(100.0e6, ok);
        if (ok) begin
            #(2.0e6);
            read_register(STATUS, value);
            expect_that(value == {4'b0001, LOCKED_STATE}, $sformatf("STATUS 16 in lock, read %02x", value));
            read_register(BAND_CODE, value);
            expect_that(value[3:0] == band, "BAND_CODE matches the band output");
            read_register(AMP_CODE, value);
            expect_that(value[2:0] == amp, "AMP_CODE matches the amplitude output");
            read_register(COUNT_LOW, value);
            expect_that(value >= 8'd126 && value <= 8'd130, $sformatf("last count %0d near 128", value));
            read_register(4'hf, value);
            expect_that(value == 8'h00, "unused address reads 0");
        end
        note($sformatf("%0d register checks", checks));
    endtask

    // Reset values of the register map in the control logic's document
    function automatic logic [7:0] reset_value(logic [3:0] address);
        case (address)
            CONTROL:       return 8'h09;
            BAND_OVERRIDE: return 8'h08;
            AMP_OVERRIDE:  return 8'h04;
            WINDOW:        return 8'h27;
            BAND_CODE:     return 8'h08;
            default:       return 8'h00;
        endcase
    endfunction

    // REF's rising edge after BYP's, in ps from 0 to one BYP period
    task automatic ref_phase(output real phase_ps);
        real byp_ps;
        @(posedge byp_clk);
        byp_ps = $realtime;
        @(posedge ref_clk);
        phase_ps = $realtime - byp_ps;
        phase_ps = phase_ps - 4.0 * BYPASS_HALF_PS * $floor(phase_ps / (4.0 * BYPASS_HALF_PS));
    endtask

    // Every register against its documented reset value on each BYP cycle from
    // the third to the eighth after the release, the first cycles in which the
    // port is usable. REF is stopped in the first set-up, so nothing is handed
    // across; in the others REF runs at 100 MHz with its rising edge a quarter of
    // a period apart from one set-up to the next. The first status hand-over
    // carries the state RESET, and the second, with BIAS, reads from the tenth
    // or eleventh cycle on, so no read in these cycles may differ from the
    // reset value.
    task automatic reset_reads();
        localparam int FIRST_CYCLE = 3;
        localparam int LAST_CYCLE  = 8;
        logic [7:0] documented;
        real        phase_ps;
        real        target_ps;
        int         wrong;
        int         reads;
        string      first;
        string      setup_name;
        ref_half_ps = 5000.0;
        for (int setup = 0; setup < 5; setup++) begin
            rst_n  = 0;
            ref_on = setup > 0;
            setup_name = "REF stopped";
            if (setup > 0) begin
                target_ps = 1250.0 + 2500.0 * (setup - 1);
                ref_phase(phase_ps);
                ref_shift_ps = target_ps - phase_ps + (phase_ps > target_ps ? 4.0 * BYPASS_HALF_PS : 0.0);
                ref_phase(phase_ps);
                ref_phase(phase_ps);
                setup_name = $sformatf("REF %.2f ns after BYP", phase_ps / 1000.0);
            end
            #(RELEASE_PS);
            @(negedge byp_clk);
            rst_n = 1;
            wrong = 0;
            reads = 0;
            first = "";
            repeat (FIRST_CYCLE) @(negedge byp_clk);
            for (int cycle = FIRST_CYCLE; cycle <= LAST_CYCLE; cycle++) begin
                // The read port decodes reg_rdata from reg_addr directly
                for (int address = 0; address < 16; address++) begin
                    reg_addr   = 4'(address);
                    documented = reset_value(reg_addr);
                    #(100.0);
                    reads++;
                    if (reg_rdata !== documented) begin
                        wrong++;
                        if (first.len() == 0)
                            first = $sformatf(", first at cycle %0d: %0h read %02x against %02x", cycle, address,
                                              reg_rdata, documented);
                    end
                end
                @(negedge byp_clk);
            end
            reg_addr = 4'h0;
            note($sformatf("%s: %0d of %0d reads wrong%s", setup_name, wrong, reads, first));
            expect_that(wrong == 0, "every register at its reset value in cycles 3 to 8");
        end
    endtask

    task automatic reset_mid_run();
        bit  ok;
        bit  cleared;
        real at_us;
        lock_first(100.0e6, ok);
        if (ok) begin
            #(1.0e6);
            rst_n = 0;
            #(50.0e3);
            cleared = !en && !pump_en && !pin && !locked && sel && stop && !band_fail && !fmon_err && !lor
                   && band == 4'b1000 && amp == 3'd0;
            note($sformatf("in reset: en %0b pump_en %0b locked %0b sel %0b stop %0b band %b", en, pump_en, locked, sel,
                           stop, band));
            expect_that(cleared, "every output at its reset value");
            rst_n = 1;
            wait_locked(LOCK_LIMIT_US, at_us);
            note($sformatf("locked again %.2f us after the release", at_us));
            expect_that(at_us >= 0.0, "lock after reset");
        end
    endtask

    // -------------------------------------------------------------------------
    // Run one case
    // -------------------------------------------------------------------------
    initial begin
        #(WATCHDOG_US * 1.0e6);
        $display("case %s: fail  stopped by the watchdog at %.0f us; %s", case_name, WATCHDOG_US, seen);
        $finish;
    end

    initial begin
        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "logic_tb: no +case=NAME given");
        $display("started %s", case_name);
        case (case_name)
            "lock_97m5":          lock_from_reset(97.5e6);
            "lock_100m":          lock_from_reset(100.0e6);
            "lock_102m5":         lock_from_reset(102.5e6);
            "counter_plus_1pct":  counter_at(7, 1.01);
            "counter_minus_1pct": counter_at(7, 0.99);
            "counter_plus_2pct":  counter_at(7, 1.02);
            "counter_minus_2pct": counter_at(7, 0.98);
            "counter_band_0":     counter_at(0, 0.0);
            "counter_band_15":    counter_at(15, 0.0);
            "band_unreachable":   band_unreachable();
            "dead_pump":          dead_pump();
            "slow_slip":          slow_slip();
            "missing_edge":       missing_edge();
            "lost_in_lock":       lost_in_lock();
            "lost_in_band":       lost_in(BAND_STATE);
            "lost_in_close":      lost_in(CLOSE_STATE);
            "fb_stopped":         fb_stopped_in_lock();
            "no_oscillation":     no_oscillation();
            "bypass_vco_stopped": bypass_vco_stopped();
            "amp_held":           amp_held();
            "fmon_flag":          fmon_flag();
            "fmon_flag_slow":     fmon_flag_slow();
            "fmon_selftest":      fmon_selftest();
            "registers":          registers();
            "reset_reads":        reset_reads();
            "reset_mid_run":      reset_mid_run();
            default:              $fatal(1, "logic_tb: no case %s", case_name);
        endcase
        $display("case %s: %s  %s", case_name, problems == 0 ? "pass" : "fail", seen);
        $finish;
    end

endmodule
