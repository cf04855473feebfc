// Model side of the model bench: conversion gain of one element and the IIP3 improvement of four
// steered elements, with the element figures given as plusargs. Results go to the file named by
// +out=, one "name value" line each.

`timescale 1ns / 1ps

module model_bench_tb;

  localparam real PI = 3.14159265358979323846;

  real step_ns = 0.1;
  real offset_hz = -5e6;
  real emf = 0.02;
  real steer = 0.2;
  real interferer = 0.7;
  int code [0:3];
  string out_path;

  logic pd = 1'b0;
  logic lo_run = 1'b1;
  logic [15:0] sel [0:3];

  // Tone generator state
  real amplitude1 = 0.0;
  real amplitude2 = 0.0;
  real offset1 = 0.0;
  real offset2 = 0.0;
  real angle1 = 0.0;
  real angle2 = 0.0;

  real rf0_re, rf0_im, rf1_re, rf1_im, rf2_re, rf2_im, rf3_re, rf3_im;
  real sum_i, sum_q, single_i, single_q;

  plane_waves waves (
    .amplitude1, .offset1_hz(offset1), .angle1,
    .amplitude2, .offset2_hz(offset2), .angle2,
    .rf0_re, .rf0_im, .rf1_re, .rf1_im, .rf2_re, .rf2_im, .rf3_re, .rf3_im
  );

  piquad_array array (
    .pd, .lo_run, .sel0(sel[0]), .sel1(sel[1]), .sel2(sel[2]), .sel3(sel[3]),
    .rf0_re, .rf0_im, .rf1_re, .rf1_im, .rf2_re, .rf2_im, .rf3_re, .rf3_im,
    .sum_i, .sum_q
  );

  // One element on antenna 0 at code 0x00, a maximum-amplitude code
  piquad_element single (
    .pd, .lo_run, .sel(16'h1111), .rf_re(rf0_re), .rf_im(rf0_im), .bb_i(single_i), .bb_q(single_q)
  );

  function automatic logic [15:0] decode(input int word);
    logic [15:0] lines;
    lines = '0;
    for (int group = 0; group < 4; group++)
      lines[4*group + ((word >> (2 * group)) & 3)] = 1'b1;
    return lines;
  endfunction

  // Phasors of the array sum and of the single element at one output frequency
  real frequency = 0.0;
  real array_re, array_im, single_re, single_im, basis_re, basis_im, turn_re, turn_im;
  logic measuring = 1'b0;
  int samples;

  always begin
    real re;
    #(step_ns);
    if (measuring) begin
      array_re  += sum_i * basis_re - sum_q * basis_im;
      array_im  += sum_i * basis_im + sum_q * basis_re;
      single_re += single_i * basis_re - single_q * basis_im;
      single_im += single_i * basis_im + single_q * basis_re;
      re       = basis_re * turn_re - basis_im * turn_im;
      basis_im = basis_re * turn_im + basis_im * turn_re;
      basis_re = re;
      samples++;
    end
  end

  // Settle, then a window of whole periods of the output frequency
  task automatic measure(input real output_hz, input real settle_ns, input real window_ns);
    #(settle_ns);
    frequency = output_hz;
    turn_re = $cos(2.0 * PI * output_hz * step_ns * 1e-9);
    turn_im = -$sin(2.0 * PI * output_hz * step_ns * 1e-9);
    basis_re = $cos(2.0 * PI * output_hz * ($realtime + step_ns) * 1e-9);
    basis_im = -$sin(2.0 * PI * output_hz * ($realtime + step_ns) * 1e-9);
    array_re = 0.0;
    array_im = 0.0;
    single_re = 0.0;
    single_im = 0.0;
    samples = 0;
    measuring = 1'b1;
    #(window_ns);
    measuring = 1'b0;
    array_re /= samples;
    array_im /= samples;
    single_re /= samples;
    single_im /= samples;
  endtask

  function automatic real magnitude(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  int file;
  real gain, beam, single_fundamental, array_product, single_product, improvement;

  initial begin
    if (!$value$plusargs("out=%s", out_path))
      $fatal(1, "model_bench_tb: no +out= file");
    void'($value$plusargs("step_ns=%f", step_ns));
    void'($value$plusargs("offset_hz=%f", offset_hz));
    void'($value$plusargs("emf=%f", emf));
    void'($value$plusargs("steer=%f", steer));
    void'($value$plusargs("interferer=%f", interferer));
    for (int n = 0; n < 4; n++) begin
      string name;
      int word;
      name = $sformatf("code%0d=%%d", n);
      if (!$value$plusargs(name, word))
        $fatal(1, "model_bench_tb: no +code%0d=", n);
      code[n] = word;
      sel[n] = decode(word);
    end

    // Conversion gain on the port reference: a tone below the LO comes out at +|offset|
    amplitude1 = emf;
    offset1 = offset_hz;
    measure(-offset_hz, 100.0, 1e9 / $abs(offset_hz));
    gain = magnitude(single_re, single_im) / (0.5 * emf);

    // In-beam response of the four steered elements, tone 4 MHz below the LO
    offset1 = -4e6;
    angle1 = steer;
    measure(4e6, 100.0, 250.0);
    beam = magnitude(array_re, array_im);
    single_fundamental = magnitude(single_re, single_im);

    // Two tones 4 and 6 MHz below the LO from the interferer direction: the product 2 f1 - f2
    // comes out at +2 MHz
    amplitude2 = emf;
    offset2 = -6e6;
    angle1 = interferer;
    angle2 = interferer;
    measure(2e6, 100.0, 500.0);
    array_product = magnitude(array_re, array_im);
    single_product = magnitude(single_re, single_im);

    // IIP3 referred to the in-beam gain, four elements over one
    improvement = 10.0 * $log10((beam / array_product) / (single_fundamental / single_product));

    file = $fopen(out_path, "w");
    if (file == 0)
      $fatal(1, "model_bench_tb: cannot write %s", out_path);
    $fdisplay(file, "gain_db %.9e", 20.0 * $log10(gain));
    $fdisplay(file, "beam %.9e", beam);
    $fdisplay(file, "single_fundamental %.9e", single_fundamental);
    $fdisplay(file, "array_product %.9e", array_product);
    $fdisplay(file, "single_product %.9e", single_product);
    $fdisplay(file, "iip3_improvement_db %.9e", improvement);
    $fclose(file);
    $finish;
  end

endmodule
