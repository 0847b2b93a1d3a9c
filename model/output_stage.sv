// =============================================================================
// output_stage.sv    Output offset and soft compression
// =============================================================================

`timescale 1ps/1fs

module output_stage (
  input  real v_x,
  output real v_out
);
  import receiver_parameters::*;

  assign v_out = output_compression_v > 0.0
                 ? output_compression_v * $tanh((v_x + output_offset_v) / output_compression_v)
                 : v_x + output_offset_v;

endmodule
