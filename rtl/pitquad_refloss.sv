// =============================================================================
// pitquad_refloss.sv : loss of reference and early DN trip
// =============================================================================

module pitquad_refloss (
    input  logic fb_clk,
    input  logic rst_n,
    input  logic reference_toggle,
    input  logic loss_armed,
    input  logic trip_armed,
    input  logic dn,
    input  logic loss_acknowledge,
    input  logic trip_acknowledge,
    output logic loss,
    output logic loss_seen,
    output logic loss_hold,
    output logic trip,
    output logic dn_late
);

    localparam logic [1:0] QUIET_LIMIT = 2'd3;

    logic       toggle_sync;
    logic       toggle_last;
    logic [1:0] quiet;
    logic       loss_armed_sync;
    logic       trip_armed_sync;
    logic       loss_acknowledge_sync;
    logic       trip_acknowledge_sync;
    logic       loss_next;
    logic       seen_next;

    pitquad_sync #(.WIDTH(5)) synchroniser (
        .clk   (fb_clk),
        .rst_n (rst_n),
        .d     ({reference_toggle, loss_armed, trip_armed, loss_acknowledge, trip_acknowledge}),
        .q     ({toggle_sync, loss_armed_sync, trip_armed_sync, loss_acknowledge_sync, trip_acknowledge_sync})
    );

    // Live loss
    assign loss_next = loss_armed_sync && quiet == QUIET_LIMIT;
    assign seen_next = loss_next || (loss_seen && !loss_acknowledge_sync);

    always_ff @(posedge fb_clk or negedge rst_n)
        if (!rst_n) begin
            toggle_last <= 1'b0;
            quiet       <= '0;
            loss        <= 1'b0;
            loss_seen   <= 1'b0;
            loss_hold   <= 1'b0;
        end else begin
            toggle_last <= toggle_sync;
            if (toggle_sync != toggle_last)
                quiet <= '0;
            else if (quiet != QUIET_LIMIT)
                quiet <= quiet + 1'b1;
            loss      <= loss_next;
            loss_seen <= seen_next;
            loss_hold <= loss_next || seen_next;
        end

    // Early trip, DN sampled half a feedback period after its edge
    always_ff @(negedge fb_clk or negedge rst_n)
        if (!rst_n) begin
            dn_late <= 1'b0;
            trip    <= 1'b0;
        end else begin
            dn_late <= dn;
            if (trip_acknowledge_sync)
                trip <= 1'b0;
            else if (trip_armed_sync && dn)
                trip <= 1'b1;
        end

endmodule
