// =============================================================================
// pitquad_phase_test.sv : phase test of the lock detector
// =============================================================================

module pitquad_phase_test (
    input  logic ref_clk,
    input  logic rst_n,
    input  logic up,
    input  logic dn_late,
    input  logic clear,
    output logic clean,
    output logic slipping
);

    // A falling-edge sample passes errors of up to half a period either way,
    // so a drifting phase is clean over 10 ns of its travel. 1024 clean cycles
    // reject a drift above 1 ps a cycle (a frequency error of 0.1 %); 512 let a
    // dead pump 0.12 % off through.
    localparam logic [10:0] CLEAN_CYCLES = 11'd1024;
    localparam logic [4:0] SLIP_LIMIT   = 5'd4;

    logic        up_late;
    logic        up_late_sync;
    logic        dn_late_sync;
    logic        violation;
    logic [10:0] clean_run;
    logic [15:0] history;
    logic [4:0]  recent;

    // UP sampled half a reference period after its edge, then resampled
    always_ff @(negedge ref_clk or negedge rst_n)
        if (!rst_n)
            up_late <= 1'b0;
        else
            up_late <= up;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n)
            up_late_sync <= 1'b0;
        else
            up_late_sync <= up_late;

    pitquad_sync dn_synchroniser (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (dn_late),
        .q     (dn_late_sync)
    );

    assign violation = up_late_sync | dn_late_sync;
    assign clean     = clean_run == CLEAN_CYCLES;
    assign slipping  = recent >= SLIP_LIMIT;

    // Clean run and violations in the last 16 cycles
    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            clean_run <= '0;
            history   <= '0;
            recent    <= '0;
        end else if (clear) begin
            clean_run <= '0;
            history   <= '0;
            recent    <= '0;
        end else begin
            if (violation)
                clean_run <= '0;
            else if (!clean)
                clean_run <= clean_run + 1'b1;
            history <= {history[14:0], violation};
            recent  <= recent + 5'(violation) - 5'(history[15]);
        end

endmodule
