// =============================================================================
// template.sv    Second-derivative Gaussian launched by the clock
// =============================================================================

`timescale 1ps/1fs

module template (
  input  logic clk_template,
  output real  v_lo
);
  import receiver_parameters::*;

  real launch;
  bit  launched = 0;

  always @(posedge clk_template) begin
    launch   = $realtime * STEP;
    launched = 1;
  end

  always #1 begin
    real x;
    x = ($realtime * STEP - launch - template_latency_s) / template_sigma_s;
    v_lo <= launched ? template_peak_v * (1.0 - x * x) * $exp(-0.5 * x * x) : 0.0;
  end

endmodule
