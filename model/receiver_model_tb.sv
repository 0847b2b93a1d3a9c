// =============================================================================
// receiver_model_tb.sv    Self-checking testbench of the receiver model
// =============================================================================

`timescale 1ps/1fs

module receiver_model_tb;
  import receiver_parameters::*;

  localparam real FIRST   = 4.0e-9;
  localparam real PERIOD  = 9.091e-9;       // whole steps, so every symbol samples alike
  localparam real SHORT   = 6.5e-9;         // closest spacing the dump allows
  localparam real LAG     = 13.0e-12;       // band-pass group delay at the pulse's centre
  localparam int  SAMPLES = 128;

  real  v_emf, v_out;
  logic clk_template, window, dump;

  symbol_driver  driver   (.v_emf(v_emf), .clk_template(clk_template), .window(window),
                           .dump(dump), .v_out(v_out));
  receiver_model receiver (.v_emf(v_emf), .clk_template(clk_template), .window(window),
                           .dump(dump), .v_out(v_out));

  int  checks   = 0;
  int  failures = 0;
  real latency  = 0.0;

  // ---------------------------------------------------------------------------
  // Monitor
  // ---------------------------------------------------------------------------

  always #1 begin
    if (!finite(v_out))
      $fatal(1, "v_out is not a number at %0.3f ps", $realtime);
    // Icarus reports every concatenation as unknown to $isunknown, so the
    // bits are reduced first.
    if (^{clk_template, window, dump} === 1'bx)
      $fatal(1, "unknown clock, window or dump at %0.3f ps", $realtime);
  end

  // ---------------------------------------------------------------------------
  // Helpers
  // ---------------------------------------------------------------------------

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic check(input string name, input real value, input real expected,
                       input real tolerance);
    checks++;
    if (finite(value) && magnitude(value - expected) <= tolerance) begin
      $display("pass  %-40s %14.6e  expected %14.6e +- %.1e", name, value, expected, tolerance);
    end else begin
      failures++;
      $display("FAIL  %-40s %14.6e  expected %14.6e +- %.1e", name, value, expected, tolerance);
    end
  endtask

  task automatic check_above(input string name, input real value, input real floor);
    checks++;
    if (finite(value) && value > floor) begin
      $display("pass  %-40s %14.6e  above    %14.6e", name, value, floor);
    end else begin
      failures++;
      $display("FAIL  %-40s %14.6e  above    %14.6e", name, value, floor);
    end
  endtask

  // Overlap of the EMF pulse after the frontend with the template, placed
  // shift after the pulse's delayed centre, as the integral over f of
  // 2 Re(H E L exp(j 2 pi f shift)). E and L are the pulses' spectra, each
  // A sigma^3 (2 pi f)^2 sqrt(2 pi) exp(-2 pi^2 sigma^2 f^2), and H is the
  // analogue high-pass, low-pass and second-order section in cascade.
  function automatic real overlap(input real peak, input real sigma, input real shift);
    localparam real PI = 3.141592653589793;
    localparam real DF = 10.0e6;
    real f, w, wl, wh, wn, p, q, d, re, im, section_re, section_im, product, spectra, sum;
    wl  = 2.0 * PI * frontend_low_hz;
    wh  = 2.0 * PI * frontend_high_hz;
    wn  = 2.0 * PI * frontend_section_hz;
    sum = 0.0;
    for (int n = 0; n < 6000; n++) begin
      f  = (n + 0.5) * DF;
      w  = 2.0 * PI * f;

      // s wh / ((s + wl) (s + wh))
      p  = wl * wh - w * w;
      q  = w * (wl + wh);
      d  = p * p + q * q;
      re = w * w * wh * (wl + wh) / d;
      im = w * wh * p / d;

      // wn^2 / (s^2 + s wn / Q + wn^2)
      p          = wn * wn - w * w;
      q          = w * wn / frontend_q;
      d          = p * p + q * q;
      section_re = wn * wn * p / d;
      section_im = -wn * wn * q / d;

      product = re * section_re - im * section_im;
      im      = re * section_im + im * section_re;
      re      = product;
      spectra = peak * sigma ** 3 * w * w * $sqrt(2.0 * PI) * $exp(-2.0 * (PI * sigma * f) ** 2)
                * template_peak_v * template_sigma_s ** 3 * w * w * $sqrt(2.0 * PI)
                * $exp(-2.0 * (PI * template_sigma_s * f) ** 2);
      sum += 2.0 * (re * $cos(w * shift) - im * $sin(w * shift)) * spectra * DF;
    end
    return sum;
  endfunction

  // Template centred on the pulse at the RF port, window centred there too
  task automatic symbol(input int k, input int sign, input real spacing);
    real source_s, centre_s;
    source_s = FIRST + k * spacing;
    centre_s = source_s + latency;
    driver.add(source_s, sign, centre_s, centre_s - template_latency_s);
  endtask

  task automatic play();
    driver.play(driver.ready_time());
  endtask

  // held output less the offset, for one symbol
  task automatic single(input int sign, output real level);
    driver.clear();
    symbol(0, sign, PERIOD);
    play();
    level = driver.held[0] - output_offset_v;
  endtask

  // ---------------------------------------------------------------------------
  // Tests
  // ---------------------------------------------------------------------------

  initial begin
    string params_file;
    real   base, level, scaled, saved, saved_section, saved_q, expected, gain, energy, sum;
    real   held [6];

    if (!$value$plusargs("params=%s", params_file)) $fatal(1, "+params=FILE missing");
    read_parameters(params_file);
    noise_density_v2hz = 0.0;
    output_offset_v    = 7.0e-3;
    latency            = frontend_delay_s + LAG;

    // zero input
    // Nothing reaches the integrator, so the offset must come out exactly.
    driver.clear();
    for (int k = 0; k < 3; k++) symbol(k, 0, PERIOD);
    play();
    for (int k = 0; k < 3; k++)
      check($sformatf("zero input, symbol %0d (V)", k), driver.held[k], output_offset_v, 1.0e-15);

    // pattern, sign and dump
    // The chain is odd in the EMF, and a dump leaves nothing but filter tails
    // far below 1 pV.
    driver.clear();
    symbol(0,  1, PERIOD);
    symbol(1, -1, PERIOD);
    symbol(2,  0, PERIOD);
    symbol(3,  1, PERIOD);
    symbol(4,  1, PERIOD);
    symbol(5, -1, PERIOD);
    play();
    foreach (held[k]) held[k] = driver.held[k] - output_offset_v;
    base = held[0];
    check_above("positive pulse (V)", base, 10.0e-3);
    check("reversed pulse (V)", held[1], -base, 1.0e-9 * base);
    check("dump after a pulse, no pulse (V)", held[2], 0.0, 1.0e-12);
    check("dump after no pulse (V)", held[3], base, 1.0e-9 * base);
    check("dump after the same sign (V)", held[4], base, 1.0e-9 * base);
    check("dump after the same sign, reversed (V)", held[5], -base, 1.0e-9 * base);

    // scaling
    // Gain, transconductance and held error enter as factors and C_x as a
    // divisor, so the ratios are exact but for rounding. Runs of one symbol
    // repeat to about 1e-9 of their output, which sets the tolerances below.
    single(1, base);
    frontend_gain = 2.0 * frontend_gain;
    single(1, scaled);
    check("frontend_gain doubled (ratio)", scaled / base, 2.0, 1.0e-7);
    frontend_gain = 0.5 * frontend_gain;

    multiplier_gm_s = 3.0 * multiplier_gm_s;
    single(1, scaled);
    check("multiplier_gm_s tripled (ratio)", scaled / base, 3.0, 1.0e-7);
    multiplier_gm_s = multiplier_gm_s / 3.0;

    integrator_c_f = 2.0 * integrator_c_f;
    single(1, scaled);
    check("integrator_c_f doubled (ratio)", scaled / base, 0.5, 1.0e-7);
    integrator_c_f = 0.5 * integrator_c_f;

    saved                 = integrator_held_error;
    integrator_held_error = 0.1;
    single(1, scaled);
    check("integrator_held_error 0.1 (ratio)", scaled / base, 1.1 / (1.0 + saved), 1.0e-7);
    integrator_held_error = saved;

    // offset and compression
    saved           = output_offset_v;
    output_offset_v = saved + 25.0e-3;
    driver.clear();
    symbol(0, 1, PERIOD);
    play();
    check("output_offset_v raised 25 mV (V)", driver.held[0] - (base + saved), 25.0e-3, 1.0e-9);
    output_offset_v = saved;

    output_compression_v = 0.1;
    driver.clear();
    symbol(0, 1, PERIOD);
    play();
    expected = 0.1 * $tanh((base + output_offset_v) / 0.1);
    check("output_compression_v 0.1 V (V)", driver.held[0], expected, 1.0e-9);
    output_compression_v = 0.0;

    // window
    // The template meets the pulse 0.6 ns before or after the window, so no
    // charge may be held.
    for (int side = -1; side <= 1; side += 2) begin
      driver.clear();
      driver.add(FIRST, 1, FIRST + latency + side * 0.6e-9, FIRST + latency - template_latency_s);
      play();
      check(side < 0 ? "pulse after the window (V)" : "pulse before the window (V)",
            driver.held[0], output_offset_v, 1.0e-12);
    end

    // band-pass amplitude
    // The multiplier is kept far from steering, so the output is gain times
    // the overlap of the filtered pulse with the template, where
    //   gain = (1 + e_h) g_c G / (V_st C_x)
    // and the overlap is integrated over frequency below. The template sits
    // 12 ps past the peak, where the output moves 3 % a picosecond, and the
    // delay is not a whole step, so a fault in the line's interpolation shows.
    // The bilinear transform's warping and the interpolation each leave a few
    // 1e-4.
    frontend_delay_s   = 60.4e-12;
    multiplier_steer_v = 50.0 * template_peak_v;
    latency            = frontend_delay_s + LAG + 12.0e-12;
    gain = (1.0 + integrator_held_error) * multiplier_gm_s * frontend_gain
           / (multiplier_steer_v * integrator_c_f);
    single(1, level);
    expected = gain * overlap(driver.PEAK, driver.SIGMA, LAG + 12.0e-12);
    check("band-pass amplitude (V)", level, expected, 2.0e-3 * expected);

    // The same with the section's resonance inside the band.
    saved_section       = frontend_section_hz;
    saved_q             = frontend_q;
    frontend_section_hz = 8.0e9;
    frontend_q          = 2.0;
    single(1, level);
    expected = gain * overlap(driver.PEAK, driver.SIGMA, LAG + 12.0e-12);
    check("band-pass amplitude, Q 2 at 8 GHz (V)", level, expected, 2.0e-3 * expected);
    frontend_section_hz = saved_section;
    frontend_q          = saved_q;

    // wide-band amplitude
    // With a wide band and no delay the overlap has a closed form for equal
    // sigmas, A_e A_t sigma 3 sqrt(pi) / 4. The 200 GHz pole and the 400 GHz
    // section delay the pulse by about 1.5 ps, which costs about 0.3 %.
    frontend_low_hz     = 1.0e6;
    frontend_high_hz    = 200.0e9;
    frontend_section_hz = 400.0e9;
    frontend_q          = 0.7071;
    frontend_delay_s    = 0.0;
    template_sigma_s    = driver.SIGMA;
    latency             = 0.0;
    energy = template_peak_v ** 2 * template_sigma_s * 0.75 * $sqrt(3.141592653589793);
    single(1, level);
    expected = gain * driver.PEAK * energy / template_peak_v;
    check("wide-band amplitude (V)", level, expected, 5.0e-3 * expected);

    // noise
    // White noise of one-sided density S_n gives a held rms of
    // gain * sqrt(S_n / 2 * energy), energy being the template's own integral
    // of v_lo^2. The tolerance is four standard errors of an rms from 128
    // samples.
    noise_density_v2hz = 2.0e-18;
    noise_seed         = 7;
    driver.clear();
    for (int k = 0; k < SAMPLES; k++) symbol(k, 0, SHORT);
    play();
    sum = 0.0;
    for (int k = 0; k < SAMPLES; k++) sum += (driver.held[k] - output_offset_v) ** 2;
    expected = gain * $sqrt(noise_density_v2hz / 2.0 * energy);
    check("noise rms (V)", $sqrt(sum / SAMPLES), expected, 4.0 / $sqrt(2.0 * SAMPLES) * expected);
    noise_density_v2hz = 0.0;

    // result
    if (failures > 0) $fatal(1, "receiver_model_tb: %0d of %0d checks failed", failures, checks);
    $display("receiver_model_tb: all %0d checks passed", checks);
    $finish;
  end

endmodule
