// Four Piquad elements at half-wavelength spacing and the sum of their baseband vectors.
// Each element has its own crossbar select lines and its own antenna input, and the outputs add
// as the baseband combiner of the chip adds them. plane_waves makes the four antenna inputs of
// two tones, each arriving from its own direction u = sin(theta).

`timescale 1ns / 1ps

module piquad_array (
  input  logic        pd,
  input  logic        lo_run,
  input  logic [15:0] sel0,
  input  logic [15:0] sel1,
  input  logic [15:0] sel2,
  input  logic [15:0] sel3,
  input  real         rf0_re,
  input  real         rf0_im,
  input  real         rf1_re,
  input  real         rf1_im,
  input  real         rf2_re,
  input  real         rf2_im,
  input  real         rf3_re,
  input  real         rf3_im,
  output real         sum_i,
  output real         sum_q
);

  real i0, q0, i1, q1, i2, q2, i3, q3;

  piquad_element element0 (.pd, .lo_run, .sel(sel0), .rf_re(rf0_re), .rf_im(rf0_im), .bb_i(i0), .bb_q(q0));
  piquad_element element1 (.pd, .lo_run, .sel(sel1), .rf_re(rf1_re), .rf_im(rf1_im), .bb_i(i1), .bb_q(q1));
  piquad_element element2 (.pd, .lo_run, .sel(sel2), .rf_re(rf2_re), .rf_im(rf2_im), .bb_i(i2), .bb_q(q2));
  piquad_element element3 (.pd, .lo_run, .sel(sel3), .rf_re(rf3_re), .rf_im(rf3_im), .bb_i(i3), .bb_q(q3));

  assign sum_i = i0 + i1 + i2 + i3;
  assign sum_q = q0 + q1 + q2 + q3;

endmodule


// Two plane waves at the four antennas: element n sees tone k as a_k e^{j (2 pi f_k t + pi n u_k)},
// with f_k the offset of the tone from the LO
module plane_waves #(
  parameter real STEP_NS = 0.05
) (
  input  real amplitude1,
  input  real offset1_hz,
  input  real angle1,
  input  real amplitude2,
  input  real offset2_hz,
  input  real angle2,
  output real rf0_re,
  output real rf0_im,
  output real rf1_re,
  output real rf1_im,
  output real rf2_re,
  output real rf2_im,
  output real rf3_re,
  output real rf3_im
);

  localparam real PI = 3.14159265358979323846;

  real step_ns;
  real re [0:3];
  real im [0:3];
  real phase1, phase2;

  initial begin
    step_ns = STEP_NS;
    void'($value$plusargs("step_ns=%f", step_ns));
    for (int n = 0; n < 4; n++) begin
      re[n] = 0.0;
      im[n] = 0.0;
    end
  end

  // Each value is written half a step ahead of the element step that reads it, so the
  // elements never read in the same time slot as the write
  always begin
    #(0.5 * step_ns);
    for (int n = 0; n < 4; n++) begin
      phase1 = 2.0 * PI * offset1_hz * ($realtime * 1e-9 + 0.5 * step_ns * 1e-9) + PI * n * angle1;
      phase2 = 2.0 * PI * offset2_hz * ($realtime * 1e-9 + 0.5 * step_ns * 1e-9) + PI * n * angle2;
      re[n] = amplitude1 * $cos(phase1) + amplitude2 * $cos(phase2);
      im[n] = amplitude1 * $sin(phase1) + amplitude2 * $sin(phase2);
    end
    #(0.5 * step_ns);
  end

  assign rf0_re = re[0];
  assign rf0_im = im[0];
  assign rf1_re = re[1];
  assign rf1_im = im[1];
  assign rf2_re = re[2];
  assign rf2_im = im[2];
  assign rf3_re = re[3];
  assign rf3_im = im[3];

endmodule
