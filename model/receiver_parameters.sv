// =============================================================================
// receiver_parameters.sv    Model parameters and their file reader
// =============================================================================

`timescale 1ps/1fs

package receiver_parameters;

  // One delay unit of the timescale is one model step.
  localparam real STEP = 1.0e-12;

  // ---------------------------------------------------------------------------
  // Parameters, SI units
  // ---------------------------------------------------------------------------

  real frontend_gain;
  real frontend_low_hz;
  real frontend_high_hz;
  real frontend_section_hz;
  real frontend_q;
  real frontend_delay_s;
  real noise_density_v2hz;
  int  noise_seed;
  real template_peak_v;
  real template_sigma_s;
  real template_latency_s;
  real multiplier_gm_s;
  real multiplier_steer_v;
  real integrator_c_f;
  real integrator_held_error;
  real output_offset_v;
  real output_compression_v;

  localparam int COUNT = 17;

  function automatic string name_of(input int index);
    case (index)
      0:       return "frontend_gain";
      1:       return "frontend_low_hz";
      2:       return "frontend_high_hz";
      3:       return "frontend_section_hz";
      4:       return "frontend_q";
      5:       return "frontend_delay_s";
      6:       return "noise_density_v2hz";
      7:       return "noise_seed";
      8:       return "template_peak_v";
      9:       return "template_sigma_s";
      10:      return "template_latency_s";
      11:      return "multiplier_gm_s";
      12:      return "multiplier_steer_v";
      13:      return "integrator_c_f";
      14:      return "integrator_held_error";
      15:      return "output_offset_v";
      16:      return "output_compression_v";
      default: return "";
    endcase
  endfunction

  function automatic int index_of(input string name);
    for (int index = 0; index < COUNT; index++)
      if (name == name_of(index)) return index;
    return -1;
  endfunction

  task automatic assign_value(input int index, input real value);
    case (index)
      0:  frontend_gain         = value;
      1:  frontend_low_hz       = value;
      2:  frontend_high_hz      = value;
      3:  frontend_section_hz   = value;
      4:  frontend_q            = value;
      5:  frontend_delay_s      = value;
      6:  noise_density_v2hz    = value;
      7:  noise_seed            = int'(value);
      8:  template_peak_v       = value;
      9:  template_sigma_s      = value;
      10: template_latency_s    = value;
      11: multiplier_gm_s       = value;
      12: multiplier_steer_v    = value;
      13: integrator_c_f        = value;
      14: integrator_held_error = value;
      15: output_offset_v       = value;
      16: output_compression_v  = value;
    endcase
  endtask

  // ---------------------------------------------------------------------------
  // Text files
  // ---------------------------------------------------------------------------

  function automatic string uncommented(input string line);
    for (int k = 0; k < line.len(); k++)
      if (line[k] == "#") begin
        if (k == 0) return "";
        return line.substr(0, k - 1);
      end
    return line;
  endfunction

  // Lines pass through a vector, because Icarus 12 reads none into a string.
  task automatic read_line(input int file, output bit found, output string line);
    reg [8*512-1:0] buffer;
    buffer = 0;
    found  = $fgets(buffer, file) != 0;
    line   = string'(buffer);
  endtask

  function automatic bit finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

  // ---------------------------------------------------------------------------
  // Reader and checks
  // ---------------------------------------------------------------------------

  task automatic check_parameters();
    if (!(frontend_gain > 0.0))
      $fatal(1, "frontend_gain must be positive");
    if (!(frontend_low_hz > 0.0 && frontend_low_hz < frontend_high_hz))
      $fatal(1, "frontend_low_hz must be positive and below frontend_high_hz");
    if (!(frontend_high_hz < 0.5 / STEP))
      $fatal(1, "frontend_high_hz must be below the model's Nyquist frequency");
    if (!(frontend_section_hz > 0.0 && frontend_section_hz < 0.5 / STEP))
      $fatal(1, "frontend_section_hz must be positive and below the model's Nyquist frequency");
    if (!(frontend_q > 0.0))
      $fatal(1, "frontend_q must be positive");
    if (!(frontend_delay_s >= 0.0))
      $fatal(1, "frontend_delay_s must not be negative");
    if (!(noise_density_v2hz >= 0.0))
      $fatal(1, "noise_density_v2hz must not be negative");
    if (!(template_sigma_s > 0.0))
      $fatal(1, "template_sigma_s must be positive");
    if (!(multiplier_steer_v > 0.0))
      $fatal(1, "multiplier_steer_v must be positive");
    if (!(integrator_c_f > 0.0) || !(integrator_held_error > -1.0))
      $fatal(1, "integrator_c_f must be positive and integrator_held_error above -1");
    if (!(output_compression_v >= 0.0))
      $fatal(1, "output_compression_v must not be negative");
  endtask

  // One "name value" pair a line, # starts a comment. Every name must be given
  // exactly once.
  task automatic read_parameters(input string filename);
    int    file, fields, number;
    string line, name, rest;
    real   value;
    bit    found;
    bit    given [COUNT];

    file = $fopen(filename, "r");
    if (file == 0) $fatal(1, "cannot open parameter file %s", filename);
    foreach (given[index]) given[index] = 0;
    number = 0;
    read_line(file, found, line);
    while (found) begin
      number++;
      name   = "";
      rest   = "";
      fields = $sscanf(uncommented(line), "%s %f %s", name, value, rest);
      if (fields > 0) begin
        if (index_of(name) < 0)
          $fatal(1, "%s:%0d: unknown parameter %s", filename, number, name);
        if (fields != 2 || !finite(value))
          $fatal(1, "%s:%0d: no single number for %s", filename, number, name);
        if (given[index_of(name)])
          $fatal(1, "%s:%0d: %s given twice", filename, number, name);
        if (name == "noise_seed" && (value != $floor(value) || value < 0.0 || value > 2147483647.0))
          $fatal(1, "%s:%0d: noise_seed must be a whole number from 0 to 2^31-1", filename, number);
        assign_value(index_of(name), value);
        given[index_of(name)] = 1;
      end
      read_line(file, found, line);
    end
    $fclose(file);

    for (int index = 0; index < COUNT; index++)
      if (!given[index]) $fatal(1, "%s: parameter %s missing", filename, name_of(index));
    check_parameters();
  endtask

endpackage
