// =============================================================================
// reset_tb.sv : outputs of the control logic after reset
// =============================================================================

`timescale 1ns/1ps

module reset_tb;

    logic       ref_clk   = 0;
    logic       fb_clk    = 0;
    logic       byp_clk   = 0;
    logic       rst_n;
    logic       clocks_on = 0;
    logic [3:0] reg_addr  = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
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
        .amp_ok    (1'b0),
        .up        (1'b0),
        .dn        (1'b0),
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

    // Unrelated periods, so no two clocks share an edge
    always #5.0   if (clocks_on) ref_clk = !ref_clk;
    always #4.6   if (clocks_on) fb_clk  = !fb_clk;
    always #5.015 if (clocks_on) byp_clk = !byp_clk;

    // -------------------------------------------------------------------------
    // Unknown outputs, each port counted once
    // -------------------------------------------------------------------------
    bit [12:0] unknown = '0;

    task automatic look(string when);
        logic [12:0] now;
        now = {$isunknown(reg_rdata), $isunknown(en), $isunknown(pump_en), $isunknown(pin), $isunknown(sel),
               $isunknown(stop), $isunknown(band), $isunknown(amp), $isunknown(locked), $isunknown(lor),
               $isunknown(band_fail), $isunknown(fmon_err), 1'b0};
        if (now != 0)
            $display("unknown %s: reg_rdata en pump_en pin sel stop band amp locked lor band_fail fmon_err = %b",
                     when, now[12:1]);
        unknown = unknown | now;
    endtask

    initial begin
        // Reset with every clock stopped, asserted after time zero so its edge is seen
        #1;
        rst_n = 0;
        #20;
        look("in reset, clocks stopped");

        // Reset with the clocks running
        clocks_on = 1;
        #200;
        look("in reset, clocks running");

        // Released, every register address read
        rst_n = 1;
        #1000;
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #20;
            look($sformatf("released, address %0d", address));
        end
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
