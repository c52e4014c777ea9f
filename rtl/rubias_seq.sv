// ============================================================================
// rubias_seq.sv - restore sequencer of the recording channel
// ============================================================================
`timescale 1ns / 1ps

module rubias_seq #(
  parameter int N_HOLD         = 2,
  parameter int N_TRACK        = 100,
  parameter int N_QUALIFY      = 32,
  parameter int N_QUALIFY_LONG = 256
) (
  input  logic clk,
  input  logic rstn,
  input  logic over,
  output logic hold,
  output logic track,
  output logic run
);

  // ---------------------------------------------------------------- states
  // The code is {hold, track, active}, so hold and track are flip-flops and
  // run never glitches: every transition changes active alone, or keeps it.
  localparam logic [2:0] HOLD    = 3'b101;
  localparam logic [2:0] TRACK   = 3'b011;
  localparam logic [2:0] QUALIFY = 3'b001;
  localparam logic [2:0] IDLE    = 3'b000;

  localparam int COUNT_TOP = (N_TRACK > N_QUALIFY_LONG) ? N_TRACK : N_QUALIFY_LONG;
  localparam int WIDTH     = $clog2(COUNT_TOP);

  logic [2:0]       state;
  logic [2:0]       state_next;
  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] count_next;
  logic [1:0]       repeats;
  logic [1:0]       repeats_next;
  logic [WIDTH-1:0] qualify_last;

  // Simulation only. An ngspice operating point must see IDLE with the
  // oscillator stopped, and a transient that starts with rstn already low
  // brings no falling edge and, with run low, no clock either, so the level
  // of rstn is sampled once, 1 ns in. Synthesis leaves this out.
`ifndef SYNTHESIS
  initial begin
    state   = IDLE;
    count   = '0;
    repeats = '0;
    #1;
    if (rstn === 1'b0) begin
      state   = HOLD;
      count   = '0;
      repeats = '0;
    end
  end
`endif

  // ---------------------------------------------------------------- next state
  assign qualify_last = (repeats == 2'd3) ? WIDTH'(N_QUALIFY_LONG - 1)
                                          : WIDTH'(N_QUALIFY - 1);

  always_comb begin
    state_next   = state;
    count_next   = count + 1'b1;
    repeats_next = repeats;

    case (state)
      HOLD:
        if (count == WIDTH'(N_HOLD - 1)) begin
          state_next = TRACK;
          count_next = '0;
        end

      // An over seen at the last edge of TRACK still wins, since the
      // restore has not held the output.
      TRACK:
        if (over) begin
          state_next = QUALIFY;
          count_next = WIDTH'(1);
        end else if (count == WIDTH'(N_TRACK - 1)) begin
          state_next   = IDLE;
          count_next   = '0;
          repeats_next = '0;
        end

      QUALIFY:
        if (!over) begin
          state_next = IDLE;
          count_next = '0;
        end else if (count == qualify_last) begin
          state_next = HOLD;
          count_next = '0;
          if (repeats != 2'd3)
            repeats_next = repeats + 1'b1;
        end

      default:
        if (over) begin
          state_next = QUALIFY;
          count_next = WIDTH'(1);
        end else begin
          state_next = IDLE;
          count_next = '0;
        end
    endcase
  end

  // ---------------------------------------------------------------- registers
  always @(posedge clk or negedge rstn)
    if (!rstn) begin
      state   <= HOLD;
      count   <= '0;
      repeats <= '0;
    end else begin
      state   <= state_next;
      count   <= count_next;
      repeats <= repeats_next;
    end

  // ---------------------------------------------------------------- outputs
  assign hold  = state[2];
  assign track = state[1];
  assign run   = state[0] | over;

endmodule
