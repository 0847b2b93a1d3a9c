// =============================================================================
// multiplier.sv    Gilbert multiplier as a tanh-steered transconductor
// =============================================================================

`timescale 1ps/1fs

module multiplier (
  input  real v_rf,
  input  real v_lo,
  output real i_x
);
  import receiver_parameters::*;

  assign i_x = multiplier_gm_s * v_rf * $tanh(v_lo / multiplier_steer_v);

endmodule
