// =============================================================================
// pitquad_event_sync.sv : level from a clock that may stop
// =============================================================================

module pitquad_event_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic trigger,
    output logic held
);

    logic stage;

    // The first stage is set without the clock, so an event raised while this
    // clock was stopped is seen on its first edge after it returns. Its clocked
    // input is always low, so it needs no reset of its own.
    always_ff @(posedge clk or posedge trigger)
        if (trigger)
            stage <= 1'b1;
        else
            stage <= 1'b0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            held <= 1'b0;
        else
            held <= stage;

endmodule
