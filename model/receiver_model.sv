// =============================================================================
// receiver_model.sv    Behavioural receiver, top cell
// =============================================================================

`timescale 1ps/1fs

module receiver_model (
  input  real  v_emf,
  input  logic clk_template,
  input  logic window,
  input  logic dump,
  output real  v_out
);

  real v_rf, v_lo, i_x, v_x;

  // ---------------------------------------------------------------------------
  // RF path
  // ---------------------------------------------------------------------------

  frontend       front_end    (.v_emf(v_emf), .v_rf(v_rf));

  // ---------------------------------------------------------------------------
  // Template and correlator
  // ---------------------------------------------------------------------------

  template       generator    (.clk_template(clk_template), .v_lo(v_lo));
  multiplier     mixer        (.v_rf(v_rf), .v_lo(v_lo), .i_x(i_x));
  integrate_dump integrator   (.i_x(i_x), .window(window), .dump(dump), .v_x(v_x));

  // ---------------------------------------------------------------------------
  // Output
  // ---------------------------------------------------------------------------

  output_stage   output_drive (.v_x(v_x), .v_out(v_out));

endmodule
