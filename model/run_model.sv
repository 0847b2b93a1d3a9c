// =============================================================================
// run_model.sv    Command-line run of the receiver model
// =============================================================================

`timescale 1ps/1fs

module run_model;
  import receiver_parameters::*;

  localparam int  REACH   = 60;              // steps either side of the given edges
  localparam real SPACING = 6.5e-9;          // trials, dump to next window 0.3 ns

  real  v_emf, v_out;
  logic clk_template, window, dump;

  symbol_driver  driver   (.v_emf(v_emf), .clk_template(clk_template), .window(window),
                           .dump(dump), .v_out(v_out));
  receiver_model receiver (.v_emf(v_emf), .clk_template(clk_template), .window(window),
                           .dump(dump), .v_out(v_out));

  string params_file, stimulus_file, out_file;
  real   source [$];
  int    sign   [$];
  real   centre [$];
  real   clock  [$];

  // One symbol a line: source_time_s sign window_centre_s clock_edge_s
  task automatic read_stimulus(input string filename);
    int    file, fields, number;
    bit    found;
    string line, rest;
    real   source_s, sign_value, centre_s, edge_s;

    file = $fopen(filename, "r");
    if (file == 0) $fatal(1, "cannot open stimulus file %s", filename);
    number = 0;
    read_line(file, found, line);
    while (found) begin
      number++;
      rest   = "";
      fields = $sscanf(uncommented(line), "%f %f %f %f %s",
                       source_s, sign_value, centre_s, edge_s, rest);
      if (fields > 0) begin
        if (fields != 4 || !finite(source_s) || !finite(centre_s) || !finite(edge_s))
          $fatal(1, "%s:%0d: expected source_time_s sign window_centre_s clock_edge_s",
                 filename, number);
        if (sign_value != 1.0 && sign_value != -1.0 && sign_value != 0.0)
          $fatal(1, "%s:%0d: sign must be 1, -1 or 0", filename, number);
        source.push_back(source_s);
        sign.push_back(int'(sign_value));
        centre.push_back(centre_s);
        clock.push_back(edge_s);
      end
      read_line(file, found, line);
    end
    $fclose(file);
    if (source.size() == 0) $fatal(1, "%s holds no symbol", filename);
  endtask

  // Tries every shift of the first signed symbol's clock edge, in a run of
  // copies of that symbol, and returns the shift of the largest output of its
  // sign.
  task automatic align(output real shift);
    int  first, best;
    real density, trial;

    first = -1;
    for (int k = 0; k < source.size(); k++)
      if (first < 0 && sign[k] != 0) first = k;
    if (first < 0) $fatal(1, "+align needs a symbol with a pulse");

    density            = noise_density_v2hz;
    noise_density_v2hz = 0.0;
    driver.clear();
    for (int j = 0; j <= 2 * REACH; j++) begin
      trial = (j - REACH) * STEP;
      driver.add(source[first] + j * SPACING, sign[first], centre[first] + j * SPACING,
                 clock[first] + j * SPACING + trial);
    end
    driver.play(0.0);

    best = 0;
    for (int j = 1; j <= 2 * REACH; j++)
      if (sign[first] * driver.held[j] > sign[first] * driver.held[best]) best = j;
    shift              = (best - REACH) * STEP;
    noise_density_v2hz = density;
  endtask

  initial begin
    int  file;
    real shift, start, density;

    if (!$value$plusargs("params=%s", params_file))     $fatal(1, "+params=FILE missing");
    if (!$value$plusargs("stimulus=%s", stimulus_file)) $fatal(1, "+stimulus=FILE missing");
    if (!$value$plusargs("out=%s", out_file))           $fatal(1, "+out=FILE missing");
    read_parameters(params_file);
    read_stimulus(stimulus_file);

    // alignment
    shift = 0.0;
    start = 0.0;
    if ($test$plusargs("align")) begin
      align(shift);
      start = driver.ready_time();
      $display("align_shift_s = %.6g", shift);
    end

    // symbols
    // Noise is held off until half a step into the run, so an aligned run draws
    // the same samples as one that starts at time zero.
    driver.clear();
    for (int k = 0; k < source.size(); k++)
      driver.add(source[k], sign[k], centre[k], clock[k] + shift);
    density            = noise_density_v2hz;
    noise_density_v2hz = 0.0;
    fork
      driver.play(start);
      begin
        driver.wait_until(start + 0.5 * STEP);
        noise_density_v2hz = density;
      end
    join

    // held outputs
    file = $fopen(out_file, "w");
    if (file == 0) $fatal(1, "cannot write %s", out_file);
    for (int k = 0; k < source.size(); k++) begin
      if (!finite(driver.held[k])) $fatal(1, "symbol %0d: output is not a number", k);
      $fdisplay(file, "%0d %0d %.9e", k, sign[k], driver.held[k]);
    end
    $fclose(file);
    $finish;
  end

endmodule
