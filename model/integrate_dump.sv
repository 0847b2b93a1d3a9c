// =============================================================================
// integrate_dump.sv    Windowed charge integration, hold and dump
// =============================================================================

`timescale 1ps/1fs

module integrate_dump (
  input  real  i_x,
  input  logic window,
  input  logic dump,
  output real  v_x
);
  import receiver_parameters::*;

  real charge = 0.0;

  // The current read here is the one settled on the previous step, so each step
  // adds the charge of the interval that it closes.
  always #1 begin
    if (dump)
      charge = 0.0;
    else if (window)
      charge = charge + i_x * STEP;
    v_x <= (1.0 + integrator_held_error) * charge / integrator_c_f;
  end

endmodule
