// =============================================================================
// pitquad_counter.sv : feedback edge counter of the frequency window
// =============================================================================

module pitquad_counter #(
    parameter int WIDTH = 12
) (
    input  logic             fb_clk,
    input  logic             rst_n,
    input  logic             window_open,
    input  logic             hold,
    output logic [WIDTH-1:0] count,
    output logic             acknowledge
);

    logic open_sync;
    logic open_last;

    pitquad_sync open_synchroniser (
        .clk   (fb_clk),
        .rst_n (rst_n),
        .d     (window_open),
        .q     (open_sync)
    );

    // The acknowledge echoes the window one edge after the last count, so the
    // count is static by the time the reference domain sees the window shut.
    // It stays high through a loss of reference, so the reference domain
    // takes the loss before any stale window.
    always_ff @(posedge fb_clk or negedge rst_n)
        if (!rst_n) begin
            open_last   <= 1'b0;
            count       <= '0;
            acknowledge <= 1'b0;
        end else begin
            open_last   <= open_sync;
            acknowledge <= open_sync | hold;
            if (hold)
                count <= '0;
            else if (open_sync && !open_last)
                count <= WIDTH'(1);
            else if (open_sync && count != '1)
                count <= count + 1'b1;
        end

endmodule
