// Reset test of the chip sequencer, failing on any unknown output after reset

`timescale 1ns / 1ps

module piquad_ctrl_reset_tb;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        wake;
  logic [7:0]  code0, code1, code2, code3;
  logic [4:0]  hold;
  logic        pd;
  logic        lo_run;
  logic [15:0] sel0, sel1, sel2, sel3;
  logic        ready;

  localparam int WIDTH = 67;

  logic [WIDTH-1:0] unknown_seen = '0;
  bit          armed = 1'b0;
  int          samples = 0;
  int          unknown_before = 0;
  int          unknown_outputs = 0;
  int          seed = 4242;

  piquad_ctrl dut (.*);

  always #5 clk = ~clk;

  function automatic logic [WIDTH-1:0] outputs();
    return {pd, lo_run, sel3, sel2, sel1, sel0, ready};
  endfunction

  function automatic int unknown_bits(input logic [WIDTH-1:0] word);
    int count;
    count = 0;
    for (int i = 0; i < WIDTH; i++)
      if (word[i] === 1'bx || word[i] === 1'bz)
        count++;
    return count;
  endfunction

  task automatic sample();
    logic [WIDTH-1:0] word;
    word = outputs();
    for (int i = 0; i < WIDTH; i++)
      if (word[i] === 1'bx || word[i] === 1'bz)
        unknown_seen[i] = 1'b1;
    samples++;
  endtask

  // Sampling
  // Every 0.25 ns, off the clock edges, and at every output change.
  initial begin
    #0.125;
    forever begin
      if (armed)
        sample();
      #0.25;
    end
  end

  always @(pd or lo_run or sel0 or sel1 or sel2 or sel3 or ready)
    if (armed)
      #0 sample();

  function automatic int draw(input int range);
    int value;
    value = $random(seed);
    if (value < 0)
      value = -value;
    return value % range;
  endfunction

  initial begin
    // Every input unknown, and reset asserted with the clock running
    rst_n = 1'b1;
    wake  = 1'bx;
    {code3, code2, code1, code0} = 32'hxxxxxxxx;
    hold  = 5'hxx;
    #2 unknown_before = unknown_bits(outputs());
    rst_n = 1'b0;
    #0.001 armed = 1'b1;
    repeat (5) @(negedge clk);

    // Known inputs, then release between edges
    wake = 1'b0;
    {code3, code2, code1, code0} = 32'h1be47200;
    hold = 5'd12;
    #2 rst_n = 1'b1;
    repeat (4) @(negedge clk);

    // One whole sequence
    wake = 1'b1;
    repeat (25) @(negedge clk);
    code2 = 8'h0f;
    repeat (4) @(negedge clk);
    wake = 1'b0;
    repeat (8) @(negedge clk);

    // Reset during a wake-up with unknown inputs while it is held
    wake = 1'b1;
    hold = 5'd0;
    repeat (9) @(negedge clk);
    #3 rst_n = 1'b0;
    wake = 1'bx;
    {code3, code2, code1, code0} = 32'hxxxxxxxx;
    hold = 5'hxx;
    repeat (3) @(negedge clk);
    wake = 1'b1;
    {code3, code2, code1, code0} = 32'h72c6394e;
    hold = 5'd31;
    #1 rst_n = 1'b1;
    repeat (45) @(negedge clk);

    // Random inputs and resets
    for (int n = 0; n < 5000; n++) begin
      @(negedge clk);
      case (draw(40))
        0, 1:    wake = ~wake;
        2:       code0 = draw(256);
        3: begin
          code1 = draw(256);
          code2 = draw(256);
          code3 = draw(256);
        end
        4:       hold = draw(32);
        5: begin
          #(1.5 + draw(3)) rst_n = 1'b0;
          @(negedge clk);
          #2.25 rst_n = 1'b1;
        end
        default: ;
      endcase
    end

    $display("%0d output bits were unknown before reset", unknown_before);
    if (samples == 0)
      $fatal(1, "no output sample was taken");
    for (int i = 0; i < WIDTH; i++)
      if (unknown_seen[i]) begin
        unknown_outputs++;
        if (i == WIDTH - 1)      $display("unknown after reset: pd");
        else if (i == WIDTH - 2) $display("unknown after reset: lo_run");
        else if (i == 0)         $display("unknown after reset: ready");
        else                     $display("unknown after reset: sel%0d[%0d]", (i - 1) / 16, (i - 1) % 16);
      end
    $display("unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0)
      $fatal(1, "sequencer reset test failed");
    $finish;
  end

endmodule
