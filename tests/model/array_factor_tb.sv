// Intermodulation array factor of four elements steered to u0 = 0.5, two tones from two directions

`timescale 1ns / 1ps

module array_factor_tb;

  localparam real PI      = 3.14159265358979323846;
  localparam real STEP_NS = 0.2;
  localparam real U0      = 0.5;
  localparam real TOLERANCE = 0.01;

  // Tones 4 and 6 MHz below the LO, so the products 2 f1 - f2 and 2 f2 - f1 lie 2 and 8 MHz below
  localparam real OFFSET1 = -4e6;
  localparam real OFFSET2 = -6e6;
  localparam real AMPLITUDE = 0.2;
  localparam real SETTLE_NS = 100.0;
  localparam real WINDOW_NS = 500.0;

  logic pd = 1'b0;
  logic lo_run = 1'b1;
  real angle1 = 0.0;
  real angle2 = 0.0;
  real amplitude = AMPLITUDE;
  real offset1 = OFFSET1;
  real offset2 = OFFSET2;

  real rf0_re, rf0_im, rf1_re, rf1_im, rf2_re, rf2_im, rf3_re, rf3_im;
  real sum_i, sum_q, single_i, single_q;

  // Steering by whole rotations, element n at j^n, which is u0 = 0.5
  localparam logic [15:0] SEL0 = 16'h1111;
  localparam logic [15:0] SEL1 = 16'h2222;
  localparam logic [15:0] SEL2 = 16'h4444;
  localparam logic [15:0] SEL3 = 16'h8888;

  plane_waves #(.STEP_NS(STEP_NS)) waves (
    .amplitude1(amplitude), .offset1_hz(offset1), .angle1,
    .amplitude2(amplitude), .offset2_hz(offset2), .angle2,
    .rf0_re, .rf0_im, .rf1_re, .rf1_im, .rf2_re, .rf2_im, .rf3_re, .rf3_im
  );

  piquad_array array (
    .pd, .lo_run, .sel0(SEL0), .sel1(SEL1), .sel2(SEL2), .sel3(SEL3),
    .rf0_re, .rf0_im, .rf1_re, .rf1_im, .rf2_re, .rf2_im, .rf3_re, .rf3_im,
    .sum_i, .sum_q
  );

  // One element alone on antenna 0, the reference of every ratio
  piquad_element single (
    .pd, .lo_run, .sel(SEL0), .rf_re(rf0_re), .rf_im(rf0_im), .bb_i(single_i), .bb_q(single_q)
  );

  // Phasors at the output frequencies: the tones come out at +4 and +6 MHz, the products at +2 and +8
  localparam int TONES = 4;
  real frequency [0:TONES-1] = '{4e6, 6e6, 2e6, 8e6};
  real array_re [0:TONES-1];
  real array_im [0:TONES-1];
  real single_re [0:TONES-1];
  real single_im [0:TONES-1];
  logic measuring = 1'b0;
  int samples = 0;

  // The reference phasor e^{-j 2 pi f t} advances by a fixed turn each step
  real turn_re [0:TONES-1];
  real turn_im [0:TONES-1];
  real basis_re [0:TONES-1];
  real basis_im [0:TONES-1];

  initial
    for (int k = 0; k < TONES; k++) begin
      turn_re[k] = $cos(2.0 * PI * frequency[k] * STEP_NS * 1e-9);
      turn_im[k] = -$sin(2.0 * PI * frequency[k] * STEP_NS * 1e-9);
    end

  always begin
    #(STEP_NS);
    if (measuring) begin
      for (int k = 0; k < TONES; k++) begin
        real re;
        array_re[k]  += sum_i * basis_re[k] - sum_q * basis_im[k];
        array_im[k]  += sum_i * basis_im[k] + sum_q * basis_re[k];
        single_re[k] += single_i * basis_re[k] - single_q * basis_im[k];
        single_im[k] += single_i * basis_im[k] + single_q * basis_re[k];
        re          = basis_re[k] * turn_re[k] - basis_im[k] * turn_im[k];
        basis_im[k] = basis_re[k] * turn_im[k] + basis_im[k] * turn_re[k];
        basis_re[k] = re;
      end
      samples++;
    end
  end

  function automatic real array_factor(input real u);
    real re, im;
    re = 0.0;
    im = 0.0;
    for (int n = 0; n < 4; n++) begin
      re += $cos(PI * n * u);
      im += $sin(PI * n * u);
    end
    return $sqrt(re * re + im * im) / 4.0;
  endfunction

  // Ratio of the array's phasor to four times the single element's, at tone k
  function automatic real normalised(input int k);
    return $sqrt(array_re[k] ** 2 + array_im[k] ** 2) / (4.0 * $sqrt(single_re[k] ** 2 + single_im[k] ** 2));
  endfunction

  int failures = 0;
  int checks = 0;

  task automatic check(input string what, input real measured, input real expected);
    checks++;
    if (!(measured >= expected - TOLERANCE && measured <= expected + TOLERANCE)) begin
      failures++;
      $display("FAIL %s: %.4f, expected %.4f", what, measured, expected);
    end else
      $display("ok   %s: %.4f, expected %.4f", what, measured, expected);
  endtask

  task automatic run(input string scenario, input real u1, input real u2, input real u_expected);
    string label;
    angle1 = u1;
    angle2 = u2;
    #(SETTLE_NS);
    for (int k = 0; k < TONES; k++) begin
      array_re[k] = 0.0;
      array_im[k] = 0.0;
      single_re[k] = 0.0;
      single_im[k] = 0.0;
      basis_re[k] = 1.0;
      basis_im[k] = 0.0;
    end
    measuring = 1'b1;
    #(WINDOW_NS);
    measuring = 1'b0;
    label = $sformatf("%s u1 = %.2f u2 = %.2f", scenario, u1, u2);
    check({label, ", fundamental at u1 - u0"}, normalised(0), array_factor(u1 - U0));
    check({label, ", IM3 at 2 u1 - u2 - u0"}, normalised(2), array_factor(u_expected - U0));
    check({label, ", IM3 at 2 u2 - u1 - u0"}, normalised(3), array_factor(2.0 * u2 - u1 - U0));
  endtask

  initial begin
    // Equal angles: the product follows the fundamental array factor at u1 - u0
    run("equal angles", -0.3, -0.3, -0.3);
    run("equal angles", 0.7, 0.7, 0.7);
    run("equal angles", 0.9, 0.9, 0.9);

    // u2 = u1 + 0.5: shifted by 0.5
    run("shifted", 0.1, 0.6, 0.1 - 0.5);
    run("shifted", 0.3, 0.8, 0.3 - 0.5);
    run("shifted", -0.4, 0.1, -0.4 - 0.5);

    // u2 = u0: compressed by two, at u0 + 2 (u1 - u0)
    run("u2 at u0", 0.3, U0, U0 + 2.0 * (0.3 - U0));
    run("u2 at u0", 0.65, U0, U0 + 2.0 * (0.65 - U0));
    run("u2 at u0", 0.75, U0, U0 + 2.0 * (0.75 - U0));

    // A product with no level would pass every ratio by accident
    if (!($sqrt(single_re[2] ** 2 + single_im[2] ** 2) / samples > 1e-6)) begin
      failures++;
      $display("FAIL the single element shows no third-order product");
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
