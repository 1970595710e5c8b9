// =============================================================================
// cp_model.sv : charge pump currents and the VPIN buffer
// =============================================================================

`timescale 1ps/1fs

module cp_model (
  input  logic up,
  input  logic dn,
  input  logic pump_en,
  input  logic pump_dead,
  input  logic pin,
  input  real  vctrl,
  output real  i_out
);
  import model_params::*;

  // Output resistance of the PIN buffer once out of its current limit. It is not
  // characterised and only shapes the end of the precharge.
  localparam real PIN_OHMS = 1.0e3;

  real up_current [16];
  real down_current [16];
  real vpin;
  real vdd;
  real pin_limit;
  real pump;
  real buffer;
  bit  ready = 0;

  initial begin
    load_grid();
    for (int k = 0; k < grid_size; k++) begin
      up_current[k]   = indexed("iup", k);
      down_current[k] = indexed("idn", k);
    end
    vpin      = get("vpin");
    vdd       = get("vdd");
    pin_limit = get("pin_i");
    ready     = 1;
  end

  // ---------------------------------------------------------------------------
  // Compliance
  // ---------------------------------------------------------------------------

  // Only the ripple of a wide PFD pulse takes VCTRL off the grid, because the filter checks
  // C1 against it. There each source is taken to lose its current linearly towards the rail
  // that it cannot pass, and to keep its end value towards the other.
  function automatic real up_current_at(real volts);
    real top;
    top = vctrl_grid[grid_size-1];
    if (volts <= top) return along_grid(clamped_to_grid(volts), up_current);
    if (volts >= vdd) return 0.0;
    return up_current[grid_size-1] * (vdd - volts) / (vdd - top);
  endfunction

  function automatic real down_current_at(real volts);
    real bottom;
    bottom = vctrl_grid[0];
    if (volts >= bottom) return along_grid(clamped_to_grid(volts), down_current);
    if (volts <= 0.0) return 0.0;
    return down_current[0] * volts / bottom;
  endfunction

  // ---------------------------------------------------------------------------
  // Currents into VCTRL
  // ---------------------------------------------------------------------------

  always @(up, dn, pump_en, pump_dead, pin, vctrl, ready) begin
    if (ready) begin
      pump = 0.0;
      if (pump_en && !pump_dead) begin
        if (up) pump += up_current_at(vctrl);
        if (dn) pump -= down_current_at(vctrl);
      end

      buffer = 0.0;
      if (pin) begin
        buffer = (vpin - vctrl) / PIN_OHMS;
        if (buffer >  pin_limit) buffer =  pin_limit;
        if (buffer < -pin_limit) buffer = -pin_limit;
      end

      i_out = pump + buffer;
    end
  end

endmodule
