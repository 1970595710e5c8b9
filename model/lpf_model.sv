// =============================================================================
// lpf_model.sv : loop filter, R and C1 in parallel with C2
// =============================================================================

`timescale 1ps/1fs

module lpf_model (
  input  real i_in,
  input  real cvar,
  output real vctrl,
  output real v_c1
);
  import model_params::*;

  localparam real STEP_PS = 20.0;

  real r_ohm;
  real vdd;
  real c1;
  real c2_fixed;
  real i_hold;
  real t_last;
  real v1;
  real v2;
  bit  ready = 0;

  initial begin
    r_ohm    = get("r_ohm");
    c1       = get("c1_f");
    c2_fixed = get("c2_f");
    vdd      = get("vdd");
    if (r_ohm <= 0.0 || c1 <= 0.0 || c2_fixed < 0.0)
      $fatal(1, "lpf_model: R %g ohm, C1 %g F, C2 %g F", r_ohm, c1, c2_fixed);
    v1     = 0.0;
    v2     = 0.0;
    vctrl  = 0.0;
    v_c1   = 0.0;
    i_hold = 0.0;
    t_last = $realtime;
    ready  = 1;

    forever begin
      #(STEP_PS);
      advance();
    end
  end

  // The current is constant from one event to the next, so the interval before it
  // changes is closed with the old current
  always @(i_in)
    if (ready) begin
      advance();
      i_hold = i_in;
    end

  // ---------------------------------------------------------------------------
  // Exact solution for a constant current
  // ---------------------------------------------------------------------------

  // The charge on C1 and C2 grows as the current times the time, and their difference
  // voltage relaxes with R times C1 and C2 in series towards I R C1 / (C1 + C2).
  // C2 takes the varactor's value at the start of each interval.
  task automatic advance();
    real now;
    real span;
    real c2;
    real tau;
    real charge;
    real across;
    real settled;

    now  = $realtime;
    span = (now - t_last) * 1e-12;
    if (span > 0.0 && (i_hold != 0.0 || v2 - v1 > 1e-9 || v1 - v2 > 1e-9)) begin
      c2      = c2_fixed + cvar;
      if (c2 <= 0.0)
        $fatal(1, "lpf_model: C2 %g F at VCTRL %0.3f V", c2, v2);
      tau     = r_ohm * c1 * c2 / (c1 + c2);
      charge  = c1 * v1 + c2 * v2 + i_hold * span;
      settled = i_hold * tau / c2;
      across  = settled + (v2 - v1 - settled) * $exp(-span / tau);
      v1      = (charge - c2 * across) / (c1 + c2);
      v2      = v1 + across;
      vctrl   = v2;
      v_c1    = v1;
      if (v2 < -0.1 || v2 > vdd + 0.1)
        $fatal(1, "lpf_model: VCTRL %0.3f V beyond the rails at %0.3f ns", v2, now / 1e3);
    end
    t_last = now;
  endtask

  // ---------------------------------------------------------------------------
  // Preset for runs that start in the loop
  // ---------------------------------------------------------------------------

  task automatic preset(real volts);
    v1     = volts;
    v2     = volts;
    vctrl  = volts;
    v_c1   = volts;
    t_last = $realtime;
  endtask

endmodule
