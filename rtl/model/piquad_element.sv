// Real-number model of one Piquad receive element, in complex envelopes relative to the LO.
// Each slice is a Thevenin source with an in-band cubic term, which the 25% mixer samples onto
// its group's four lines, and each group's line vector is joined to the shared bank through the
// group filter and the crossbar, which turns it by j^k. We step the lines and then the bank,
// each exactly with the other held, in sub-steps no longer than the fastest node's time constant.
// The defaults are block figures at tt, and a plusarg of the same name in lower case replaces each.

`timescale 1ns / 1ps

module piquad_element #(
  parameter real GAIN_RE    = -2.21,    // slice open-circuit gain at its group output, over half the EMF
  parameter real GAIN_IM    = 0.0,
  parameter real CUBIC_RE   = -2.18,    // a3/a1 of the slice at the port reference (1/V^2)
  parameter real CUBIC_IM   = -0.22,
  parameter real ROUT       = 1340.0,   // slice output resistance at its group output (ohm)
  parameter real RFILTER    = 1939.0,   // group filter share of one slice, in series on each line (ohm)
  parameter real CGROUP     = 0.522e-12, // group filter share of one slice, each line to ground (F)
  parameter real RSWITCH    = 152.0,    // crossbar switch of one slice's share (ohm)
  parameter real CBB        = 8.60e-12, // each bank node to ground (F)
  parameter real RBB        = 4070.0,   // each bank node in differential mode (ohm)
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
  real gain_re, gain_im, cubic_re, cubic_im, rout, rfilter, cgroup, rswitch, cbb, rbb, step_ns;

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
    rfilter  = RFILTER;
    cgroup   = CGROUP;
    rswitch  = RSWITCH;
    cbb      = CBB;
    rbb      = RBB;
    step_ns  = STEP_NS;
    void'($value$plusargs("gain_re=%f", gain_re));
    void'($value$plusargs("gain_im=%f", gain_im));
    void'($value$plusargs("cubic_re=%f", cubic_re));
    void'($value$plusargs("cubic_im=%f", cubic_im));
    void'($value$plusargs("rout=%f", rout));
    void'($value$plusargs("rfilter=%f", rfilter));
    void'($value$plusargs("cgroup=%f", cgroup));
    void'($value$plusargs("rswitch=%f", rswitch));
    void'($value$plusargs("cbb=%f", cbb));
    void'($value$plusargs("rbb=%f", rbb));
    void'($value$plusargs("step_ns=%f", step_ns));
    mixer_gain = 4.0 * $sqrt(2.0) / PI;
    if (!(rout > 0.0 && rfilter + rswitch > 0.0 && cgroup > 0.0 && cbb > 0.0 && rbb > 0.0 && step_ns > 0.0))
      $fatal(1, "piquad_element: resistances, capacitances and step must be positive");
    update();
  end

  // Group and bank state: each line vector in its own group's frame, the bank in the element's
  real line_re [0:3];
  real line_im [0:3];
  real v_re = 0.0;
  real v_im = 0.0;

  initial
    for (int group = 0; group < 4; group++) begin
      line_re[group] = 0.0;
      line_im[group] = 0.0;
    end

  assign bb_i = v_re;
  assign bb_q = v_im;

  // Terms that change only with the controls or the element error
  real error_re, error_im, g_mixer, g_filter, bank_decay, substep_ns;
  real line_decay [0:3];
  real drive_gain [0:3];
  real couple_re [0:3];
  real couple_im [0:3];
  real gather_re [0:3];
  real gather_im [0:3];
  int  substeps;

  // Each node's exact step with the other nodes held, u <- a u + (1 - a) i / G, is written as
  // u <- a u + b e + c v with the coefficients taken here. A group with two rotations closed at
  // once is taken as two paths, each through its own filter share. The controller opens a group
  // before it closes the next rotation, so that never happens in operation.
  task automatic update();
    real weight, closed, turn_re, turn_im, shortest, share, bank_conductance;
    real line_conductance [0:3];
    real line_capacitance [0:3];

    error_re = $pow(10.0, error_gain_db / 20.0) * $cos(error_phase_deg * PI / 180.0);
    error_im = $pow(10.0, error_gain_db / 20.0) * $sin(error_phase_deg * PI / 180.0);

    // No LO in power-down or before lo_run, so the mixer is open and the slices leave the lines
    if (pd !== 1'b0 || lo_run !== 1'b1)
      g_mixer = 0.0;
    else
      g_mixer = 1.0 / (4.0 * rout);
    g_filter = 1.0 / (rfilter + rswitch);

    // Crossbar: turn T = sum of j^k over a group's closed rotations, n the number closed
    bank_conductance = 1.0 / rbb;
    for (int group = 0; group < 4; group++) begin
      weight  = 1 << group;
      turn_re = 0.0;
      turn_im = 0.0;
      closed  = 0.0;
      for (int rotation = 0; rotation < 4; rotation++)
        if (sel[4*group + rotation] === 1'b1) begin
          case (rotation)
            0: turn_re += 1.0;
            1: turn_im += 1.0;
            2: turn_re -= 1.0;
            3: turn_im -= 1.0;
          endcase
          closed += 1.0;
        end
      line_capacitance[group] = weight * cgroup;
      line_conductance[group] = weight * (g_mixer + closed * g_filter);
      bank_conductance += weight * closed * g_filter;
      drive_gain[group] = weight * g_mixer;
      couple_re[group]  = weight * g_filter * turn_re;
      couple_im[group]  = -weight * g_filter * turn_im;
      gather_re[group]  = weight * g_filter * turn_re;
      gather_im[group]  = weight * g_filter * turn_im;
    end

    // Sub-steps no longer than the shortest node time constant
    shortest = cbb / bank_conductance;
    for (int group = 0; group < 4; group++)
      if (line_conductance[group] > 0.0 && line_capacitance[group] / line_conductance[group] < shortest)
        shortest = line_capacitance[group] / line_conductance[group];
    substeps   = $rtoi($ceil(step_ns * 1e-9 / shortest));
    substeps   = substeps < 1 ? 1 : substeps;
    substep_ns = step_ns / substeps;

    // Lines: w Cg du/dt = w g_mix (e - u) + w g_flt (conj(T) v - n u)
    for (int group = 0; group < 4; group++) begin
      if (line_conductance[group] > 0.0) begin
        line_decay[group] = $exp(-line_conductance[group] * substep_ns * 1e-9 / line_capacitance[group]);
        share = (1.0 - line_decay[group]) / line_conductance[group];
      end else begin
        line_decay[group] = 1.0;
        share = 0.0;
      end
      drive_gain[group] *= share;
      couple_re[group]  *= share;
      couple_im[group]  *= share;
    end

    // Bank: Cbb dv/dt = sum of w g_flt (T u - n v) - v / Rbb
    bank_decay = $exp(-bank_conductance * substep_ns * 1e-9 / cbb);
    share = (1.0 - bank_decay) / bank_conductance;
    for (int group = 0; group < 4; group++) begin
      gather_re[group] *= share;
      gather_im[group] *= share;
    end
  endtask

  always @(pd, lo_run, sel, error_gain_db, error_phase_deg)
    update();

  real x_re, x_im, power, y_re, y_im, t_re, t_im, emf_re, emf_im, sum_re, sum_im;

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

    // Mixer source on the lines, M e^{-j pi/4} conj(y), reached through the slice resistance
    // for a quarter of the LO period
    emf_re = mixer_gain * $sqrt(0.5) * (y_re - y_im);
    emf_im = -mixer_gain * $sqrt(0.5) * (y_re + y_im);

    // Lines first with the bank held, then the bank from the new lines
    repeat (substeps) begin
      sum_re = 0.0;
      sum_im = 0.0;
      for (int group = 0; group < 4; group++) begin
        t_re = line_decay[group] * line_re[group] + drive_gain[group] * emf_re
               + couple_re[group] * v_re - couple_im[group] * v_im;
        t_im = line_decay[group] * line_im[group] + drive_gain[group] * emf_im
               + couple_re[group] * v_im + couple_im[group] * v_re;
        line_re[group] = t_re;
        line_im[group] = t_im;
        sum_re += gather_re[group] * t_re - gather_im[group] * t_im;
        sum_im += gather_re[group] * t_im + gather_im[group] * t_re;
      end
      v_re = bank_decay * v_re + sum_re;
      v_im = bank_decay * v_im + sum_im;
    end
  end

endmodule
