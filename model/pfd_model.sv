// =============================================================================
// pfd_model.sv : tri-state phase-frequency detector with reset delay
// =============================================================================

`timescale 1ps/1fs

module pfd_model (
  input  logic ref_clk,
  input  logic fb_clk,
  output logic up,
  output logic dn
);
  import model_params::*;

  real reset_ps;

  initial begin
    up       = 0;
    dn       = 0;
    reset_ps = get("pfd_reset_s") * 1e12;
    if (reset_ps <= 0.0 || reset_ps > 2000.0)
      $fatal(1, "pfd_model: pfd_reset_s = %g s", reset_ps / 1e12);
  end

  always @(posedge ref_clk) up = 1;
  always @(posedge fb_clk)  dn = 1;

  // An edge that arrives during the reset pulse is lost, as in the flip-flop PFD.
  // The clear is nonblocking because a blocking write from this process, which waits
  // on the same signals, reached no other process in the simulator until its next event.
  always @(posedge up, posedge dn)
    if (up && dn) begin
      #(reset_ps);
      up <= 0;
      dn <= 0;
    end

endmodule
