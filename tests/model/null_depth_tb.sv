// Null depth of four elements with random gain and phase errors of known RMS, fixed seed

`timescale 1ns / 1ps

module null_depth_tb;

  localparam real PI = 3.14159265358979323846;

  // Tones at the LO, so each step of the exact baseband update can be long
  localparam real STEP_NS   = 1.0;
  localparam real SETTLE_NS = 120.0;
  localparam int  TRIALS    = 400;
  localparam int  SEED      = 20261219;

  // 0.5 dB and 3 degrees RMS give sigma^2 = 0.0576^2 + 0.0524^2 and 10 log(N / sigma^2) = 28.2 dB
  localparam real SIGMA_GAIN_DB   = 0.5;
  localparam real SIGMA_PHASE_DEG = 3.0;
  localparam real NULL_ANGLE      = 0.5;
  localparam real TOLERANCE_DB    = 0.5;

  logic pd = 1'b0;
  logic lo_run = 1'b1;
  real angle = 0.0;

  real rf0_re, rf0_im, rf1_re, rf1_im, rf2_re, rf2_im, rf3_re, rf3_im;
  real sum_i, sum_q;

  plane_waves #(.STEP_NS(STEP_NS)) waves (
    .amplitude1(0.1), .offset1_hz(0.0), .angle1(angle),
    .amplitude2(0.0), .offset2_hz(0.0), .angle2(0.0),
    .rf0_re, .rf0_im, .rf1_re, .rf1_im, .rf2_re, .rf2_im, .rf3_re, .rf3_im
  );

  // Broadside: every element at code 0x00
  piquad_array array (
    .pd, .lo_run, .sel0(16'h1111), .sel1(16'h1111), .sel2(16'h1111), .sel3(16'h1111),
    .rf0_re, .rf0_im, .rf1_re, .rf1_im, .rf2_re, .rf2_im, .rf3_re, .rf3_im,
    .sum_i, .sum_q
  );

  defparam array.element0.STEP_NS = STEP_NS;
  defparam array.element1.STEP_NS = STEP_NS;
  defparam array.element2.STEP_NS = STEP_NS;
  defparam array.element3.STEP_NS = STEP_NS;

  int seed = SEED;

  function automatic real uniform();
    return ($unsigned($random(seed)) + 0.5) / 4294967296.0;
  endfunction

  function automatic real normal();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * PI * uniform());
  endfunction

  int failures = 0;

  initial begin
    real gain_db [0:3];
    real phase_deg [0:3];
    real element_re [0:3];
    real element_im [0:3];
    real mean_re, mean_im, norm, ratio_re, ratio_im, measured_db, measured_deg;
    real weight_re, weight_im, main_re, main_im, null_re, null_im;
    real predicted_main, predicted_null, direct_main, direct_null;
    real sum_predicted_main, sum_predicted_null, sum_direct_main, sum_direct_null;
    real sigma_amplitude, sigma_phase, expected_db, predicted_db, direct_db, worst_db;

    sum_predicted_main = 0.0;
    sum_predicted_null = 0.0;
    sum_direct_main = 0.0;
    sum_direct_null = 0.0;
    worst_db = 0.0;

    for (int trial = 0; trial < TRIALS; trial++) begin
      for (int n = 0; n < 4; n++) begin
        gain_db[n] = SIGMA_GAIN_DB * normal();
        phase_deg[n] = SIGMA_PHASE_DEG * normal();
      end
      array.element0.error_gain_db = gain_db[0];
      array.element1.error_gain_db = gain_db[1];
      array.element2.error_gain_db = gain_db[2];
      array.element3.error_gain_db = gain_db[3];
      array.element0.error_phase_deg = phase_deg[0];
      array.element1.error_phase_deg = phase_deg[1];
      array.element2.error_phase_deg = phase_deg[2];
      array.element3.error_phase_deg = phase_deg[3];

      // Each element's gain and phase against the mean of the four, from the broadside wave
      angle = 0.0;
      #(SETTLE_NS);
      element_re[0] = array.element0.bb_i;  element_im[0] = array.element0.bb_q;
      element_re[1] = array.element1.bb_i;  element_im[1] = array.element1.bb_q;
      element_re[2] = array.element2.bb_i;  element_im[2] = array.element2.bb_q;
      element_re[3] = array.element3.bb_i;  element_im[3] = array.element3.bb_q;
      direct_main = sum_i ** 2 + sum_q ** 2;
      mean_re = 0.25 * (element_re[0] + element_re[1] + element_re[2] + element_re[3]);
      mean_im = 0.25 * (element_im[0] + element_im[1] + element_im[2] + element_im[3]);
      norm = mean_re ** 2 + mean_im ** 2;

      // Beam and null predicted from the measured errors alone; the null lies where the
      // antenna phases n pi u of broadside weights add to zero
      main_re = 0.0;
      main_im = 0.0;
      null_re = 0.0;
      null_im = 0.0;
      for (int n = 0; n < 4; n++) begin
        ratio_re = (element_re[n] * mean_re + element_im[n] * mean_im) / norm;
        ratio_im = (element_im[n] * mean_re - element_re[n] * mean_im) / norm;
        measured_db = 20.0 * $log10($sqrt(ratio_re ** 2 + ratio_im ** 2));
        measured_deg = $atan2(ratio_im, ratio_re) * 180.0 / PI;
        weight_re = $pow(10.0, measured_db / 20.0) * $cos(measured_deg * PI / 180.0);
        weight_im = $pow(10.0, measured_db / 20.0) * $sin(measured_deg * PI / 180.0);
        main_re += weight_re;
        main_im += weight_im;
        null_re += weight_re * $cos(PI * n * NULL_ANGLE) + weight_im * $sin(PI * n * NULL_ANGLE);
        null_im += weight_im * $cos(PI * n * NULL_ANGLE) - weight_re * $sin(PI * n * NULL_ANGLE);
      end
      predicted_main = main_re ** 2 + main_im ** 2;
      predicted_null = null_re ** 2 + null_im ** 2;

      // The same null on the array itself
      angle = NULL_ANGLE;
      #(SETTLE_NS);
      direct_null = sum_i ** 2 + sum_q ** 2;
      predicted_db = 10.0 * $log10(predicted_main / predicted_null);
      direct_db = 10.0 * $log10(direct_main / direct_null);
      if ($abs(predicted_db - direct_db) > $abs(worst_db))
        worst_db = predicted_db - direct_db;

      sum_predicted_main += predicted_main;
      sum_predicted_null += predicted_null;
      sum_direct_main += direct_main;
      sum_direct_null += direct_null;
    end

    sigma_amplitude = SIGMA_GAIN_DB * $ln(10.0) / 20.0;
    sigma_phase = SIGMA_PHASE_DEG * PI / 180.0;
    expected_db = 10.0 * $log10(4.0 / (sigma_amplitude ** 2 + sigma_phase ** 2));
    predicted_db = 10.0 * $log10(sum_predicted_main / sum_predicted_null);
    direct_db = 10.0 * $log10(sum_direct_main / sum_direct_null);
    $display("null depth over %0d trials: predicted %.2f dB, on the array %.2f dB, 10 log(N / sigma^2) = %.2f dB",
             TRIALS, predicted_db, direct_db, expected_db);
    $display("largest difference of one trial's prediction from its array null: %.4f dB", worst_db);

    if ($abs(predicted_db - expected_db) > TOLERANCE_DB || !(predicted_db == predicted_db)) begin
      failures++;
      $display("FAIL predicted null depth %.2f dB, expected %.2f dB within %.1f dB", predicted_db, expected_db, TOLERANCE_DB);
    end
    if (!($abs(worst_db) < 0.01)) begin
      failures++;
      $display("FAIL a prediction differs from its array null by %.4f dB", worst_db);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
