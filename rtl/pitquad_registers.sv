// =============================================================================
// pitquad_registers.sv : register block and switch controls
// =============================================================================

module pitquad_registers (
    input  logic        byp_clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    input  logic        reg_write,
    output logic [7:0]  reg_rdata,

    // Configuration to the reference domain
    output logic        enable,
    output logic        relock,
    output logic        band_override_on,
    output logic [3:0]  band_override,
    output logic        amp_override_on,
    output logic [2:0]  amp_override,
    output logic [3:0]  window_log2,
    output logic [3:0]  tolerance,
    output logic        restart_toggle,
    output logic        test_toggle,

    // Status from the reference domain, static while read
    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        band_fail,
    input  logic        fmon_err,
    input  logic        fb_stopped,
    input  logic        amp_fault,
    input  logic        test_done,
    input  logic [1:0]  test_errors,
    input  logic [3:0]  band,
    input  logic [2:0]  amp,
    input  logic [11:0] last_count,

    // Levels for the switch, each from its own synchroniser
    input  logic        vco_enabled,
    input  logic        fb_stopped_level,
    input  logic        bypass_hold,
    input  logic        band_fail_level,
    input  logic        loss_live,
    input  logic        loss_hold,
    output logic        sel,
    output logic        stop
);

    // -------------------------------------------------------------------------
    // Map
    // -------------------------------------------------------------------------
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

    logic       force_bypass;
    logic [7:0] count_low;
    logic [7:0] count_high;
    logic       loss_sticky;
    logic       vco_enabled_sync;
    logic       fb_stopped_sync;
    logic       bypass_hold_sync;
    logic       band_fail_sync;
    logic       loss_live_sync;
    logic       loss_hold_sync;
    logic       vco_running;

    // -------------------------------------------------------------------------
    // Writes
    // -------------------------------------------------------------------------
    always_ff @(posedge byp_clk or negedge rst_n)
        if (!rst_n) begin
            enable           <= 1'b1;
            relock           <= 1'b1;
            force_bypass     <= 1'b0;
            band_override_on <= 1'b0;
            band_override    <= 4'b1000;
            amp_override_on  <= 1'b0;
            amp_override     <= 3'b100;
            window_log2      <= 4'd7;
            tolerance        <= 4'd2;
            restart_toggle   <= 1'b0;
            test_toggle      <= 1'b0;
            loss_sticky      <= 1'b0;
        end else begin
            if (loss_hold_sync)
                loss_sticky <= 1'b1;
            if (reg_write)
                case (reg_addr)
                    CONTROL: begin
                        enable       <= reg_wdata[0];
                        force_bypass <= reg_wdata[2];
                        relock       <= reg_wdata[3];
                        if (reg_wdata[1])
                            restart_toggle <= ~restart_toggle;
                        if (reg_wdata[4])
                            test_toggle <= ~test_toggle;
                    end
                    BAND_OVERRIDE: begin
                        band_override_on <= reg_wdata[7];
                        band_override    <= reg_wdata[3:0];
                    end
                    AMP_OVERRIDE: begin
                        amp_override_on <= reg_wdata[7];
                        amp_override    <= reg_wdata[2:0];
                    end
                    WINDOW: begin
                        window_log2 <= reg_wdata[3:0];
                        tolerance   <= reg_wdata[7:4];
                    end
                    EVENTS:
                        if (reg_wdata[1] && !loss_hold_sync)
                            loss_sticky <= 1'b0;
                    default: ;
                endcase
        end

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------
    assign count_low  = last_count[7:0];
    assign count_high = {4'b0000, last_count[11:8]};

    always_comb
        case (reg_addr)
            CONTROL:       reg_rdata = {4'b0000, relock, force_bypass, 1'b0, enable};
            BAND_OVERRIDE: reg_rdata = {band_override_on, 3'b000, band_override};
            AMP_OVERRIDE:  reg_rdata = {amp_override_on, 4'b0000, amp_override};
            WINDOW:        reg_rdata = {tolerance, window_log2};
            STATUS:        reg_rdata = {fb_stopped, fmon_err, band_fail, locked, state};
            EVENTS:        reg_rdata = {2'b00, test_errors, test_done, amp_fault, loss_sticky, loss_live_sync};
            BAND_CODE:     reg_rdata = {4'b0000, band};
            AMP_CODE:      reg_rdata = {5'b00000, amp};
            COUNT_LOW:     reg_rdata = count_low;
            COUNT_HIGH:    reg_rdata = count_high;
            default:       reg_rdata = 8'h00;
        endcase

    // -------------------------------------------------------------------------
    // Switch controls
    // -------------------------------------------------------------------------
    pitquad_sync #(.WIDTH(6), .RESET_VALUE(6'b000100)) synchroniser (
        .clk   (byp_clk),
        .rst_n (rst_n),
        .d     ({vco_enabled, fb_stopped_level, bypass_hold, band_fail_level, loss_live, loss_hold}),
        .q     ({vco_enabled_sync, fb_stopped_sync, bypass_hold_sync, band_fail_sync, loss_live_sync,
                 loss_hold_sync})
    );

    // With the VCO off or stopped, SEL follows STOP by one cycle, so the
    // switch never waits on a clock that does not run
    assign vco_running = vco_enabled_sync && !fb_stopped_sync;

    always_ff @(posedge byp_clk or negedge rst_n)
        if (!rst_n) begin
            stop <= 1'b1;
            sel  <= 1'b1;
        end else begin
            stop <= !vco_running;
            sel  <= stop || (vco_running && (force_bypass || bypass_hold_sync || band_fail_sync || loss_hold_sync));
        end

endmodule
