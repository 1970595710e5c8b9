// =============================================================================
// pitquad_bundle_cdc.sv : static bundle handed across with a handshake
// =============================================================================

module pitquad_bundle_cdc #(
    parameter int               WIDTH       = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic [WIDTH-1:0] source_data,
    input  logic             target_clk,
    input  logic             target_rst_n,
    output logic [WIDTH-1:0] target_data
);

    logic             request;
    logic             request_at_target;
    logic             acknowledge;
    logic             acknowledge_at_source;
    logic [WIDTH-1:0] held;

    // Source side
    pitquad_sync acknowledge_sync (
        .clk   (source_clk),
        .rst_n (source_rst_n),
        .d     (acknowledge),
        .q     (acknowledge_at_source)
    );

    // held changes only once the target has taken the last value
    always_ff @(posedge source_clk or negedge source_rst_n)
        if (!source_rst_n) begin
            request <= 1'b0;
            held    <= RESET_VALUE;
        end else if (request == acknowledge_at_source) begin
            request <= ~request;
            held    <= source_data;
        end

    // Target side
    pitquad_sync request_sync (
        .clk   (target_clk),
        .rst_n (target_rst_n),
        .d     (request),
        .q     (request_at_target)
    );

    always_ff @(posedge target_clk or negedge target_rst_n)
        if (!target_rst_n) begin
            acknowledge <= 1'b0;
            target_data <= RESET_VALUE;
        end else if (request_at_target != acknowledge) begin
            acknowledge <= request_at_target;
            target_data <= held;
        end

endmodule
