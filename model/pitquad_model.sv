// =============================================================================
// pitquad_model.sv : PLL plant from the block models
// =============================================================================

`timescale 1ps/1fs

module pitquad_model (
  input  logic       ref_clk,
  input  logic       en,
  input  logic       pump_en,
  input  logic       pin,
  input  logic [3:0] band,
  input  logic [2:0] amp,
  output logic       fb_clk,
  output logic       up,
  output logic       dn,
  output logic       amp_ok,
  output real        vctrl,
  output real        f_vco,
  input  logic       pump_dead,
  input  logic       osc_dead,
  input  logic       fb_stuck
);

  logic running;
  real  kvco;
  real  swing;
  real  cvar;
  real  i_pump;
  real  v_c1;
  real  cycles;
  int   retunes;
  real  off_grid_ps;

  vco_model oscillator (
    .en       (en),
    .osc_dead (osc_dead),
    .pin      (pin),
    .band     (band),
    .amp      (amp),
    .vctrl    (vctrl),
    .v_c1     (v_c1),
    .running  (running),
    .f_vco    (f_vco),
    .kvco     (kvco),
    .swing    (swing),
    .cvar     (cvar),
    .retunes  (retunes),
    .off_grid_ps (off_grid_ps)
  );

  ampdet_model amplitude_detector (
    .swing  (swing),
    .amp_ok (amp_ok)
  );

  div_model divider (
    .running  (running),
    .f_vco    (f_vco),
    .retunes  (retunes),
    .fb_stuck (fb_stuck),
    .fb_clk   (fb_clk),
    .cycles   (cycles)
  );

  pfd_model phase_detector (
    .ref_clk (ref_clk),
    .fb_clk  (fb_clk),
    .up      (up),
    .dn      (dn)
  );

  cp_model pump (
    .up        (up),
    .dn        (dn),
    .pump_en   (pump_en),
    .pump_dead (pump_dead),
    .pin       (pin),
    .vctrl     (vctrl),
    .i_out     (i_pump)
  );

  lpf_model filter (
    .i_in  (i_pump),
    .cvar  (cvar),
    .vctrl (vctrl),
    .v_c1  (v_c1)
  );

endmodule
