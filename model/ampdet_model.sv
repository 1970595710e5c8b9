// =============================================================================
// ampdet_model.sv : amplitude detector threshold on the tank swing
// =============================================================================

`timescale 1ps/1fs

module ampdet_model (
  input  real  swing,
  output logic amp_ok
);
  import model_params::*;

  real ok_volts;
  bit  ready = 0;

  initial begin
    ok_volts = get("ok_v");
    if (ok_volts <= 0.0)
      $fatal(1, "ampdet_model: ok_v = %g V", ok_volts);
    ready = 1;
  end

  always @(swing, ready)
    amp_ok = ready && swing > ok_volts;

endmodule
