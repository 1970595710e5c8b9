// =============================================================================
// cosim_shell.sv : control logic wrapped for d_cosim
// =============================================================================

`timescale 1ps/1fs

module pitquad_cosim #(
    parameter logic [3:0]  BAND     = 4'b1000,
    parameter logic [2:0]  AMP      = 3'b100,
    parameter bit          PRESET   = 1'b1,
    parameter logic [13:0] POLARITY = '0,
    parameter int          REF_EDGES     = 0,
    parameter real         REF_SETTLE    = 5000.0,
    parameter real         REF_PERIOD    = 10000.0,
    parameter real         REF_LEAD      = 351.0,
    parameter real         CLEAR_DELAY   = 1000.0,
    parameter real         CLEAR_WIDTH   = 1000.0,
    parameter real         FINISH_AFTER_SEL = 0.0
) (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       byp_clk,
    input  logic       amp_ok,
    input  logic       up,
    input  logic       dn,
    output logic       en,
    output logic       pump_en,
    output logic       pin,
    output logic       sel,
    output logic       stop,
    output logic [3:0] band,
    output logic [2:0] amp,
    output logic       lor,
    output logic       locked,
    output logic       ref_out,
    output logic       finished
);

    logic       rst_n  = 1'b1;
    logic       settle = 1'b0;
    logic [7:0] reg_rdata;
    logic       band_fail;
    logic       fmon_err;
    logic       en_logic;
    logic       pump_en_logic;
    logic       pin_logic;
    logic       sel_logic;
    logic       stop_logic;
    logic [3:0] band_logic;
    logic [2:0] amp_logic;
    logic       lor_logic;
    logic       locked_logic;

    pitquad_ctrl ctrl (
        .ref_clk   (ref_clk),
        .fb_clk    (fb_clk),
        .byp_clk   (byp_clk),
        .rst_n     (rst_n),
        .amp_ok    (amp_ok),
        .up        (up),
        .dn        (dn),
        .reg_addr  (4'h0),
        .reg_wdata (8'h00),
        .reg_write (1'b0),
        .reg_rdata (reg_rdata),
        .en        (en_logic),
        .pump_en   (pump_en_logic),
        .pin       (pin_logic),
        .sel       (sel_logic),
        .stop      (stop_logic),
        .band      (band_logic),
        .amp       (amp_logic),
        .locked    (locked_logic),
        .lor       (lor_logic),
        .band_fail (band_fail),
        .fmon_err  (fmon_err)
    );

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    // The co-simulator's outputs read low until their first change, and its
    // changes reach the deck only after the DC operating point. Each output is
    // therefore sent relative to its preset level (POLARITY) and inverted back
    // in the deck, so the operating point already sees the preset levels.
    assign {en, pump_en, pin, sel, stop, band, amp, lor, locked} =
        {en_logic, pump_en_logic, pin_logic, sel_logic, stop_logic, band_logic, amp_logic,
         lor_logic, locked_logic} ^ POLARITY;

    // -------------------------------------------------------------------------
    // Reset, then the bench's preset
    // -------------------------------------------------------------------------
    // The transistor deck starts in lock from preset codes and VCTRL, so the
    // logic is reset and then put straight into LOCKED with those codes: reset
    // synchronisers released, the sequencer locked with CHECK passed, and the
    // switch on the PLL clock. This is the bench's preset, not a path of the
    // logic. PUMP_EN and both loss-of-reference arms start low and are set by
    // the sequencer on the first reference edge, so feedback edges that come
    // before the reference neither pump nor trip. Each flop holds its preset
    // value until its own clock next writes it. The values are assigned, not
    // forced, because a force and release here stalled ngspice's Icarus shim.
    // Reset and preset both happen at time zero: the reset waits until every
    // always block is waiting, and the preset waits four update rounds so
    // that the domain resets' own updates have landed before it.
    initial begin
        #0 rst_n = 1'b0;
        repeat (4) begin
            settle <= ~settle;
            @(settle);
        end
        rst_n = 1'b1;
        if (PRESET) begin
            ctrl.ref_reset.stage              = 1'b1;
            ctrl.ref_reset.rst_sync_n         = 1'b1;
            ctrl.fb_reset.stage               = 1'b1;
            ctrl.fb_reset.rst_sync_n          = 1'b1;
            ctrl.byp_reset.stage              = 1'b1;
            ctrl.byp_reset.rst_sync_n         = 1'b1;
            ctrl.sequencer.state              = 4'd6;
            ctrl.sequencer.locked             = 1'b1;
            ctrl.sequencer.band               = BAND;
            ctrl.sequencer.amp                = AMP;
            ctrl.sequencer.locked_code        = BAND;
            ctrl.sequencer.check_passed       = 1'b1;
            ctrl.sequencer.good_counts        = 2'd2;
            ctrl.sequencer.bypass_hold        = 1'b0;
            ctrl.sequencer.en                 = 1'b1;
            ctrl.phase_test.clean_run         = 11'd1024;
            ctrl.registers.synchroniser.meta  = 6'b100000;
            ctrl.registers.synchroniser.q     = 6'b100000;
            ctrl.registers.sel                = 1'b0;
            ctrl.registers.stop               = 1'b0;
        end
    end

    // The deck's reference starts with the preset, so the feedback domain has
    // counted quiet cycles that a reference running since BAND never leaves,
    // and arming at once raised a false loss three feedback cycles in. Loss
    // of reference is therefore held disarmed for the first four reference
    // cycles of the preset.
    int unsigned reference_cycles = 0;

    always @(posedge ref_clk)
        reference_cycles <= reference_cycles + 1;

    always @(ctrl.sequencer.loss_armed or reference_cycles)
        if (PRESET && reference_cycles < 4 && ctrl.sequencer.loss_armed)
            ctrl.sequencer.loss_armed = 1'b0;

    // -------------------------------------------------------------------------
    // Bench reference and end of run
    // -------------------------------------------------------------------------
    // The bench's reference follows the first feedback edge after REF_SETTLE,
    // so one deck starts in lock. That edge leaves DN set in the PFD, and a
    // 1 ns pulse clears it before the pump is on. The regular edges then land
    // on the feedback edges that follow, REF_EDGES of them, and REF stays low.
    // Each change leaves REF_LEAD early, for the bridges' delays and half the
    // output ramp, so the edge's midpoint is on time.
    realtime follow;

    initial begin
        ref_out = 1'b0;
        if (REF_EDGES > 0) begin
            do @(posedge fb_clk); while ($realtime < REF_SETTLE);
            follow = $realtime;
            #(CLEAR_DELAY - REF_LEAD) ref_out = 1'b1;
            #(CLEAR_WIDTH) ref_out = 1'b0;
            for (int count = 1; count <= REF_EDGES; count++) begin
                #(follow + count * REF_PERIOD - REF_LEAD - $realtime) ref_out = 1'b1;
                #(REF_PERIOD / 2) ref_out = 1'b0;
            end
        end
    end

    // FINISHED rises a set time after SEL, and the deck stops on it
    initial begin
        finished = 1'b0;
        if (FINISH_AFTER_SEL > 0) begin
            #1;
            @(posedge sel_logic);
            #(FINISH_AFTER_SEL) finished = 1'b1;
        end
    end

endmodule
