// =============================================================================
// frontend.sv    LNA and splitter as band-pass gain and delay
// =============================================================================

`timescale 1ps/1fs

module frontend (
  input  real v_emf,
  output real v_rf
);
  import receiver_parameters::*;

  // 16 ns of delay at most
  localparam int  LINE  = 16384;
  localparam real PI    = 3.141592653589793;
  localparam real SQRT2 = 1.4142135623730951;

  real line [LINE];
  int  head = 0;
  int  seed = 0;
  int  seeded_from = 0;

  real high_k, high_norm, high_b0, high_b1, high_b2, high_a1, high_a2;
  real low_k,  low_norm,  low_b0,  low_b1,  low_b2,  low_a1,  low_a2;
  real high_first = 0.0, high_second = 0.0;
  real low_first  = 0.0, low_second  = 0.0;

  real sigma, delay, fraction;
  int  whole;

  // ---------------------------------------------------------------------------
  // Coefficients
  // ---------------------------------------------------------------------------

  // second-order Butterworth sections, bilinear transform prewarped to each corner
  assign high_k    = $tan(PI * frontend_low_hz * STEP);
  assign high_norm = 1.0 / (1.0 + SQRT2 * high_k + high_k * high_k);
  assign high_b0   = high_norm;
  assign high_b1   = -2.0 * high_norm;
  assign high_b2   = high_norm;
  assign high_a1   = 2.0 * (high_k * high_k - 1.0) * high_norm;
  assign high_a2   = (1.0 - SQRT2 * high_k + high_k * high_k) * high_norm;

  assign low_k     = $tan(PI * frontend_high_hz * STEP);
  assign low_norm  = 1.0 / (1.0 + SQRT2 * low_k + low_k * low_k);
  assign low_b0    = low_k * low_k * low_norm;
  assign low_b1    = 2.0 * low_k * low_k * low_norm;
  assign low_b2    = low_k * low_k * low_norm;
  assign low_a1    = 2.0 * (low_k * low_k - 1.0) * low_norm;
  assign low_a2    = (1.0 - SQRT2 * low_k + low_k * low_k) * low_norm;

  // noise per step, delay in steps
  assign sigma     = $sqrt(noise_density_v2hz / (2.0 * STEP));
  assign delay     = frontend_delay_s / STEP;
  assign whole     = int'($floor(delay));
  assign fraction  = delay - whole;

  // ---------------------------------------------------------------------------
  // Signal path
  // ---------------------------------------------------------------------------

  always #1 begin
    real x, high, low;

    // input noise
    // The generator restarts whenever noise_seed changes, and draws only while
    // the density is above zero. $dist_normal returns whole numbers, so it
    // draws in millionths of sigma.
    if (noise_seed != seeded_from) begin
      seed        = noise_seed;
      seeded_from = noise_seed;
    end
    x = v_emf;
    if (sigma > 0.0)
      x = x + sigma * $dist_normal(seed, 0, 1000000) * 1.0e-6;

    // band
    high        = high_b0 * x + high_first;
    high_first  = high_b1 * x - high_a1 * high + high_second;
    high_second = high_b2 * x - high_a2 * high;
    low         = low_b0 * high + low_first;
    low_first   = low_b1 * high - low_a1 * low + low_second;
    low_second  = low_b2 * high - low_a2 * low;

    // delay, interpolated between steps
    if (whole > LINE - 2) $fatal(1, "frontend_delay_s beyond the delay line of %0d steps", LINE);
    line[head] = low;
    v_rf <= frontend_gain * ((1.0 - fraction) * line[(head - whole + LINE) % LINE]
                             + fraction * line[(head - whole - 1 + LINE) % LINE]);
    head = (head + 1) % LINE;
  end

endmodule
