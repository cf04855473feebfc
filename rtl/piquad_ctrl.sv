// Wake-up sequencer of a Piquad chip, shared by its four receive elements, on the 100 MHz control clock.
// When the synchronised wake rises, pd falls, lo_run rises four cycles later and every crossbar closes on
// its own code after hold more cycles, and a falling wake opens the crossbars, stops lo_run and raises pd on
// three successive cycles. Each element keeps its own code register and break-before-make update, so a new
// code opens that element's crossbar alone for one cycle. ready is high while all four crossbars are closed
// on their codes, so it falls for one cycle at a code change on any element.

`timescale 1ns / 1ps

module piquad_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        wake,
  input  logic [7:0]  code0,
  input  logic [7:0]  code1,
  input  logic [7:0]  code2,
  input  logic [7:0]  code3,
  input  logic [4:0]  hold,
  output logic        pd,
  output logic        lo_run,
  output logic [15:0] sel0,
  output logic [15:0] sel1,
  output logic [15:0] sel2,
  output logic [15:0] sel3,
  output logic        ready
);

  localparam int         ELEMENTS     = 4;
  localparam logic [5:0] LO_RUN_DELAY = 6'd4;

  typedef enum logic [2:0] {
    SLEEP,
    START,
    CLOSED,
    OPENED,
    HALTED
  } state_t;

  state_t                      state, state_next;
  logic [1:0]                  reset_sync;
  logic                        reset_n;
  logic [1:0]                  wake_sync;
  logic                        awake;
  logic [8*ELEMENTS-1:0]       code_in, code_reg;
  logic [16*ELEMENTS-1:0]      decoded, sel, sel_next;
  logic [5:0]                  timer, timer_next, elapsed;
  logic                        pd_next, lo_run_next, ready_next;

  assign code_in = {code3, code2, code1, code0};
  assign {sel3, sel2, sel1, sel0} = sel;

  // Reset release
  // rst_n clears everything at once but is released on a clock edge, so that no flip-flop
  // leaves reset in its recovery window.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // Wake synchroniser
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) wake_sync <= 2'b00;
    else          wake_sync <= {wake_sync[0], wake};

  assign awake = wake_sync[1];

  // Code registers and one-hot decode
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) code_reg <= '0;
    else          code_reg <= code_in;

  always_comb
    for (int element = 0; element < ELEMENTS; element++)
      for (int group = 0; group < 4; group++)
        for (int rotation = 0; rotation < 4; rotation++)
          decoded[16*element + 4*group + rotation] = (code_reg[8*element + 2*group +: 2] == rotation);

  // Shared sequence
  // Inside CLOSED each element runs its own break-before-make. A decode is never all zero, so an
  // open crossbar there is an element in its break cycle, which closes on the next edge.
  always_comb begin
    state_next  = state;
    timer_next  = timer;
    pd_next     = pd;
    lo_run_next = lo_run;
    sel_next    = sel;
    elapsed     = timer + 6'd1;

    case (state)
      SLEEP:
        if (awake) begin
          state_next = START;
          pd_next    = 1'b0;
          timer_next = 6'd0;
        end

      START:
        if (!awake) begin
          state_next = OPENED;
        end else begin
          timer_next = elapsed;
          if (elapsed >= LO_RUN_DELAY)
            lo_run_next = 1'b1;
          if (elapsed >= LO_RUN_DELAY + {1'b0, hold}) begin
            state_next = CLOSED;
            sel_next   = decoded;
          end
        end

      CLOSED:
        if (!awake) begin
          state_next = OPENED;
          sel_next   = '0;
        end else begin
          for (int element = 0; element < ELEMENTS; element++)
            if (sel[16*element +: 16] == 16'h0000)
              sel_next[16*element +: 16] = decoded[16*element +: 16];
            else if (sel[16*element +: 16] != decoded[16*element +: 16])
              sel_next[16*element +: 16] = 16'h0000;
        end

      OPENED: begin
        state_next  = HALTED;
        lo_run_next = 1'b0;
      end

      HALTED: begin
        state_next = SLEEP;
        pd_next    = 1'b1;
      end

      // The three unused encodings shut down in order like a falling wake.
      default: begin
        state_next = OPENED;
        sel_next   = '0;
      end
    endcase

    ready_next = 1'b1;
    for (int element = 0; element < ELEMENTS; element++)
      if (sel_next[16*element +: 16] == 16'h0000)
        ready_next = 1'b0;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state  <= SLEEP;
      timer  <= 6'd0;
      pd     <= 1'b1;
      lo_run <= 1'b0;
      sel    <= '0;
      ready  <= 1'b0;
    end else begin
      state  <= state_next;
      timer  <= timer_next;
      pd     <= pd_next;
      lo_run <= lo_run_next;
      sel    <= sel_next;
      ready  <= ready_next;
    end

endmodule
