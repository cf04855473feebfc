// Self-checking testbench of the chip sequencer

`timescale 1ns / 1ps

module piquad_ctrl_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        wake;
  logic [31:0] codes;
  logic [4:0]  hold;
  logic        pd;
  logic        lo_run;
  logic [15:0] sel0, sel1, sel2, sel3;
  logic        ready;

  wire [7:0]  code0 = codes[7:0];
  wire [7:0]  code1 = codes[15:8];
  wire [7:0]  code2 = codes[23:16];
  wire [7:0]  code3 = codes[31:24];
  wire [63:0] sels  = {sel3, sel2, sel1, sel0};

  int failures = 0;
  int reported = 0;

  piquad_ctrl dut (.*);

  // Edges at 5, 15, 25 ns; stimulus is applied at falling edges unless a test needs otherwise.
  always #5 clk = ~clk;

  function automatic logic [15:0] one_hot(input logic [7:0] word);
    logic [15:0] result;
    result = 16'h0000;
    for (int group = 0; group < 4; group++)
      result[4*group + word[2*group +: 2]] = 1'b1;
    return result;
  endfunction

  function automatic logic [63:0] one_hot_all(input logic [31:0] words);
    for (int element = 0; element < 4; element++)
      one_hot_all[16*element +: 16] = one_hot(words[8*element +: 8]);
  endfunction

  task automatic fail(input string what);
    failures++;
    if (reported < 40) begin
      reported++;
      $display("FAIL at %0.3f ns: %s (pd=%b lo_run=%b sel=%h ready=%b)",
               $realtime, what, pd, lo_run, sels, ready);
    end
  endtask

  task automatic expect_outputs(input logic want_pd, input logic want_lo_run,
                                input logic [63:0] want_sel, input logic want_ready,
                                input string step);
    if ({pd, lo_run, sels, ready} !== {want_pd, want_lo_run, want_sel, want_ready})
      fail($sformatf("%s: want pd=%b lo_run=%b sel=%h ready=%b",
                     step, want_pd, want_lo_run, want_sel, want_ready));
  endtask

  task automatic expect_asleep(input string step);
    expect_outputs(1'b1, 1'b0, 64'h0, 1'b0, step);
  endtask

  // Reference model
  // It restates the sequence in terms of cycles since pd fell and shutdown steps taken,
  // and is compared with the controller at every falling edge.
  logic [1:0]  model_release;
  logic [1:0]  model_wake;
  logic [31:0] model_codes;
  int          model_up;
  int          model_down;
  bit          model_closed;
  logic        model_pd;
  logic        model_lo_run;
  logic [63:0] model_sel;
  logic        model_ready;
  bit          model_armed = 1'b0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_release = 2'b00;
      model_wake    = 2'b00;
      model_codes   = 32'h0;
      model_up      = -1;
      model_down    = 0;
      model_closed  = 1'b0;
      model_pd      = 1'b1;
      model_lo_run  = 1'b0;
      model_sel     = 64'h0;
      model_ready   = 1'b0;
      model_armed   = 1'b1;
    end else if (!model_release[1]) begin
      model_release = {model_release[0], 1'b1};
    end else begin
      if (model_down == 1) begin
        model_lo_run = 1'b0;
        model_down   = 2;
      end else if (model_down == 2) begin
        model_pd     = 1'b1;
        model_down   = 0;
        model_up     = -1;
        model_closed = 1'b0;
      end else if (model_up < 0) begin
        if (model_wake[1]) begin
          model_pd = 1'b0;
          model_up = 0;
        end
      end else if (!model_wake[1]) begin
        model_sel   = 64'h0;
        model_ready = 1'b0;
        model_down  = 1;
      end else if (!model_closed) begin
        model_up++;
        if (model_up >= 4)
          model_lo_run = 1'b1;
        if (model_up >= 4 + hold) begin
          model_sel    = one_hot_all(model_codes);
          model_ready  = 1'b1;
          model_closed = 1'b1;
        end
      end else begin
        model_ready = 1'b1;
        for (int element = 0; element < 4; element++) begin
          if (model_sel[16*element +: 16] == 16'h0000)
            model_sel[16*element +: 16] = one_hot(model_codes[8*element +: 8]);
          else if (model_sel[16*element +: 16] != one_hot(model_codes[8*element +: 8]))
            model_sel[16*element +: 16] = 16'h0000;
          if (model_sel[16*element +: 16] == 16'h0000)
            model_ready = 1'b0;
        end
      end
      model_wake  = {model_wake[0], wake};
      model_codes = codes;
    end
  end

  always @(negedge clk)
    if (model_armed &&
        {pd, lo_run, sels, ready} !== {model_pd, model_lo_run, model_sel, model_ready})
      fail($sformatf("model wants pd=%b lo_run=%b sel=%h ready=%b",
                     model_pd, model_lo_run, model_sel, model_ready));

  // Properties at every falling edge
  // A reset between two samples may drop everything at once, so the order checks skip it.
  logic [63:0] last_sel;
  logic        last_pd;
  logic        last_lo_run;
  int          pd_low_cycles;
  bit          reset_seen;

  always @(negedge rst_n) reset_seen = 1'b1;

  function automatic int closed_count(input logic [63:0] word);
    closed_count = 0;
    for (int element = 0; element < 4; element++)
      if (word[16*element +: 16] != 16'h0000)
        closed_count++;
  endfunction

  always @(negedge clk)
    if (model_armed) begin
      if ((^{pd, lo_run, sels, ready}) === 1'bx)
        fail("unknown output");
      for (int element = 0; element < 4; element++)
        if (sels[16*element +: 16] != 16'h0000)
          for (int group = 0; group < 4; group++)
            if (sels[16*element + 4*group +: 4] != 4'b0001 && sels[16*element + 4*group +: 4] != 4'b0010 &&
                sels[16*element + 4*group +: 4] != 4'b0100 && sels[16*element + 4*group +: 4] != 4'b1000)
              fail($sformatf("element %0d group %0d not one-hot", element, group));
      if (ready != (closed_count(sels) == 4))
        fail("ready differs from four closed crossbars");
      if (sels != 64'h0 && !(lo_run && !pd))
        fail("crossbar closed without lo_run and the LNAs");
      if (lo_run && pd)
        fail("lo_run high in power-down");
      if (!reset_seen) begin
        for (int element = 0; element < 4; element++)
          if (last_sel[16*element +: 16] != 16'h0000 && sels[16*element +: 16] != 16'h0000 &&
              sels[16*element +: 16] != last_sel[16*element +: 16])
            fail($sformatf("make before break on element %0d", element));
        if (last_sel == 64'h0 && sels != 64'h0 && closed_count(sels) != 4)
          fail("the elements closed apart after the hold count");
        if (last_lo_run && !lo_run && last_sel != 64'h0)
          fail("lo_run fell before the crossbars opened");
        if (!last_pd && pd && last_lo_run)
          fail("pd rose before lo_run fell");
        if (!last_lo_run && lo_run && pd_low_cycles != 4)
          fail($sformatf("lo_run rose %0d cycles after pd fell", pd_low_cycles));
      end
      pd_low_cycles = pd ? 0 : pd_low_cycles + 1;
      last_sel      = sels;
      last_pd       = pd;
      last_lo_run   = lo_run;
      reset_seen    = 1'b0;
    end

  // Directed sequences
  // Each starts just after a falling edge. Wake set there is sampled by the next rising edge
  // (edge 1), reaches the sequence at edge 3, where pd falls, so lo_run rises at edge 7 and the
  // crossbars close at edge 7 + hold.
  function automatic logic [66:0] waking(input int edge_index, input int cycles,
                                         input logic [63:0] closed);
    logic up, closing;
    up      = edge_index >= 3;
    closing = edge_index >= 7 + cycles;
    return {!up, edge_index >= 7, closing ? closed : 64'h0, closing};
  endfunction

  task automatic check_word(input logic [66:0] want, input string step);
    expect_outputs(want[66], want[65], want[64:1], want[0], step);
  endtask

  task automatic wake_up(input logic [4:0] cycles, input logic [31:0] words, input string name);
    hold  = cycles;
    codes = words;
    wake  = 1'b1;
    for (int k = 1; k <= 7 + cycles + 3; k++) begin
      @(negedge clk);
      check_word(waking(k, cycles, one_hot_all(words)), $sformatf("%s, edge %0d", name, k));
    end
  endtask

  // Wake falls at edge 3, the crossbars open at edge 3, lo_run falls at 4, pd rises at 5.
  task automatic fall_asleep(input logic [63:0] closed, input string name);
    wake = 1'b0;
    for (int k = 1; k <= 7; k++) begin
      @(negedge clk);
      expect_outputs(k >= 5, k < 4, k < 3 ? closed : 64'h0, k < 3,
                     $sformatf("%s, edge %0d after wake fell", name, k));
    end
  endtask

  // The registers take the codes at edge 1. Each element whose code changed is open for edge 2
  // and closes on its new code at edge 3, while the others stay closed throughout.
  task automatic change_codes(input logic [31:0] from, input logic [31:0] to, input string name);
    logic [63:0] during;
    logic        any;
    during = one_hot_all(to);
    any    = 1'b0;
    for (int element = 0; element < 4; element++)
      if (from[8*element +: 8] != to[8*element +: 8]) begin
        during[16*element +: 16] = 16'h0000;
        any = 1'b1;
      end
    codes = to;
    for (int k = 1; k <= 4; k++) begin
      @(negedge clk);
      expect_outputs(1'b0, 1'b1, k == 1 ? one_hot_all(from) : k == 2 ? during : one_hot_all(to),
                     k != 2 || !any, $sformatf("%s, edge %0d after the new code", name, k));
    end
  endtask

  function automatic logic [31:0] with_code(input logic [31:0] words, input int element,
                                            input logic [7:0] word);
    with_code = words;
    with_code[8*element +: 8] = word;
  endfunction

  // Wake held for the first edges only. The sequence sees it fall at edge edges + 3.
  task automatic wake_and_drop(input logic [4:0] cycles, input logic [31:0] words, input int edges,
                               input string name);
    logic [66:0] last;
    hold  = cycles;
    codes = words;
    wake  = 1'b1;
    for (int k = 1; k <= edges + 8; k++) begin
      @(negedge clk);
      if (k == edges)
        wake = 1'b0;
      if (k <= edges + 2) begin
        last = waking(k, cycles, one_hot_all(words));
        check_word(last, $sformatf("%s, edge %0d", name, k));
      end else if (k == edges + 3) begin
        expect_outputs(1'b0, last[65], 64'h0, 1'b0, $sformatf("%s, opening", name));
      end else if (k == edges + 4) begin
        expect_outputs(1'b0, 1'b0, 64'h0, 1'b0, $sformatf("%s, LO stopped", name));
      end else begin
        expect_asleep($sformatf("%s, edge %0d", name, k));
      end
    end
  endtask

  // Wake falls and returns after back edges. The shutdown runs to pd at edge 5, and the
  // sequence sees wake again at edge back + 3, or at edge 6 if that is earlier.
  task automatic wake_returns(input int back, input logic [4:0] cycles,
                              input logic [31:0] words, input string name);
    logic [63:0] closed;
    int restart;
    closed  = one_hot_all(words);
    restart = back + 3 > 6 ? back + 3 : 6;
    hold    = cycles;
    wake    = 1'b0;
    for (int k = 1; k <= restart + 4 + cycles + 2; k++) begin
      @(negedge clk);
      if (k == back)
        wake = 1'b1;
      if (k < 5)
        expect_outputs(1'b0, k < 4, k < 3 ? closed : 64'h0, k < 3,
                       $sformatf("%s, edge %0d of the shutdown", name, k));
      else if (k < restart)
        expect_asleep($sformatf("%s, edge %0d asleep", name, k));
      else
        check_word(waking(k - restart + 3, cycles, closed),
                   $sformatf("%s, edge %0d of the new wake-up", name, k));
    end
  endtask

  // Reset at 2 ns after the falling edge that follows edge at_edge of a wake-up. The outputs
  // must drop at once, stay asleep for held edges and, after release, follow a new wake-up that
  // starts two edges late because of the reset synchroniser.
  task automatic reset_during(input int at_edge, input int held, input logic [4:0] cycles,
                              input logic [31:0] words, input string name);
    hold  = cycles;
    codes = words;
    wake  = 1'b1;
    for (int k = 1; k <= at_edge; k++) begin
      @(negedge clk);
      check_word(waking(k, cycles, one_hot_all(words)), $sformatf("%s, edge %0d", name, k));
    end
    #2 rst_n = 1'b0;
    #0.001 expect_asleep($sformatf("%s, at reset", name));
    for (int k = 1; k <= held; k++) begin
      @(negedge clk);
      codes = ~codes;
      expect_asleep($sformatf("%s, edge %0d in reset", name, k));
    end
    codes = words;
    #2 rst_n = 1'b1;
    for (int k = 1; k <= 2 + 7 + cycles + 2; k++) begin
      @(negedge clk);
      check_word(waking(k - 2, cycles, one_hot_all(words)),
                 $sformatf("%s, edge %0d after release", name, k));
    end
  endtask

  task automatic settle_asleep(input int edges, input string name);
    for (int k = 1; k <= edges; k++) begin
      @(negedge clk);
      expect_asleep($sformatf("%s, edge %0d", name, k));
    end
  endtask

  // Random stimulus
  int seed = 12345;
  int closes = 0;
  int breaks = 0;
  int joint_breaks = 0;
  int element_breaks [4] = '{0, 0, 0, 0};
  int shutdowns = 0;
  int resets = 0;
  int glitches = 0;

  function automatic int draw(input int range);
    int value;
    value = $random(seed);
    if (value < 0)
      value = -value;
    return value % range;
  endfunction

  task automatic random_run(input int cycles);
    logic [63:0] previous_sel;
    logic        previous_lo_run;
    int          roll;
    int          first;
    int          width;
    int          opened;
    previous_sel    = sels;
    previous_lo_run = lo_run;
    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      if (previous_sel == 64'h0 && sels != 64'h0) closes++;
      if (lo_run && !pd && sels != 64'h0) begin
        opened = 0;
        for (int element = 0; element < 4; element++)
          if (previous_sel[16*element +: 16] != 16'h0000 && sels[16*element +: 16] == 16'h0000) begin
            element_breaks[element]++;
            opened++;
          end
        if (opened > 0) breaks++;
        if (opened > 1) joint_breaks++;
      end
      if (previous_lo_run && !lo_run) shutdowns++;
      previous_sel    = sels;
      previous_lo_run = lo_run;

      roll = draw(1000);
      if (roll < (wake ? 15 : 40)) begin
        wake = ~wake;
      end else if (roll < 50) begin
        codes[8*draw(4) +: 8] = draw(256);
      end else if (roll < 60) begin
        first = draw(4);
        codes[8*first +: 8] = draw(256);
        codes[8*((first + 1 + draw(3)) % 4) +: 8] = draw(256);
      end else if (roll < 63) begin
        for (int element = 0; element < 4; element++)
          codes[8*element +: 8] = draw(256);
      end else if (roll < 70) begin
        case (draw(5))
          0: hold = 5'd0;
          1: hold = 5'd1;
          2: hold = 5'd12;
          3: hold = 5'd31;
          default: hold = draw(32);
        endcase
      end else if (roll < 80) begin
        // Pulses of 0.5 to 7 ns, some across a rising edge, which is 5 ns away.
        glitches++;
        first = 1 + draw(8);
        width = 1 + draw(14 - first);
        if (first == 10 || first + width == 10)
          width = width + 1;
        #(0.5 * first) wake = ~wake;
        #(0.5 * width) wake = ~wake;
      end else if (roll < 83) begin
        resets++;
        #(0.5 + draw(8) * 0.5) rst_n = 1'b0;
        repeat (draw(3)) @(negedge clk);
        #(1.25 + draw(3)) rst_n = 1'b1;
      end
    end
  endtask

  localparam logic [31:0] CODES_A = {8'h1b, 8'he4, 8'h72, 8'h00};
  localparam logic [31:0] CODES_B = {8'h27, 8'hc6, 8'h39, 8'h4e};

  initial begin
    rst_n = 1'b1;
    wake  = 1'b0;
    codes = 32'h0;
    hold  = 5'd12;

    // Reset and idle
    #1 rst_n = 1'b0;
    #0.001 expect_asleep("at reset");
    settle_asleep(3, "reset held");
    #2 rst_n = 1'b1;
    settle_asleep(4, "after release");

    // Wake-up at the default hold, then a code change on each element alone
    wake_up(5'd12, CODES_A, "hold 12");
    change_codes(CODES_A, with_code(CODES_A, 0, 8'he4), "element 0 alone");
    change_codes(with_code(CODES_A, 0, 8'he4), CODES_A, "element 0 back");
    change_codes(CODES_A, with_code(CODES_A, 1, 8'h73), "element 1 alone, one group");
    change_codes(with_code(CODES_A, 1, 8'h73), CODES_A, "element 1 back");
    change_codes(CODES_A, with_code(CODES_A, 2, 8'hff), "element 2 alone");
    change_codes(with_code(CODES_A, 2, 8'hff), CODES_A, "element 2 back");
    change_codes(CODES_A, with_code(CODES_A, 3, 8'h55), "element 3 alone");
    change_codes(with_code(CODES_A, 3, 8'h55), CODES_A, "element 3 back");

    // Two elements at once, then all four
    change_codes(CODES_A, with_code(with_code(CODES_A, 1, 8'h00), 3, 8'haa), "elements 1 and 3");
    change_codes(with_code(with_code(CODES_A, 1, 8'h00), 3, 8'haa), CODES_A, "elements 1 and 3 back");
    change_codes(CODES_A, with_code(with_code(CODES_A, 0, 8'h80), 2, 8'h08), "elements 0 and 2");
    change_codes(with_code(with_code(CODES_A, 0, 8'h80), 2, 8'h08), CODES_B, "every element");
    fall_asleep(one_hot_all(CODES_B), "hold 12");
    settle_asleep(3, "hold 12 asleep");

    // Hold counts at both ends and just above zero
    wake_up(5'd0, 32'h0, "hold 0");
    change_codes(32'h0, 32'hffffffff, "hold 0");
    fall_asleep(one_hot_all(32'hffffffff), "hold 0");
    settle_asleep(2, "hold 0 asleep");

    wake_up(5'd1, 32'h55aa55aa, "hold 1");
    fall_asleep(one_hot_all(32'h55aa55aa), "hold 1");
    settle_asleep(2, "hold 1 asleep");

    wake_up(5'd31, CODES_B, "hold 31");
    change_codes(CODES_B, with_code(CODES_B, 2, 8'h1b), "hold 31");
    fall_asleep(one_hot_all(with_code(CODES_B, 2, 8'h1b)), "hold 31");
    settle_asleep(2, "hold 31 asleep");

    // Codes rewritten with their own values cause no break
    wake_up(5'd2, 32'h3c3c3c3c, "same code");
    for (int k = 1; k <= 4; k++) begin
      codes = 32'h3c3c3c3c;
      @(negedge clk);
      expect_outputs(1'b0, 1'b1, one_hot_all(32'h3c3c3c3c), 1'b1, $sformatf("same code, edge %0d", k));
    end

    // Element 1 gets new codes on two successive cycles and closes once, on the later one,
    // while element 2 changes on the second cycle alone.
    codes = with_code(32'h3c3c3c3c, 1, 8'h01);
    @(negedge clk);
    expect_outputs(1'b0, 1'b1, one_hot_all(32'h3c3c3c3c), 1'b1, "two codes, edge 1");
    codes = with_code(with_code(32'h3c3c3c3c, 1, 8'h02), 2, 8'h02);
    @(negedge clk);
    expect_outputs(1'b0, 1'b1, {one_hot(8'h3c), one_hot(8'h3c), 16'h0000, one_hot(8'h3c)}, 1'b0,
                   "two codes, edge 2");
    @(negedge clk);
    expect_outputs(1'b0, 1'b1, {one_hot(8'h3c), 16'h0000, one_hot(8'h02), one_hot(8'h3c)}, 1'b0,
                   "two codes, edge 3");
    @(negedge clk);
    expect_outputs(1'b0, 1'b1, one_hot_all(codes), 1'b1, "two codes, edge 4");

    // A code that returns after one cycle still opens its crossbar for one cycle
    codes = with_code(codes, 3, 8'h80);
    @(negedge clk);
    codes = with_code(codes, 3, 8'h3c);
    @(negedge clk);
    expect_outputs(1'b0, 1'b1, {16'h0000, one_hot_all(codes) & 48'hffffffffffff}, 1'b0, "code back, edge 2");
    @(negedge clk);
    expect_outputs(1'b0, 1'b1, one_hot_all(codes), 1'b1, "code back, edge 3");
    fall_asleep(one_hot_all(codes), "after code changes");
    settle_asleep(2, "after code changes asleep");

    // Wake falling before lo_run, between lo_run and the crossbars, during the hold count and
    // just after the crossbars closed
    wake_and_drop(5'd12, CODES_B, 2, "drop before lo_run");
    settle_asleep(2, "drop before lo_run asleep");
    wake_and_drop(5'd12, CODES_B, 5, "drop with lo_run");
    settle_asleep(2, "drop with lo_run asleep");
    wake_and_drop(5'd12, CODES_B, 10, "drop during hold");
    settle_asleep(2, "drop during hold asleep");
    wake_and_drop(5'd12, CODES_B, 15, "drop at the end of hold");
    settle_asleep(2, "drop at the end of hold asleep");
    wake_and_drop(5'd0, CODES_B, 6, "drop at closing");
    settle_asleep(2, "drop at closing asleep");

    // Wake glitches
    // A pulse between two rising edges is never sampled.
    #1 wake = 1'b1;
    #3 wake = 1'b0;
    settle_asleep(6, "glitch between edges");
    // A pulse across one rising edge runs a complete, ordered wake and sleep with the
    // crossbars open, pd low for three cycles.
    #3 wake = 1'b1;
    #4 wake = 1'b0;
    for (int k = 1; k <= 8; k++) begin
      @(negedge clk);
      expect_outputs(!(k >= 3 && k <= 5), 1'b0, 64'h0, 1'b0,
                     $sformatf("glitch across an edge, edge %0d", k));
    end
    // The same for a drop of wake while awake.
    wake_up(5'd3, 32'h99999999, "before a low glitch");
    #1 wake = 1'b0;
    #3 wake = 1'b1;
    for (int k = 1; k <= 4; k++) begin
      @(negedge clk);
      expect_outputs(1'b0, 1'b1, one_hot_all(32'h99999999), 1'b1,
                     $sformatf("low glitch between edges, edge %0d", k));
    end
    #3 wake = 1'b0;
    #4 wake = 1'b1;
    for (int k = 1; k <= 7 + 4 + 3 + 2; k++) begin
      @(negedge clk);
      if (k < 3)
        expect_outputs(1'b0, 1'b1, one_hot_all(32'h99999999), 1'b1,
                       $sformatf("low glitch across an edge, edge %0d", k));
      else if (k == 3)
        expect_outputs(1'b0, 1'b1, 64'h0, 1'b0, "low glitch across an edge, opening");
      else if (k == 4)
        expect_outputs(1'b0, 1'b0, 64'h0, 1'b0, "low glitch across an edge, LO stopped");
      else if (k == 5)
        expect_asleep("low glitch across an edge, asleep");
      else
        check_word(waking(k - 3, 5'd3, one_hot_all(32'h99999999)),
                   $sformatf("low glitch across an edge, edge %0d", k));
    end
    fall_asleep(one_hot_all(32'h99999999), "after glitches");
    settle_asleep(2, "after glitches asleep");

    // Wake returning during the shutdown
    for (int back = 1; back <= 5; back++) begin
      wake_up(5'd4, 32'h6c6c6c6c, $sformatf("before return %0d", back));
      wake_returns(back, 5'd4, 32'h6c6c6c6c, $sformatf("return after %0d", back));
      fall_asleep(one_hot_all(32'h6c6c6c6c), $sformatf("after return %0d", back));
      settle_asleep(2, "after return asleep");
    end

    // Reset in the middle of a sequence
    reset_during(2, 2, 5'd12, CODES_A, "reset before pd");
    fall_asleep(one_hot_all(CODES_A), "after reset before pd");
    reset_during(5, 1, 5'd12, CODES_A, "reset before lo_run");
    fall_asleep(one_hot_all(CODES_A), "after reset before lo_run");
    reset_during(12, 3, 5'd12, CODES_A, "reset during hold");
    fall_asleep(one_hot_all(CODES_A), "after reset during hold");
    reset_during(25, 2, 5'd12, CODES_A, "reset while closed");
    fall_asleep(one_hot_all(CODES_A), "after reset while closed");
    reset_during(10, 0, 5'd0, CODES_B, "short reset while closed");
    fall_asleep(one_hot_all(CODES_B), "after short reset");

    // Reset during a break of one element
    wake_up(5'd2, CODES_B, "before reset in a break");
    codes = with_code(CODES_B, 2, 8'h00);
    repeat (2) @(negedge clk);
    expect_outputs(1'b0, 1'b1, {one_hot(8'h27), 16'h0000, one_hot(8'h39), one_hot(8'h4e)}, 1'b0,
                   "break before reset");
    #2 rst_n = 1'b0;
    #0.001 expect_asleep("reset during a break");
    wake = 1'b0;
    @(negedge clk);
    #2 rst_n = 1'b1;
    settle_asleep(4, "after reset during a break");

    // Reset during the shutdown
    wake_up(5'd2, CODES_A, "before reset in shutdown");
    wake = 1'b0;
    repeat (3) @(negedge clk);
    expect_outputs(1'b0, 1'b1, 64'h0, 1'b0, "opened before reset");
    #2 rst_n = 1'b0;
    #0.001 expect_asleep("reset during the shutdown");
    @(negedge clk);
    #2 rst_n = 1'b1;
    settle_asleep(4, "after reset during the shutdown");

    // Random stimulus against the model
    random_run(40000);
    $display("random run: %0d closings, %0d breaks (%0d of two or more elements; %0d %0d %0d %0d by element), %0d shutdowns, %0d resets, %0d wake glitches",
             closes, breaks, joint_breaks, element_breaks[0], element_breaks[1], element_breaks[2],
             element_breaks[3], shutdowns, resets, glitches);
    if (closes < 50 || breaks < 50 || joint_breaks < 10 || shutdowns < 50 || resets < 20 ||
        glitches < 50)
      fail("random stimulus left a step unexercised");
    for (int element = 0; element < 4; element++)
      if (element_breaks[element] < 20)
        fail($sformatf("random stimulus left the break of element %0d unexercised", element));

    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "sequencer testbench failed");
    $finish;
  end

endmodule
