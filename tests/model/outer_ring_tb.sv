// Phases of the 60 outer-ring codes of one element, from all 256 codes run in turn

`timescale 1ns / 1ps

module outer_ring_tb;

  localparam real PI        = 3.14159265358979323846;
  localparam real STEP_NS   = 0.2;
  localparam real SETTLE_NS = 120.0;

  // Middle of a side of the square, between grid points 8 + 7j and 7 + 8j
  localparam real LARGEST_STEP_DEG = 7.628;
  localparam real TOLERANCE_DEG    = 0.02;

  logic pd = 1'b0;
  logic lo_run = 1'b1;
  logic [15:0] sel = '0;
  real bb_i, bb_q;

  // Tone at the LO, so the baseband vector is constant once settled
  piquad_element #(.STEP_NS(STEP_NS)) dut (
    .pd, .lo_run, .sel, .rf_re(0.1), .rf_im(0.0), .bb_i, .bb_q
  );

  function automatic logic [15:0] decode(input logic [7:0] code);
    logic [15:0] lines;
    lines = '0;
    for (int group = 0; group < 4; group++)
      lines[4*group + code[2*group +: 2]] = 1'b1;
    return lines;
  endfunction

  real out_re [0:255];
  real out_im [0:255];
  real ring_phase [0:63];
  int ring_size = 0;
  int failures = 0;

  initial begin
    real z_re, z_im, u, v, scale_re, scale_im, norm, step, largest, phase;
    int largest_count;

    for (int code = 0; code < 256; code++) begin
      sel = decode(code[7:0]);
      #(SETTLE_NS);
      out_re[code] = bb_i;
      out_im[code] = bb_q;
    end

    // Each code on the grid, scaled so that code 0x00 is 15: u and v must be odd integers
    norm = out_re[0] ** 2 + out_im[0] ** 2;
    for (int code = 0; code < 256; code++) begin
      z_re = 15.0 * (out_re[code] * out_re[0] + out_im[code] * out_im[0]) / norm;
      z_im = 15.0 * (out_im[code] * out_re[0] - out_re[code] * out_im[0]) / norm;
      u = z_re + z_im;
      v = z_re - z_im;
      if ($abs(u - $rtoi($floor(u + 0.5))) > 1e-4 || $abs(v - $rtoi($floor(v + 0.5))) > 1e-4) begin
        failures++;
        $display("FAIL code %02h lies off the grid at %.4f%+.4fj", code[7:0], z_re, z_im);
      end
      if ($abs($abs(u) - 15.0) < 1e-4 || $abs($abs(v) - 15.0) < 1e-4) begin
        phase = $atan2(z_im, z_re) * 180.0 / PI;
        if (phase < 0.0) phase += 360.0;
        if (ring_size < 64) ring_phase[ring_size] = phase;
        ring_size++;
      end
    end

    // Code 0x55 turns every group by +90 degrees
    z_re = (out_re[8'h55] * out_re[0] + out_im[8'h55] * out_im[0]) / norm;
    z_im = (out_im[8'h55] * out_re[0] - out_re[8'h55] * out_im[0]) / norm;
    if ($abs(z_re) > 1e-4 || $abs(z_im - 1.0) > 1e-4) begin
      failures++;
      $display("FAIL code 55 against code 00 is %.4f%+.4fj, expected +j", z_re, z_im);
    end

    if (ring_size != 60) begin
      failures++;
      $display("FAIL the outer ring holds %0d codes, expected 60", ring_size);
    end else begin
      // Sort, then the largest step, counted where it recurs on each of the four sides
      for (int i = 1; i < 60; i++)
        for (int j = i; j > 0 && ring_phase[j-1] > ring_phase[j]; j--) begin
          phase = ring_phase[j];
          ring_phase[j] = ring_phase[j-1];
          ring_phase[j-1] = phase;
        end
      largest = 0.0;
      largest_count = 0;
      for (int i = 0; i < 60; i++) begin
        step = (i == 59) ? ring_phase[0] + 360.0 - ring_phase[59] : ring_phase[i+1] - ring_phase[i];
        if (step < 1e-6) begin
          failures++;
          $display("FAIL two ring codes share the phase %.4f deg", ring_phase[i]);
        end
        if (step > largest + 1e-3) begin
          largest = step;
          largest_count = 1;
        end else if (step > largest - 1e-3)
          largest_count++;
      end
      $display("outer ring: %0d codes, largest step %.4f deg, %0d times", ring_size, largest, largest_count);
      if ($abs(largest - LARGEST_STEP_DEG) > TOLERANCE_DEG || largest_count != 4) begin
        failures++;
        $display("FAIL largest step %.4f deg (%0d times), expected %.3f deg on each of the four sides",
                 largest, largest_count, LARGEST_STEP_DEG);
      end
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
