// =============================================================================
// tb_model.sv : model runs of the plant around the control logic
// =============================================================================

`timescale 1ps/1fs

module tb_model;
  import model_params::*;

  // ---------------------------------------------------------------------------
  // Run settings
  // ---------------------------------------------------------------------------

  localparam real BYPASS_HZ      = 100.3e6;
  localparam real RELEASE_PS     = 100.0e3;
  localparam real STEP_LEAD_PS   = 500.0;
  localparam real SETTLE_BAND_PS = 10.0;
  localparam real LOCK_PPM       = 100.0;
  localparam int  DIVIDE         = 32;
  localparam int  HOLD_CYCLES    = 200;
  localparam int  LOCK_BOUND     = 4000;

  string mode;
  string out_name;
  int    out_file;
  real   ref_hz;
  real   ref_half_ps;
  int    max_cycles;
  int    step_cycles;
  int    step_band;
  real   step_vctrl;
  int    condition;

  // ---------------------------------------------------------------------------
  // Plant and logic
  // ---------------------------------------------------------------------------

  logic       ref_clk   = 0;
  logic       byp_clk   = 0;
  logic       rst_n     = 0;
  logic       pump_dead = 0;
  logic       osc_dead  = 0;
  logic       fb_stuck  = 0;
  logic       fb_clk;
  logic       up;
  logic       dn;
  logic       amp_ok;
  real        vctrl;
  real        f_vco;

  logic       logic_on  = 0;
  logic       step_en   = 0;
  logic       step_pump = 0;
  logic [3:0] step_code = 4'b1000;

  logic [3:0] reg_addr  = 0;
  logic [7:0] reg_wdata = 0;
  logic       reg_write = 0;
  logic [7:0] reg_rdata;
  logic       ctrl_en;
  logic       ctrl_pump_en;
  logic       ctrl_pin;
  logic       sel;
  logic       stop;
  logic [3:0] ctrl_band;
  logic [2:0] ctrl_amp;
  logic       locked;
  logic       lor;
  logic       band_fail;
  logic       fmon_err;

  logic       en;
  logic       pump_en;
  logic       pin;
  logic [3:0] band;
  logic [2:0] amp;

  // The step run has no logic, and the codes are tied as in the transistor loop
  assign en      = logic_on ? ctrl_en      : step_en;
  assign pump_en = logic_on ? ctrl_pump_en : step_pump;
  assign pin     = logic_on ? ctrl_pin     : 1'b0;
  assign band    = logic_on ? ctrl_band    : step_code;
  assign amp     = logic_on ? ctrl_amp     : 3'b100;

  pitquad_model plant (
    .ref_clk   (ref_clk),
    .en        (en),
    .pump_en   (pump_en),
    .pin       (pin),
    .band      (band),
    .amp       (amp),
    .fb_clk    (fb_clk),
    .up        (up),
    .dn        (dn),
    .amp_ok    (amp_ok),
    .vctrl     (vctrl),
    .f_vco     (f_vco),
    .pump_dead (pump_dead),
    .osc_dead  (osc_dead),
    .fb_stuck  (fb_stuck)
  );

  pitquad_ctrl control (
    .ref_clk   (ref_clk),
    .fb_clk    (fb_clk),
    .byp_clk   (byp_clk),
    .rst_n     (rst_n),
    .amp_ok    (amp_ok),
    .up        (up),
    .dn        (dn),
    .reg_addr  (reg_addr),
    .reg_wdata (reg_wdata),
    .reg_write (reg_write),
    .reg_rdata (reg_rdata),
    .en        (ctrl_en),
    .pump_en   (ctrl_pump_en),
    .pin       (ctrl_pin),
    .sel       (sel),
    .stop      (stop),
    .band      (ctrl_band),
    .amp       (ctrl_amp),
    .locked    (locked),
    .lor       (lor),
    .band_fail (band_fail),
    .fmon_err  (fmon_err)
  );

  // ---------------------------------------------------------------------------
  // Clocks
  // ---------------------------------------------------------------------------

  initial forever begin
    #(0.5e12 / BYPASS_HZ);
    byp_clk = !byp_clk;
  end

  task automatic start_reference(real first_edge_ps);
    fork
      begin
        #(first_edge_ps);
        forever begin
          ref_clk = 1;
          #(ref_half_ps);
          ref_clk = 0;
          #(ref_half_ps);
        end
      end
    join_none
  endtask

  // ---------------------------------------------------------------------------
  // Edge records
  // ---------------------------------------------------------------------------

  real ref_edges [$];
  real fb_edges [$];
  int  ref_count = 0;

  always @(posedge ref_clk) begin
    ref_edges.push_back($realtime);
    ref_count++;
    if (ref_count > max_cycles)
      $fatal(1, "tb_model: %s run timed out after %0d reference cycles", mode, max_cycles);
  end

  always @(posedge fb_clk)
    fb_edges.push_back($realtime);

  // ---------------------------------------------------------------------------
  // Start
  // ---------------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("mode=%s", mode))     $fatal(1, "tb_model: no +mode=lock|fmon|step");
    if (!$value$plusargs("ref_hz=%f", ref_hz)) $fatal(1, "tb_model: no +ref_hz");
    if (!$value$plusargs("out=%s", out_name))  $fatal(1, "tb_model: no +out=FILE");
    if (ref_hz < 97.5e6 || ref_hz > 102.5e6)   $fatal(1, "tb_model: +ref_hz=%g is outside 97.5 to 102.5 MHz", ref_hz);
    ref_half_ps = 0.5e12 / ref_hz;
    if (!$value$plusargs("max_cycles=%d", max_cycles)) max_cycles = 8000;
    if ($value$plusargs("pump_dead=%d", condition)) pump_dead = condition != 0;
    if ($value$plusargs("osc_dead=%d", condition))  osc_dead  = condition != 0;
    if ($value$plusargs("fb_stuck=%d", condition))  fb_stuck  = condition != 0;
    load();

    out_file = $fopen(out_name, "w");
    if (out_file == 0) $fatal(1, "tb_model: cannot write %s", out_name);

    case (mode)
      "step":  run_step();
      "lock":  run_lock(0);
      "fmon":  run_lock(1);
      default: $fatal(1, "tb_model: +mode=%s, expected lock, fmon or step", mode);
    endcase

    $fclose(out_file);
    $finish;
  end

  // ---------------------------------------------------------------------------
  // Step: plant alone from a preset band and VCTRL
  // ---------------------------------------------------------------------------

  task automatic run_step();
    real first_fb_ps;
    real final_error;
    real errors [$];
    int  settled;
    int  count;

    if (!$value$plusargs("band=%d", step_band))   $fatal(1, "tb_model: step needs +band");
    if (!$value$plusargs("vctrl=%f", step_vctrl)) $fatal(1, "tb_model: step needs +vctrl");
    if (!$value$plusargs("cycles=%d", step_cycles)) step_cycles = 300;
    if (step_band < 0 || step_band > 15)          $fatal(1, "tb_model: +band=%0d", step_band);
    if (step_cycles < 40)                         $fatal(1, "tb_model: +cycles=%0d is under 40", step_cycles);
    max_cycles = step_cycles;

    // The oscillator starts at phase zero 1 ps in, so the first FB edge is 16 cycles and
    // the divider delay later, and the first reference edge is placed 500 ps before it
    rst_n     = 0;
    step_code = step_band[3:0];
    #1;
    plant.filter.preset(step_vctrl);
    step_en   = 1;
    step_pump = 1;
    #1;
    if (f_vco <= 0.0) $fatal(1, "tb_model: the oscillator does not run at band %0d", step_band);
    first_fb_ps = 1.0 + 16.0e12 / f_vco + get("div_delay_s") * 1e12;
    start_reference(first_fb_ps - STEP_LEAD_PS - $realtime);

    wait (ref_count == step_cycles);
    #(ref_half_ps);

    // The step run is compared with the transistors, so it must stay on the fitted grid
    if (plant.off_grid_ps >= 0.0)
      $fatal(1, "tb_model: the step run left the fitted grid at %0.3f ns", plant.off_grid_ps / 1e3);

    // pair each reference edge with the nearest FB edge
    foreach (ref_edges[k]) begin
      errors.push_back(nearest_fb(ref_edges[k]) - ref_edges[k]);
      if (errors[k] > ref_half_ps || -errors[k] > ref_half_ps)
        $fatal(1, "tb_model: no FB edge within half a period of the reference edge at %0.3f ns", ref_edges[k] / 1e3);
      $fwrite(out_file, "%.9e %.9e\n", ref_edges[k] * 1e-12, errors[k] * 1e-12);
    end

    // settling as the transistor loop bench judges it
    count       = errors.size();
    final_error = 0.0;
    for (int k = count - 20; k < count; k++)
      final_error += errors[k] / 20.0;
    settled = 0;
    foreach (errors[k])
      if (errors[k] - final_error > SETTLE_BAND_PS || final_error - errors[k] > SETTLE_BAND_PS)
        settled = k + 1;

    $display("phase_err_start_ps = %.2f", errors[0]);
    if (settled >= count - 20)
      $display("settle_ns = nan");
    else
      $display("settle_ns = %.1f", (ref_edges[settled] - ref_edges[0]) / 1e3);
    $display("static_ps = %.2f", final_error);
    $display("vctrl_final_v = %.4f", vctrl);
  endtask

  function automatic real nearest_fb(real time_ps);
    real best;
    best = -1.0e18;
    foreach (fb_edges[k])
      if ((fb_edges[k] - time_ps) ** 2 < (best - time_ps) ** 2) best = fb_edges[k];
    return best;
  endfunction

  // ---------------------------------------------------------------------------
  // Lock: from reset with the band search
  // ---------------------------------------------------------------------------

  // The frequency error of each reference cycle is the VCO's phase advance over that cycle,
  // read from the divider's accumulator, against 32 cycles. It is the VCO frequency averaged
  // over the cycle, not the FB period, so a cycle within 100 ppm has moved the phase error
  // by under 1 ps.
  real lock_ps;

  task automatic run_lock(bit self_test);
    real cycles_before;
    real cycles_now;
    real error_ppm;
    real last_bad_ps;
    int  good_run;
    int  locked_run;

    logic_on = 1;
    $fwrite(out_file, "# time_s error_ppm vctrl_v band amp locked\n");
    start_reference(ref_half_ps);
    #(RELEASE_PS);
    rst_n = 1;

    last_bad_ps   = RELEASE_PS;
    good_run      = 0;
    locked_run    = 0;
    cycles_before = 0.0;
    @(posedge ref_clk);
    cycles_before = plant.divider.cycles_at($realtime);

    // A loop that has not locked within twice the lock time allowed is reported at the
    // bound, which fails the row, rather than run into the watchdog with no figure
    while ((good_run < HOLD_CYCLES || locked_run < HOLD_CYCLES) && ref_count < LOCK_BOUND) begin
      @(posedge ref_clk);
      cycles_now    = plant.divider.cycles_at($realtime);
      error_ppm     = ((cycles_now - cycles_before) / DIVIDE - 1.0) * 1e6;
      cycles_before = cycles_now;
      if (error_ppm >= LOCK_PPM || error_ppm <= -LOCK_PPM) begin
        last_bad_ps = $realtime;
        good_run    = 0;
      end
      else
        good_run++;
      locked_run = locked ? locked_run + 1 : 0;
      $fwrite(out_file, "%.9e %.3f %.5f %0d %0d %0d\n", $realtime * 1e-12, error_ppm, vctrl, band, amp, locked);
    end

    lock_ps = good_run < HOLD_CYCLES || locked_run < HOLD_CYCLES ? $realtime - RELEASE_PS : last_bad_ps - RELEASE_PS;
    $display("lock_us = %.3f", lock_ps / 1e6);
    $display("locked_in_bound = %0d", ref_count < LOCK_BOUND);
    $display("off_grid_us = %.3f", plant.off_grid_ps < 0.0 ? -1.0 : (plant.off_grid_ps - RELEASE_PS) / 1e6);
    $display("band_code = %0d", band);
    $display("amp_code = %0d", amp);
    $display("vctrl_final_v = %.4f", vctrl);

    // The self-test needs a locked loop, so one that never ran counts as a failure
    if (self_test && ref_count >= LOCK_BOUND) begin
      $display("fmon: the self-test did not run, because the loop did not lock");
      $display("fmon_errors = 1");
    end
    else if (self_test)
      run_self_test();
  endtask

  // ---------------------------------------------------------------------------
  // Frequency monitor self-test through the register port
  // ---------------------------------------------------------------------------

  localparam logic [3:0] CONTROL   = 4'h0;
  localparam logic [3:0] EVENTS    = 4'h5;
  localparam int         TEST_BIT  = 4;
  localparam int         DONE_BIT  = 3;

  task automatic write_register(logic [3:0] address, logic [7:0] value);
    @(negedge byp_clk);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1;
    @(negedge byp_clk);
    reg_write = 0;
  endtask

  task automatic read_register(logic [3:0] address, output logic [7:0] value);
    @(negedge byp_clk);
    reg_addr = address;
    @(posedge byp_clk);
    value = reg_rdata;
  endtask

  // The test bit is a strobe beside the other control bits, so they are written back as read
  task automatic run_self_test();
    logic [7:0] value;

    read_register(CONTROL, value);
    write_register(CONTROL, value | 8'(1 << TEST_BIT));

    // test_done drops when the test starts, so wait for the sequencer to leave lock first
    wait (!locked);
    do
      read_register(EVENTS, value);
    while (!value[DONE_BIT]);

    $display("fmon_errors = %0d", value[5:4]);
  endtask

endmodule
