// =============================================================================
// vco_model.sv : LC VCO frequency, gain, swing and varactor load
// =============================================================================

`timescale 1ps/1fs

module vco_model (
  input  logic       en,
  input  logic       osc_dead,
  input  logic       pin,
  input  logic [3:0] band,
  input  logic [2:0] amp,
  input  real        vctrl,
  input  real        v_c1,
  output logic       running,
  output real        f_vco,
  output real        kvco,
  output real        swing,
  output real        cvar,
  output int         retunes,
  output real        off_grid_ps
);
  import model_params::*;

  // A swing this small is taken as an oscillator that does not start
  localparam real START_SWING = 0.05;

  real frequency [16][16];
  real capacitance [16];
  real swing_code [8];
  real swing_band [16];
  real row [16];
  real tank_swing;
  real tuning;
  bit  beyond;
  logic [9:0] controls = '0;
  bit  ready = 0;

  // ---------------------------------------------------------------------------
  // Tables
  // ---------------------------------------------------------------------------

  initial begin
    load_grid();
    for (int k = 0; k < grid_size; k++) begin
      capacitance[k] = indexed("cvar", k);
      for (int b = 0; b < 16; b++)
        frequency[b][k] = get($sformatf("f_%0d_%0d", b, k));
    end
    for (int a = 0; a < 8; a++)
      swing_code[a] = indexed("swing", a);
    for (int b = 0; b < 16; b++)
      swing_band[b] = indexed("swing_band", b);
    retunes     = 0;
    off_grid_ps = -1.0;
    ready       = 1;
  end

  // ---------------------------------------------------------------------------
  // Operating point
  // ---------------------------------------------------------------------------

  // The fitted range is checked on C1, to which VCTRL returns after each pump pulse, and
  // the ripple of a wide pulse is followed along the end segments of the table. While PIN
  // is asserted the filter is still being precharged from below the grid and the feedback
  // domain only needs a clock, so VCTRL is then held to the grid.
  always @(en, osc_dead, pin, band, amp, vctrl, v_c1, ready) begin
    if (ready) begin
      if ($isunknown({en, osc_dead, pin, band, amp}))
        $fatal(1, "vco_model: unknown control input, band %b A %b at %0.3f ns", band, amp, $realtime / 1e3);

      tank_swing = swing_code[amp] * swing_band[band];
      running    = en && !osc_dead && tank_swing >= START_SWING;
      swing      = running ? tank_swing : 0.0;
      cvar       = along_grid(clamped_to_grid(vctrl), capacitance);

      // A loop that cannot reach its target (a bank with a gap, for example) runs VCTRL
      // past the grid. The frequency is then held at the grid's end, where the varactors
      // have flattened, and the first time is reported so the run is not read as valid.
      beyond = running && !pin && !on_grid(v_c1);
      if (beyond && off_grid_ps < 0.0) begin
        off_grid_ps = $realtime;
        $display("vco_model: VCTRL settles at %0.4f V, outside the fitted grid %0.3f to %0.3f V, at %0.3f ns; frequency held at the grid end",
                 v_c1, vctrl_grid[0], vctrl_grid[grid_size-1], $realtime / 1e3);
      end

      // A change of code or enable steps the frequency, and the divider must not
      // take it as a ramp from the last update
      if ({en, osc_dead, pin, band, amp} != controls) begin
        controls = {en, osc_dead, pin, band, amp};
        retunes++;
      end

      for (int k = 0; k < 16; k++) row[k] = frequency[band][k];
      tuning = pin || beyond ? clamped_to_grid(vctrl) : vctrl;
      f_vco  = running ? along_grid(tuning, row) : 0.0;
      kvco   = slope_along_grid(tuning, row);
    end
  end

endmodule
