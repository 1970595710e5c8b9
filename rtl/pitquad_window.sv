// =============================================================================
// pitquad_window.sv : counting window timed on the reference clock
// =============================================================================

module pitquad_window #(
    parameter int WIDTH = 12
) (
    input  logic             ref_clk,
    input  logic             rst_n,
    input  logic             start,
    input  logic             abort,
    input  logic [10:0]      length,
    input  logic             acknowledge,
    input  logic [WIDTH-1:0] fb_count,
    output logic             window_open,
    output logic             done,
    output logic             stopped,
    output logic [WIDTH-1:0] count
);

    localparam logic [1:0] IDLE    = 2'd0;
    localparam logic [1:0] READY   = 2'd1;
    localparam logic [1:0] OPEN    = 2'd2;
    localparam logic [1:0] CLOSING = 2'd3;

    // FB must echo the window's close within this many cycles past its length
    localparam logic [11:0] MARGIN = 12'd32;

    logic [1:0]  phase;
    logic [11:0] timer;
    logic [10:0] open_cycles;
    logic        acknowledge_sync;
    logic        echoed;
    logic        late;

    pitquad_sync acknowledge_synchroniser (
        .clk   (ref_clk),
        .rst_n (rst_n),
        .d     (acknowledge),
        .q     (acknowledge_sync)
    );

    assign late = timer >= {1'b0, length} + MARGIN;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) begin
            phase       <= IDLE;
            timer       <= '0;
            open_cycles <= '0;
            echoed      <= 1'b0;
            window_open <= 1'b0;
            done        <= 1'b0;
            stopped     <= 1'b0;
            count       <= '0;
        end else begin
            done    <= 1'b0;
            stopped <= 1'b0;
            if (abort) begin
                phase       <= IDLE;
                window_open <= 1'b0;
            end else if (start) begin
                phase       <= READY;
                timer       <= '0;
                open_cycles <= '0;
                echoed      <= 1'b0;
                window_open <= 1'b0;
            end else if (phase != IDLE && late) begin
                // A window that FB never shut is a zero count
                phase       <= IDLE;
                window_open <= 1'b0;
                done        <= 1'b1;
                stopped     <= 1'b1;
                count       <= '0;
            end else begin
                if (phase != IDLE)
                    timer <= timer + 1'b1;
                case (phase)
                    READY:
                        if (!acknowledge_sync) begin
                            phase       <= OPEN;
                            window_open <= 1'b1;
                        end
                    OPEN: begin
                        if (acknowledge_sync)
                            echoed <= 1'b1;
                        open_cycles <= open_cycles + 1'b1;
                        if (open_cycles == length - 1'b1) begin
                            phase       <= CLOSING;
                            window_open <= 1'b0;
                        end
                    end
                    CLOSING:
                        if (acknowledge_sync)
                            echoed <= 1'b1;
                        else if (echoed) begin
                            phase <= IDLE;
                            done  <= 1'b1;
                            count <= fb_count;
                        end
                    default: ;
                endcase
            end
        end

endmodule
