// Real-number model of one Piquad receive element, in complex envelopes relative to the LO.
// Each slice is a Thevenin source at its group output, with an in-band cubic term, that the 25%
// mixer samples onto the baseband nodes while the crossbar turns each group's share by j^k.
// The differential vector v = v_I + j v_Q is integrated exactly over each fixed step with the
// drive held. The defaults are block figures at tt, and a plusarg of the same name in lower case
// replaces each.

`timescale 1ns / 1ps

module piquad_element #(
  parameter real GAIN_RE    = -2.21,    // slice open-circuit gain at its group output, over half the EMF
  parameter real GAIN_IM    = 0.0,
  parameter real CUBIC_RE   = -2.18,    // a3/a1 of the slice at the port reference (1/V^2)
  parameter real CUBIC_IM   = -0.22,
  parameter real ROUT       = 1340.0,   // slice output resistance at its group output (ohm)
  parameter real RSWITCH    = 152.0,    // crossbar switch of one slice's share (ohm)
  parameter real CBB        = 16.0e-12, // each baseband node to ground (F)
  parameter real RBB        = 4070.0,   // each baseband node in differential mode (ohm)
  parameter real STEP_NS    = 0.05
) (
  input  logic        pd,
  input  logic        lo_run,
  input  logic [15:0] sel,
  input  real         rf_re,
  input  real         rf_im,
  output real         bb_i,
  output real         bb_q
);

  localparam real PI = 3.14159265358979323846;

  // Figures in use, with plusarg overrides
  real gain_re, gain_im, cubic_re, cubic_im, rout, rswitch, cbb, rbb, step_ns;

  // Element error for mismatch studies, set by hierarchical reference
  real error_gain_db = 0.0;
  real error_phase_deg = 0.0;

  // Conversion of a 25% mixer read differentially, (4 sqrt 2 / pi), with the quarter-period
  // windows centred on 45 degrees of the LO
  real mixer_gain;

  initial begin
    gain_re  = GAIN_RE;
    gain_im  = GAIN_IM;
    cubic_re = CUBIC_RE;
    cubic_im = CUBIC_IM;
    rout     = ROUT;
    rswitch  = RSWITCH;
    cbb      = CBB;
    rbb      = RBB;
    step_ns  = STEP_NS;
    void'($value$plusargs("gain_re=%f", gain_re));
    void'($value$plusargs("gain_im=%f", gain_im));
    void'($value$plusargs("cubic_re=%f", cubic_re));
    void'($value$plusargs("cubic_im=%f", cubic_im));
    void'($value$plusargs("rout=%f", rout));
    void'($value$plusargs("rswitch=%f", rswitch));
    void'($value$plusargs("cbb=%f", cbb));
    void'($value$plusargs("rbb=%f", rbb));
    void'($value$plusargs("step_ns=%f", step_ns));
    mixer_gain = 4.0 * $sqrt(2.0) / PI;
    if (!(rout + rswitch > 0.0 && cbb > 0.0 && rbb > 0.0 && step_ns > 0.0))
      $fatal(1, "piquad_element: resistances, capacitance and step must be positive");
    update();
  end

  // Crossbar: drive D = sum of w j^k over closed switches, load L = slices connected
  task automatic crossbar(input logic [15:0] select, output real drive_re,
                          output real drive_im, output real load);
    real weight;
    drive_re = 0.0;
    drive_im = 0.0;
    load     = 0.0;
    for (int group = 0; group < 4; group++) begin
      weight = 1 << group;
      for (int rotation = 0; rotation < 4; rotation++)
        if (select[4*group + rotation] === 1'b1) begin
          case (rotation)
            0: drive_re += weight;
            1: drive_im += weight;
            2: drive_re -= weight;
            3: drive_im -= weight;
          endcase
          load += weight;
        end
    end
  endtask

  // Baseband state
  real v_re = 0.0;
  real v_im = 0.0;

  assign bb_i = v_re;
  assign bb_q = v_im;

  // Terms that change only with the controls or the element error
  real error_re, error_im, drive_re, drive_im, load, g_slice, conductance, decay;

  task automatic update();
    error_re = $pow(10.0, error_gain_db / 20.0) * $cos(error_phase_deg * PI / 180.0);
    error_im = $pow(10.0, error_gain_db / 20.0) * $sin(error_phase_deg * PI / 180.0);

    // No LO in power-down or before lo_run, so the mixer is open
    if (pd !== 1'b0 || lo_run !== 1'b1) begin
      drive_re = 0.0;
      drive_im = 0.0;
      load     = 0.0;
    end else
      crossbar(sel, drive_re, drive_im, load);

    g_slice     = 1.0 / (4.0 * (rout + rswitch));
    conductance = g_slice * load + 1.0 / rbb;
    decay       = $exp(-conductance * step_ns * 1e-9 / cbb);
  endtask

  always @(pd, lo_run, sel, error_gain_db, error_phase_deg)
    update();

  real x_re, x_im, power, y_re, y_im, t_re, t_im;
  real target_re, target_im, current_re, current_im;

  always begin
    #(step_ns);

    // Port reference and the slice's in-band cubic, y = A x (1 + 3/4 c3 |x|^2)
    x_re  = 0.5 * rf_re;
    x_im  = 0.5 * rf_im;
    power = x_re * x_re + x_im * x_im;
    t_re  = 1.0 + 0.75 * cubic_re * power;
    t_im  = 0.75 * cubic_im * power;
    y_re  = x_re * t_re - x_im * t_im;
    y_im  = x_re * t_im + x_im * t_re;
    t_re  = gain_re * y_re - gain_im * y_im;
    t_im  = gain_re * y_im + gain_im * y_re;
    y_re  = t_re * error_re - t_im * error_im;
    y_im  = t_re * error_im + t_im * error_re;

    // Node current i = g M e^{-j pi/4} D conj(y): each connected slice charges a node through
    // its resistance for a quarter of the LO period
    t_re = mixer_gain * $sqrt(0.5) * (y_re - y_im);
    t_im = -mixer_gain * $sqrt(0.5) * (y_re + y_im);
    current_re = g_slice * (drive_re * t_re - drive_im * t_im);
    current_im = g_slice * (drive_re * t_im + drive_im * t_re);

    // Exact step of C dv/dt = i - G v
    target_re = current_re / conductance;
    target_im = current_im / conductance;
    v_re = target_re + (v_re - target_re) * decay;
    v_im = target_im + (v_im - target_im) * decay;
  end

endmodule
