// =============================================================================
// symbol_driver.sv    Pulses, clock, window, dump and strobe
// =============================================================================

`timescale 1ps/1fs

module symbol_driver (
  output real  v_emf,
  output logic clk_template,
  output logic window,
  output logic dump,
  input  real  v_out
);
  import receiver_parameters::*;

  // ---------------------------------------------------------------------------
  // Timing, as the transistor benches
  // ---------------------------------------------------------------------------

  localparam real PEAK        = 80.0e-3;       // open-circuit EMF behind 50 ohm
  localparam real SIGMA       = 33.0e-12;
  localparam real SPAN        = 5.0 * SIGMA;   // pulse cut beyond this, as the PWL source
  localparam real SYMBOL      = 1.0 / 110.0e6;
  localparam real WINDOW_HALF = 0.2e-9;
  localparam real STROBE      = 1.0e-9;
  localparam real DUMP_START  = 2.0e-9;
  localparam real DUMP_STOP   = 6.0e-9;
  localparam real SLACK       = 1.0e-15;       // time precision

  // ---------------------------------------------------------------------------
  // Symbols, times from the start of a run
  // ---------------------------------------------------------------------------

  real source [$];
  int  sign   [$];
  real centre [$];
  real clock  [$];
  real held   [$];

  initial begin
    v_emf        = 0.0;
    clk_template = 1'b0;
    window       = 1'b0;
    dump         = 1'b1;
  end

  task automatic clear();
    source.delete();
    sign.delete();
    centre.delete();
    clock.delete();
    held.delete();
  endtask

  task automatic add(input real source_s, input int symbol_sign, input real centre_s,
                     input real edge_s);
    source.push_back(source_s);
    sign.push_back(symbol_sign);
    centre.push_back(centre_s);
    clock.push_back(edge_s);
  endtask

  function automatic real now();
    return $realtime * STEP;
  endfunction

  // first whole step at least 1 ns from now, where a new run can start
  function automatic real ready_time();
    return STEP * $ceil((now() + 1.0e-9) / STEP);
  endfunction

  task automatic wait_until(input real time_s);
    if (time_s < now() - SLACK)
      $fatal(1, "stimulus event at %.6e s is behind the simulation time %.6e s", time_s, now());
    if (time_s > now()) #((time_s - now()) / STEP);
  endtask

  // ---------------------------------------------------------------------------
  // Drivers
  // ---------------------------------------------------------------------------

  // The EMF changes half a step ahead of each sample, so the frontend reads the
  // value of the step that it computes.
  task automatic drive_emf(input real start);
    for (int k = 0; k < source.size(); k++) begin
      longint first, last;
      real    x;
      if (sign[k] != 0) begin
        first = longint'($ceil((start + source[k] - SPAN) / STEP));
        last  = longint'($floor((start + source[k] + SPAN) / STEP));
        for (longint n = first; n <= last; n++) begin
          wait_until((n - 0.5) * STEP);
          x     = (n * STEP - start - source[k]) / SIGMA;
          v_emf = sign[k] * PEAK * (1.0 - x * x) * $exp(-0.5 * x * x);
        end
        wait_until((last + 0.5) * STEP);
        v_emf = 0.0;
      end
    end
  endtask

  // Logic edges are driven nonblocking, so an edge on a whole step is seen by
  // the model from the next step on.
  task automatic drive_clock(input real start);
    for (int k = 0; k < clock.size(); k++) begin
      wait_until(start + clock[k]);
      clk_template <= 1'b1;
      wait_until(start + clock[k] + SYMBOL / 2.0);
      clk_template <= 1'b0;
    end
  endtask

  task automatic drive_window(input real start);
    for (int k = 0; k < centre.size(); k++) begin
      wait_until(start + centre[k] - WINDOW_HALF);
      window <= 1'b1;
      wait_until(start + centre[k] + WINDOW_HALF);
      window <= 1'b0;
    end
  endtask

  // Dump is high from the start of the run until a symbol period before the
  // first symbol's own dump would end.
  task automatic drive_dump(input real start);
    real first_fall;
    first_fall = centre[0] + DUMP_STOP - SYMBOL;
    wait_until(start + (first_fall > 0.0 ? first_fall : 0.0));
    dump <= 1'b0;
    for (int k = 0; k < centre.size(); k++) begin
      wait_until(start + centre[k] + DUMP_START);
      dump <= 1'b1;
      wait_until(start + centre[k] + DUMP_STOP);
      dump <= 1'b0;
    end
  endtask

  task automatic read_strobes(input real start);
    for (int k = 0; k < centre.size(); k++) begin
      wait_until(start + centre[k] + STROBE);
      held.push_back(v_out);
    end
  endtask

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------

  // Plays the symbols from start on and leaves each held output in held. The
  // run ends when the last dump falls.
  task automatic play(input real start);
    if (source.size() == 0) $fatal(1, "no symbols to play");
    held.delete();
    wait_until(start);
    dump <= 1'b1;
    fork
      drive_emf(start);
      drive_clock(start);
      drive_window(start);
      drive_dump(start);
      read_strobes(start);
    join
  endtask

endmodule
