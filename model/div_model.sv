// =============================================================================
// div_model.sv : divide-by-2 and divide-by-16 as one phase accumulator
// =============================================================================

`timescale 1ps/1fs

module div_model (
  input  logic running,
  input  real  f_vco,
  input  int   retunes,
  input  logic fb_stuck,
  output logic fb_clk,
  output real  cycles
);
  import model_params::*;

  localparam real STEP_PS = 20.0;
  localparam real HALF_FB = 16.0;

  real delay_ps;
  real f_low;
  real f_high;
  real edge_f;
  real row [16];
  real f_last;
  real t_last;
  real next_edge;
  int  retunes_seen;
  bit  level;
  bit  ready = 0;

  // ---------------------------------------------------------------------------
  // Fitted range
  // ---------------------------------------------------------------------------

  // The divider is fitted over the oscillator's own range, its table taken to the rails
  initial begin
    delay_ps = get("div_delay_s") * 1e12;
    if (delay_ps <= 3.0 * STEP_PS)
      $fatal(1, "div_model: div_delay_s = %g s, must exceed three %g ps update steps", delay_ps / 1e12, STEP_PS);
    load_grid();
    f_low  = 1.0e12;
    f_high = 0.0;
    for (int b = 0; b < 16; b++) begin
      for (int k = 0; k < grid_size; k++) row[k] = get($sformatf("f_%0d_%0d", b, k));
      for (int k = -1; k <= grid_size; k++) begin
        edge_f = k < 0 ? along_grid(0.0, row) : k == grid_size ? along_grid(get("vdd"), row) : row[k];
        f_low  = edge_f < f_low  ? edge_f : f_low;
        f_high = edge_f > f_high ? edge_f : f_high;
      end
    end

    fb_clk       = 0;
    level        = 0;
    cycles       = 0.0;
    next_edge    = HALF_FB;
    f_last       = 0.0;
    t_last       = $realtime;
    retunes_seen = retunes;
    ready        = 1;
    advance();

    // The filter updates VCTRL every step while it moves, which advances the phase here.
    // This step, half a step off the filter's, only runs when VCTRL stands still, so that
    // it never splits a filter step and the FB edges are still placed in time.
    #(STEP_PS / 2.0);
    forever begin
      #(STEP_PS);
      if ($realtime - t_last > 1.5 * STEP_PS) advance();
    end
  end

  always @(f_vco, running, retunes)
    if (ready) advance();

  // ---------------------------------------------------------------------------
  // Phase accumulator
  // ---------------------------------------------------------------------------

  // The frequency is taken as linear between updates, or held up to a retune, so the
  // phase is the trapezoid and each crossing of a 16-cycle boundary is placed by the root
  // of the quadratic.
  // The toggle is scheduled div_delay_s after the crossing, which is never in the past
  // because updates are at most two and a half steps apart.
  task automatic advance();
    real now;
    real span;
    real f_now;
    real f_end;
    real gain;
    real increment;
    real remaining;
    real tau;
    real bend;

    now   = $realtime;
    span  = (now - t_last) * 1e-12;
    f_now = running ? f_vco : 0.0;

    if (running && (f_now < f_low || f_now > f_high))
      $fatal(1, "div_model: %0.4f GHz outside the fitted %0.4f to %0.4f GHz at %0.3f ns",
             f_now / 1e9, f_low / 1e9, f_high / 1e9, now / 1e3);

    if (retunes != retunes_seen) begin
      retunes_seen = retunes;
      f_end        = f_last;
    end
    else
      f_end = f_now;

    if (span > 0.0) begin
      increment = 0.5 * (f_last + f_end) * span;
      bend      = (f_end - f_last) / (2.0 * span);
      while (cycles + increment >= next_edge) begin
        remaining = next_edge - cycles;
        gain      = f_last * f_last + 4.0 * bend * remaining;
        tau       = 2.0 * remaining / (f_last + $sqrt(gain > 0.0 ? gain : 0.0));
        if (!fb_stuck) begin
          level = !level;
          toggle_after(t_last + tau * 1e12 + delay_ps - now, level);
        end
        next_edge += HALF_FB;
      end
      cycles += increment;
    end

    t_last = now;
    f_last = f_now;
  endtask

  // Phase at a later time without an update, for observation only
  function automatic real cycles_at(real time_ps);
    return cycles + f_last * (time_ps - t_last) * 1e-12;
  endfunction

  task automatic toggle_after(real wait_ps, bit value);
    fork
      begin
        #(wait_ps);
        fb_clk = value;
      end
    join_none
  endtask

endmodule
