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
  localparam int  LINE   = 16384;
  localparam real PI     = 3.141592653589793;
  localparam real CENTRE = 6.85e9;           // band centre, Hz

  real line [LINE];
  int  head = 0;
  int  seed = 0;
  int  seeded_from = 0;

  real warp;
  real high_k, high_b0, high_b1, high_a1;
  real low_k,  low_b0,  low_b1,  low_a1;
  real section_k, section_norm, section_b0, section_b1, section_b2, section_a1, section_a2;
  real high_input = 0.0, high_output = 0.0;
  real low_input  = 0.0, low_output  = 0.0;
  real section_input [2] = '{0.0, 0.0};
  real section_output[2] = '{0.0, 0.0};

  real sigma, delay, fraction;
  int  whole;

  // ---------------------------------------------------------------------------
  // Coefficients
  // ---------------------------------------------------------------------------

  // Every section is a bilinear transform, s = c (z - 1) / (z + 1), with c
  // prewarped to the band centre, where the pulse's energy lies, rather than to
  // each section's own frequency, some of which lie far outside the band.
  assign warp = 2.0 * PI * CENTRE / $tan(PI * CENTRE * STEP);

  // high-pass  s / (s + w_low)
  assign high_k  = 2.0 * PI * frontend_low_hz / warp;
  assign high_b0 = 1.0 / (1.0 + high_k);
  assign high_b1 = -high_b0;
  assign high_a1 = (high_k - 1.0) / (high_k + 1.0);

  // low-pass  w_high / (s + w_high)
  assign low_k   = 2.0 * PI * frontend_high_hz / warp;
  assign low_b0  = low_k / (1.0 + low_k);
  assign low_b1  = low_b0;
  assign low_a1  = (low_k - 1.0) / (low_k + 1.0);

  // second-order low-pass  w_n^2 / (s^2 + s w_n / Q + w_n^2)
  assign section_k    = 2.0 * PI * frontend_section_hz / warp;
  assign section_norm = 1.0 + section_k / frontend_q + section_k * section_k;
  assign section_b0   = section_k * section_k / section_norm;
  assign section_b1   = 2.0 * section_b0;
  assign section_b2   = section_b0;
  assign section_a1   = 2.0 * (section_k * section_k - 1.0) / section_norm;
  assign section_a2   = (1.0 - section_k / frontend_q + section_k * section_k) / section_norm;

  // noise per step, delay in steps
  assign sigma     = $sqrt(noise_density_v2hz / (2.0 * STEP));
  assign delay     = frontend_delay_s / STEP;
  assign whole     = int'($floor(delay));
  assign fraction  = delay - whole;

  // ---------------------------------------------------------------------------
  // Signal path
  // ---------------------------------------------------------------------------

  always #1 begin
    real x, high, low, shaped;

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
    high        = high_b0 * x + high_b1 * high_input - high_a1 * high_output;
    high_input  = x;
    high_output = high;
    low         = low_b0 * high + low_b1 * low_input - low_a1 * low_output;
    low_input   = high;
    low_output  = low;
    shaped      = section_b0 * low + section_b1 * section_input[0] + section_b2 * section_input[1]
                  - section_a1 * section_output[0] - section_a2 * section_output[1];
    section_input[1]  = section_input[0];
    section_input[0]  = low;
    section_output[1] = section_output[0];
    section_output[0] = shaped;

    // delay, interpolated between steps
    if (whole > LINE - 2) $fatal(1, "frontend_delay_s beyond the delay line of %0d steps", LINE);
    line[head] = shaped;
    v_rf <= frontend_gain * ((1.0 - fraction) * line[(head - whole + LINE) % LINE]
                             + fraction * line[(head - whole - 1 + LINE) % LINE]);
    head = (head + 1) % LINE;
  end

endmodule
