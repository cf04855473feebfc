// Self-checking testbench of the chip sequencer driving four element models

`timescale 1ns / 1ps

module piquad_chip_tb;

  localparam real PI = 3.14159265358979323846;

  // An RF envelope of 10 mV keeps the slices' cubic term below 1e-4 of the gain.
  localparam real RF_RE = 0.01;
  localparam real RF_IM = 0.0;

  // Each element is compared with its own reading at code 00, so what is left is the
  // model's code-dependent error. One degree still separates every two codes used here.
  localparam real PHASE_TOLERANCE_DEG = 1.0;
  localparam real GAIN_TOLERANCE_DB   = 0.2;

  // Asleep, the baseband discharges through its own resistance (about 60 ns), so after
  // SLEEP_WAIT_NS it must be this far below the reference.
  localparam real SLEEP_WAIT_NS  = 1500.0;
  localparam real SLEEP_RESIDUAL = 1e-6;

  // The baseband has settled once it moves less than SETTLE_CHANGE of itself from one
  // falling edge to the next.
  localparam real SETTLE_CHANGE = 1e-6;
  localparam int  SETTLE_STEPS  = 200;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        wake;
  logic [7:0]  code0, code1, code2, code3;
  logic [4:0]  hold;
  logic        pd;
  logic        lo_run;
  logic [15:0] sel0, sel1, sel2, sel3;
  logic        ready;

  real rf_re = RF_RE;
  real rf_im = RF_IM;
  real bb_i [4];
  real bb_q [4];

  wire [31:0] codes = {code3, code2, code1, code0};
  wire [63:0] sels  = {sel3, sel2, sel1, sel0};

  int failures = 0;
  int reported = 0;
  int checks   = 0;

  piquad_ctrl dut (.*);

  piquad_element element0 (.pd, .lo_run, .sel(sel0), .rf_re, .rf_im, .bb_i(bb_i[0]), .bb_q(bb_q[0]));
  piquad_element element1 (.pd, .lo_run, .sel(sel1), .rf_re, .rf_im, .bb_i(bb_i[1]), .bb_q(bb_q[1]));
  piquad_element element2 (.pd, .lo_run, .sel(sel2), .rf_re, .rf_im, .bb_i(bb_i[2]), .bb_q(bb_q[2]));
  piquad_element element3 (.pd, .lo_run, .sel(sel3), .rf_re, .rf_im, .bb_i(bb_i[3]), .bb_q(bb_q[3]));

  // Rising edges at 5, 15, 25 ns; stimulus changes at falling edges.
  always #5 clk = ~clk;

  // Helpers
  task automatic fail(input string what);
    failures++;
    if (reported < 40) begin
      reported++;
      $display("FAIL at %0.3f ns: %s (pd=%b lo_run=%b sel=%h ready=%b)",
               $realtime, what, pd, lo_run, sels, ready);
    end
  endtask

  task automatic expect_true(input bit condition, input string what);
    checks++;
    if (!condition)
      fail(what);
  endtask

  function automatic logic [15:0] one_hot(input logic [7:0] code);
    one_hot = 16'h0000;
    for (int group = 0; group < 4; group++)
      one_hot[4*group + code[2*group +: 2]] = 1'b1;
  endfunction

  function automatic logic [63:0] one_hot_all(input logic [31:0] words);
    for (int element = 0; element < 4; element++)
      one_hot_all[16*element +: 16] = one_hot(words[8*element +: 8]);
  endfunction

  function automatic bit one_hot_group(input logic [3:0] word);
    return word == 4'b0001 || word == 4'b0010 || word == 4'b0100 || word == 4'b1000;
  endfunction

  function automatic logic [15:0] sel_of(input int element);
    return sels[16*element +: 16];
  endfunction

  // Ideal vector of a code: group g of weight 2^g adds 2^g j^k.
  task automatic code_vector(input logic [7:0] code, output real re, output real im);
    re = 0.0;
    im = 0.0;
    for (int group = 0; group < 4; group++)
      case (code[2*group +: 2])
        2'd0: re += 1 << group;
        2'd1: im += 1 << group;
        2'd2: re -= 1 << group;
        2'd3: im -= 1 << group;
      endcase
  endtask

  function automatic real magnitude(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  function automatic real wrap_deg(input real angle);
    while (angle > 180.0)   angle -= 360.0;
    while (angle <= -180.0) angle += 360.0;
    return angle;
  endfunction

  // Output order at every falling edge
  always @(negedge clk)
    if (rst_n === 1'b1) begin
      if ((^{pd, lo_run, sels, ready}) === 1'bx)
        fail("unknown output");
      if (lo_run && pd)
        fail("lo_run high in power-down");
      if (sels != 64'h0 && !(lo_run && !pd))
        fail("crossbar closed without lo_run and the LNAs");
      if (ready !== (sel0 != 0 && sel1 != 0 && sel2 != 0 && sel3 != 0))
        fail("ready differs from four closed crossbars");
      for (int element = 0; element < 4; element++)
        for (int group = 0; group < 4; group++)
          if (sels[16*element +: 16] != 16'h0000 && !one_hot_group(sels[16*element + 4*group +: 4]))
            fail($sformatf("element %0d group %0d not one-hot", element, group));
    end

  // Sequences, counted in rising edges from the stimulus
  task automatic expect_asleep(input string step);
    expect_true(pd === 1'b1 && lo_run === 1'b0 && sels === 64'h0 && ready === 1'b0,
                $sformatf("%s: want pd=1 lo_run=0 sel=0 ready=0", step));
  endtask

  task automatic settle_asleep(input int cycles, input string step);
    for (int k = 0; k < cycles; k++) begin
      @(negedge clk);
      expect_asleep(step);
    end
  endtask

  // Wake rises: the synchroniser takes two edges and pd falls on the third, lo_run
  // four edges after pd, and every crossbar with ready hold edges after lo_run.
  task automatic wake_up(input logic [4:0] hold_value, input logic [31:0] code_word,
                         input int pd_edge, input string step);
    int pd_at, lo_run_at, ready_at;
    int closed_at [4];
    int last;
    pd_at     = -1;
    lo_run_at = -1;
    ready_at  = -1;
    foreach (closed_at[element])
      closed_at[element] = -1;
    last      = pd_edge + 4 + hold_value + 3;
    {code3, code2, code1, code0} = code_word;
    hold = hold_value;
    wake = 1'b1;
    for (int edge_count = 1; edge_count <= last; edge_count++) begin
      @(negedge clk);
      if (pd_at < 0 && pd === 1'b0)         pd_at = edge_count;
      if (lo_run_at < 0 && lo_run === 1'b1) lo_run_at = edge_count;
      if (ready_at < 0 && ready === 1'b1)   ready_at = edge_count;
      for (int element = 0; element < 4; element++)
        if (closed_at[element] < 0 && sel_of(element) != 16'h0000)
          closed_at[element] = edge_count;
    end
    expect_true(pd_at == pd_edge, $sformatf("%s: pd fell on edge %0d, want %0d", step, pd_at, pd_edge));
    expect_true(lo_run_at == pd_edge + 4,
                $sformatf("%s: lo_run rose on edge %0d, want %0d", step, lo_run_at, pd_edge + 4));
    for (int element = 0; element < 4; element++)
      expect_true(closed_at[element] == pd_edge + 4 + hold_value,
                  $sformatf("%s: element %0d closed on edge %0d, want %0d (hold %0d)", step, element,
                            closed_at[element], pd_edge + 4 + hold_value, hold_value));
    expect_true(ready_at == pd_edge + 4 + hold_value,
                $sformatf("%s: ready rose on edge %0d, want %0d", step, ready_at, pd_edge + 4 + hold_value));
    expect_true(pd === 1'b0 && lo_run === 1'b1 && sels === one_hot_all(code_word) && ready === 1'b1,
                $sformatf("%s: not closed on the codes %h", step, code_word));
  endtask

  // Wake falls: after the two synchroniser edges the crossbars open on the third edge,
  // lo_run stops on the fourth and pd rises on the fifth.
  task automatic fall_asleep(input string step);
    logic [63:0] closed;
    closed = sels;
    wake = 1'b0;
    repeat (2) begin
      @(negedge clk);
      expect_true(pd === 1'b0 && lo_run === 1'b1 && sels === closed && ready === 1'b1,
                  $sformatf("%s: changed before the synchroniser", step));
    end
    @(negedge clk);
    expect_true(pd === 1'b0 && lo_run === 1'b1 && sels === 64'h0 && ready === 1'b0,
                $sformatf("%s: crossbars not opened first", step));
    @(negedge clk);
    expect_true(pd === 1'b0 && lo_run === 1'b0 && sels === 64'h0,
                $sformatf("%s: lo_run not stopped second", step));
    @(negedge clk);
    expect_asleep($sformatf("%s: pd not raised third", step));
  endtask

  // A new code on one element opens its crossbar alone for exactly one cycle, on the
  // second edge, and closes it on the new code on the third.
  task automatic change_code(input int element, input logic [7:0] code, input string step);
    logic [63:0] held, wanted;
    held = sels;
    wanted = held;
    wanted[16*element +: 16] = one_hot(code);
    case (element)
      0: code0 = code;
      1: code1 = code;
      2: code2 = code;
      3: code3 = code;
    endcase
    @(negedge clk);
    expect_true(sels === held && ready === 1'b1, $sformatf("%s: changed before the code register", step));
    @(negedge clk);
    for (int other = 0; other < 4; other++)
      if (other == element)
        expect_true(sel_of(other) === 16'h0000,
                    $sformatf("%s: element %0d did not break", step, element));
      else
        expect_true(sel_of(other) === held[16*other +: 16],
                    $sformatf("%s: element %0d moved with element %0d", step, other, element));
    expect_true(ready === 1'b0 && lo_run === 1'b1 && pd === 1'b0,
                $sformatf("%s: ready high or LO stopped in the break", step));
    @(negedge clk);
    expect_true(sels === wanted && ready === 1'b1, $sformatf("%s: not closed on %h", step, code));
    @(negedge clk);
    expect_true(sels === wanted && ready === 1'b1, $sformatf("%s: did not stay closed", step));
  endtask

  // Reset is asserted between edges and clears the outputs at once. Released between
  // edges, it takes two edges to leave the synchroniser, so pd falls on the fifth edge.
  task automatic reset_after(input int edges, input string step);
    repeat (edges) @(negedge clk);
    #2 rst_n = 1'b0;
    #0.5 expect_asleep($sformatf("%s: outputs not cleared by reset", step));
    repeat (3) begin
      @(negedge clk);
      expect_asleep($sformatf("%s: not asleep in reset", step));
    end
    #2 rst_n = 1'b1;
  endtask

  // Baseband
  task automatic settled_vector(input int element, output real re, output real im, input string step);
    real last_re, last_im;
    int  steps;
    steps = 0;
    do begin
      last_re = bb_i[element];
      last_im = bb_q[element];
      @(negedge clk);
      steps++;
    end while (magnitude(bb_i[element] - last_re, bb_q[element] - last_im) >
               SETTLE_CHANGE * magnitude(bb_i[element], bb_q[element]) && steps < SETTLE_STEPS);
    re = bb_i[element];
    im = bb_q[element];
    expect_true(steps < SETTLE_STEPS, $sformatf("%s: element %0d baseband did not settle", step, element));
  endtask

  real reference_re [4];
  real reference_im [4];

  // Each element's own reference is the code with every group at rotation 0.
  // Icarus crashes on an array element as an output argument, so the vector goes through locals.
  task automatic measure_reference(input string step);
    real re, im;
    for (int element = 0; element < 4; element++) begin
      settled_vector(element, re, im, step);
      reference_re[element] = re;
      reference_im[element] = im;
      expect_true(magnitude(reference_re[element], reference_im[element]) > 1e-4,
                  $sformatf("%s: element %0d gives no baseband", step, element));
    end
  endtask

  task automatic check_phases(input logic [31:0] code_word, input string step);
    real re, im, ideal_re, ideal_im, phase_deg, ideal_deg, gain_db, ideal_db;
    for (int element = 0; element < 4; element++) begin
      settled_vector(element, re, im, step);
      code_vector(code_word[8*element +: 8], ideal_re, ideal_im);
      phase_deg = wrap_deg(180.0 / PI * ($atan2(im, re) - $atan2(reference_im[element], reference_re[element])));
      ideal_deg = 180.0 / PI * $atan2(ideal_im, ideal_re);
      gain_db   = 20.0 * $log10(magnitude(re, im) / magnitude(reference_re[element], reference_im[element]));
      ideal_db  = 20.0 * $log10(magnitude(ideal_re, ideal_im) / 15.0);
      $display("%s: element %0d code %h at %7.2f deg %6.2f dB, ideal %7.2f deg %6.2f dB", step, element,
               code_word[8*element +: 8], phase_deg, gain_db, ideal_deg, ideal_db);
      expect_true($abs(wrap_deg(phase_deg - ideal_deg)) <= PHASE_TOLERANCE_DEG,
                  $sformatf("%s: element %0d phase %0.2f deg, want %0.2f deg", step, element, phase_deg, ideal_deg));
      expect_true($abs(gain_db - ideal_db) <= GAIN_TOLERANCE_DB,
                  $sformatf("%s: element %0d gain %0.2f dB, want %0.2f dB", step, element, gain_db, ideal_db));
    end
  endtask

  task automatic check_silent(input real wait_ns, input string step);
    repeat (int'(wait_ns / 10.0)) @(negedge clk);
    for (int element = 0; element < 4; element++)
      expect_true(magnitude(bb_i[element], bb_q[element]) <=
                  SLEEP_RESIDUAL * magnitude(reference_re[element], reference_im[element]),
                  $sformatf("%s: element %0d baseband %g V asleep", step, element,
                            magnitude(bb_i[element], bb_q[element])));
  endtask

  // Four codes of distinct phases, each with its groups at different rotations
  localparam logic [31:0] CODES_A = 32'h72c61be4;
  localparam logic [31:0] CODES_B = 32'h394e8d27;

  initial begin
    rst_n = 1'b0;
    wake  = 1'b0;
    {code3, code2, code1, code0} = 32'h0;
    hold  = 5'd12;
    foreach (reference_re[element]) begin
      reference_re[element] = 1.0;
      reference_im[element] = 0.0;
    end
    #2 expect_asleep("in reset");
    repeat (3) @(negedge clk);
    #2 rst_n = 1'b1;
    settle_asleep(4, "after reset");
    for (int element = 0; element < 4; element++)
      expect_true(bb_i[element] == 0.0 && bb_q[element] == 0.0,
                  $sformatf("element %0d baseband before the first wake", element));

    // Wake
    wake_up(5'd12, 32'h0, 3, "wake");
    measure_reference("reference");

    // Code change, one element at a time and back
    for (int element = 0; element < 4; element++)
      change_code(element, 8'h1b, $sformatf("element %0d to 1b", element));
    for (int element = 3; element >= 0; element--)
      change_code(element, 8'h00, $sformatf("element %0d back to 00", element));

    // Sleep
    fall_asleep("sleep");
    settle_asleep(2, "asleep");
    check_silent(SLEEP_WAIT_NS, "asleep after the reference");

    // Hold count
    wake_up(5'd0, CODES_B, 3, "hold 0");
    fall_asleep("hold 0");
    settle_asleep(2, "hold 0 asleep");
    wake_up(5'd1, CODES_B, 3, "hold 1");
    fall_asleep("hold 1");
    settle_asleep(2, "hold 1 asleep");
    wake_up(5'd5, CODES_B, 3, "hold 5");
    fall_asleep("hold 5");
    settle_asleep(2, "hold 5 asleep");
    wake_up(5'd31, CODES_B, 3, "hold 31");
    fall_asleep("hold 31");
    settle_asleep(2, "hold 31 asleep");

    // Four elements on four codes
    wake_up(5'd12, CODES_A, 3, "four codes");
    check_phases(CODES_A, "four codes");
    change_code(2, 8'h8d, "element 2 to 8d");
    check_phases({code3, code2, code1, code0}, "element 2 changed");
    fall_asleep("four codes");
    check_silent(SLEEP_WAIT_NS, "asleep after four codes");

    // Reset in the middle of a sequence: before pd falls, during the hold count, while
    // closed and in a break of one element
    wake = 1'b1;
    reset_after(1, "reset before pd");
    wake_up(5'd8, CODES_B, 5, "after reset before pd");
    fall_asleep("after reset before pd");
    wake = 1'b1;
    reset_after(9, "reset during hold");
    wake_up(5'd8, CODES_B, 5, "after reset during hold");
    reset_after(4, "reset while closed");
    wake_up(5'd3, CODES_A, 5, "after reset while closed");
    code1 = 8'hff;
    repeat (2) @(negedge clk);
    expect_true(sel1 === 16'h0000 && sel0 !== 16'h0000, "element 1 not in its break before reset");
    reset_after(0, "reset in a break");
    wake_up(5'd3, {code3, code2, code1, code0}, 5, "after reset in a break");
    check_phases({code3, code2, code1, code0}, "after reset in a break");
    fall_asleep("after resets");
    settle_asleep(3, "after resets asleep");

    $display("%0d checks", checks);
    if (checks < 100)
      fail("fewer checks ran than the cases hold");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
