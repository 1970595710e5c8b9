// =============================================================================
// pitquad_ctrl.sv : control logic of the PLL
// =============================================================================

module pitquad_ctrl (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       byp_clk,
    input  logic       rst_n,
    input  logic       amp_ok,
    input  logic       up,
    input  logic       dn,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_write,
    output logic [7:0] reg_rdata,
    output logic       en,
    output logic       pump_en,
    output logic       pin,
    output logic       sel,
    output logic       stop,
    output logic [3:0] band,
    output logic [2:0] amp,
    output logic       locked,
    output logic       lor,
    output logic       band_fail,
    output logic       fmon_err
);

    // -------------------------------------------------------------------------
    // Domain resets
    // -------------------------------------------------------------------------
    logic ref_rst_n;
    logic fb_rst_n;
    logic byp_rst_n;

    pitquad_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
    pitquad_reset_sync fb_reset  (.clk(fb_clk),  .rst_n(rst_n), .rst_sync_n(fb_rst_n));
    pitquad_reset_sync byp_reset (.clk(byp_clk), .rst_n(rst_n), .rst_sync_n(byp_rst_n));

    // -------------------------------------------------------------------------
    // Configuration, bypass domain to reference domain
    // -------------------------------------------------------------------------
    // enable, relock, band override, amplitude override, log2 W, tolerance, toggles
    localparam int                      CONFIG_WIDTH = 21;
    localparam logic [CONFIG_WIDTH-1:0] CONFIG_RESET = {1'b1, 1'b1, 1'b0, 4'b1000, 1'b0, 3'b100,
                                                        4'd7, 4'd2, 1'b0, 1'b0};

    logic       enable_byp,           enable_ref;
    logic       relock_byp,           relock_ref;
    logic       band_override_on_byp, band_override_on_ref;
    logic [3:0] band_override_byp,    band_override_ref;
    logic       amp_override_on_byp,  amp_override_on_ref;
    logic [2:0] amp_override_byp,     amp_override_ref;
    logic [3:0] window_log2_byp,      window_log2_ref;
    logic [3:0] tolerance_byp,        tolerance_ref;
    logic       restart_toggle_byp,   restart_toggle_ref;
    logic       test_toggle_byp,      test_toggle_ref;

    pitquad_bundle_cdc #(.WIDTH(CONFIG_WIDTH), .RESET_VALUE(CONFIG_RESET)) configuration (
        .source_clk   (byp_clk),
        .source_rst_n (byp_rst_n),
        .source_data  ({enable_byp, relock_byp, band_override_on_byp, band_override_byp,
                        amp_override_on_byp, amp_override_byp, window_log2_byp, tolerance_byp,
                        restart_toggle_byp, test_toggle_byp}),
        .target_clk   (ref_clk),
        .target_rst_n (ref_rst_n),
        .target_data  ({enable_ref, relock_ref, band_override_on_ref, band_override_ref,
                        amp_override_on_ref, amp_override_ref, window_log2_ref, tolerance_ref,
                        restart_toggle_ref, test_toggle_ref})
    );

    // -------------------------------------------------------------------------
    // Feedback domain: counter, loss of reference, early trip
    // -------------------------------------------------------------------------
    logic        window_open;
    logic [11:0] fb_count;
    logic        count_acknowledge;
    logic        reference_toggle;
    logic        loss_armed;
    logic        trip_armed;
    logic        loss_acknowledge;
    logic        trip_acknowledge;
    logic        loss_seen;
    logic        loss_hold;
    logic        trip;
    logic        dn_late;

    pitquad_counter counter (
        .fb_clk      (fb_clk),
        .rst_n       (fb_rst_n),
        .window_open (window_open),
        .hold        (loss_hold),
        .count       (fb_count),
        .acknowledge (count_acknowledge)
    );

    pitquad_refloss refloss (
        .fb_clk           (fb_clk),
        .rst_n            (fb_rst_n),
        .reference_toggle (reference_toggle),
        .loss_armed       (loss_armed),
        .trip_armed       (trip_armed),
        .dn               (dn),
        .loss_acknowledge (loss_acknowledge),
        .trip_acknowledge (trip_acknowledge),
        .loss             (lor),
        .loss_seen        (loss_seen),
        .loss_hold        (loss_hold),
        .trip             (trip),
        .dn_late          (dn_late)
    );

    // -------------------------------------------------------------------------
    // Reference domain: window, phase test, sequencer
    // -------------------------------------------------------------------------
    logic        loss_held;
    logic        trip_held;
    logic        window_start;
    logic        window_abort;
    logic [10:0] window_length;
    logic        window_done;
    logic        window_stopped;
    logic [11:0] window_count;
    logic        phase_clear;
    logic        phase_clean;
    logic        phase_slipping;
    logic [3:0]  state;
    logic        en_ref;
    logic        pump_en_ref;
    logic        locked_ref;
    logic        fb_stopped;
    logic        amp_fault;
    logic        test_done;
    logic [1:0]  test_errors;
    logic [11:0] last_count;
    logic        bypass_hold;

    pitquad_event_sync loss_event (.clk(ref_clk), .rst_n(ref_rst_n), .trigger(loss_seen), .held(loss_held));
    pitquad_event_sync trip_event (.clk(ref_clk), .rst_n(ref_rst_n), .trigger(trip),      .held(trip_held));

    pitquad_window window (
        .ref_clk     (ref_clk),
        .rst_n       (ref_rst_n),
        .start       (window_start),
        .abort       (window_abort),
        .length      (window_length),
        .acknowledge (count_acknowledge),
        .fb_count    (fb_count),
        .window_open (window_open),
        .done        (window_done),
        .stopped     (window_stopped),
        .count       (window_count)
    );

    pitquad_phase_test phase_test (
        .ref_clk  (ref_clk),
        .rst_n    (ref_rst_n),
        .up       (up),
        .dn_late  (dn_late),
        .clear    (phase_clear),
        .clean    (phase_clean),
        .slipping (phase_slipping)
    );

    pitquad_sequencer sequencer (
        .ref_clk          (ref_clk),
        .rst_n            (ref_rst_n),
        .enable           (enable_ref),
        .relock           (relock_ref),
        .band_override_on (band_override_on_ref),
        .band_override    (band_override_ref),
        .amp_override_on  (amp_override_on_ref),
        .amp_override     (amp_override_ref),
        .window_log2      (window_log2_ref),
        .tolerance        (tolerance_ref),
        .restart_toggle   (restart_toggle_ref),
        .test_toggle      (test_toggle_ref),
        .amp_ok           (amp_ok),
        .phase_clean      (phase_clean),
        .phase_slipping   (phase_slipping),
        .loss_held        (loss_held),
        .trip_held        (trip_held),
        .window_start     (window_start),
        .window_abort     (window_abort),
        .window_length    (window_length),
        .window_done      (window_done),
        .window_stopped   (window_stopped),
        .window_count     (window_count),
        .state            (state),
        .en               (en_ref),
        .pump_en          (pump_en_ref),
        .pin              (pin),
        .band             (band),
        .amp              (amp),
        .locked           (locked_ref),
        .band_fail        (band_fail),
        .fmon_err         (fmon_err),
        .fb_stopped       (fb_stopped),
        .amp_fault        (amp_fault),
        .test_done        (test_done),
        .test_errors      (test_errors),
        .last_count       (last_count),
        .bypass_hold      (bypass_hold),
        .phase_clear      (phase_clear),
        .loss_armed       (loss_armed),
        .trip_armed       (trip_armed),
        .loss_acknowledge (loss_acknowledge),
        .trip_acknowledge (trip_acknowledge),
        .reference_toggle (reference_toggle)
    );

    // The feedback domain's trip and loss act at once, ahead of the sequencer
    assign en      = en_ref;
    assign pump_en = pump_en_ref && !trip && !loss_hold;
    assign locked  = locked_ref && !trip && !loss_hold;

    // -------------------------------------------------------------------------
    // Status, reference domain to bypass domain
    // -------------------------------------------------------------------------
    // The bundle's width and reset value both follow these fields
    typedef struct packed {
        logic [3:0]  state;
        logic        locked;
        logic        band_fail;
        logic        fmon_err;
        logic        fb_stopped;
        logic        amp_fault;
        logic        test_done;
        logic [1:0]  test_errors;
        logic [3:0]  band;
        logic [2:0]  amp;
        logic [11:0] last_count;
    } status_t;

    // Every field reads 0 in reset but the band code, 1000 as in the sequencer
    function automatic status_t status_reset();
        status_t value;
        value      = '0;
        value.band = 4'b1000;
        return value;
    endfunction

    localparam status_t STATUS_RESET = status_reset();

    status_t status_ref;
    status_t status_byp;

    assign status_ref.state       = state;
    assign status_ref.locked      = locked_ref;
    assign status_ref.band_fail   = band_fail;
    assign status_ref.fmon_err    = fmon_err;
    assign status_ref.fb_stopped  = fb_stopped;
    assign status_ref.amp_fault   = amp_fault;
    assign status_ref.test_done   = test_done;
    assign status_ref.test_errors = test_errors;
    assign status_ref.band        = band;
    assign status_ref.amp         = amp;
    assign status_ref.last_count  = last_count;

    pitquad_bundle_cdc #(.WIDTH($bits(status_t)), .RESET_VALUE(STATUS_RESET)) status (
        .source_clk   (ref_clk),
        .source_rst_n (ref_rst_n),
        .source_data  (status_ref),
        .target_clk   (byp_clk),
        .target_rst_n (byp_rst_n),
        .target_data  (status_byp)
    );

    pitquad_registers registers (
        .byp_clk          (byp_clk),
        .rst_n            (byp_rst_n),
        .reg_addr         (reg_addr),
        .reg_wdata        (reg_wdata),
        .reg_write        (reg_write),
        .reg_rdata        (reg_rdata),
        .enable           (enable_byp),
        .relock           (relock_byp),
        .band_override_on (band_override_on_byp),
        .band_override    (band_override_byp),
        .amp_override_on  (amp_override_on_byp),
        .amp_override     (amp_override_byp),
        .window_log2      (window_log2_byp),
        .tolerance        (tolerance_byp),
        .restart_toggle   (restart_toggle_byp),
        .test_toggle      (test_toggle_byp),
        .state            (status_byp.state),
        .locked           (status_byp.locked),
        .band_fail        (status_byp.band_fail),
        .fmon_err         (status_byp.fmon_err),
        .fb_stopped       (status_byp.fb_stopped),
        .amp_fault        (status_byp.amp_fault),
        .test_done        (status_byp.test_done),
        .test_errors      (status_byp.test_errors),
        .band             (status_byp.band),
        .amp              (status_byp.amp),
        .last_count       (status_byp.last_count),
        .vco_enabled      (en_ref),
        .fb_stopped_level (fb_stopped),
        .bypass_hold      (bypass_hold),
        .band_fail_level  (band_fail),
        .loss_live        (lor),
        .loss_hold        (loss_hold),
        .sel              (sel),
        .stop             (stop)
    );

endmodule
