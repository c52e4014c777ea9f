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
  // The code is {hold, track, active}, so hold and track are flip-flops.
  // On every transition either state bits only rise, or only fall, or a
  // bit that holds run high keeps its value, so run (below) never glitches
  // on a clock edge. The four unused codes keep run high and leave at the
  // next edge: 100, 110 and 111 for HOLD, keeping hold, and 010 for IDLE.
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
  logic             over_meta;
  logic             over_sync;

  // Simulation only. An ngspice operating point must see IDLE with the
  // oscillator stopped, and a transient that starts with rstn already low
  // brings no falling edge and, with run low, no clock either, so the level
  // of rstn is sampled once, 1 ns in. Synthesis leaves this out.
`ifndef SYNTHESIS
  initial begin
    state     = IDLE;
    count     = '0;
    repeats   = '0;
    over_meta = 1'b0;
    over_sync = 1'b0;
    #1;
    if (rstn === 1'b0) begin
      state     = HOLD;
      count     = '0;
      repeats   = '0;
      over_meta = 1'b0;
      over_sync = 1'b0;
    end
  end
`endif

  // ---------------------------------------------------------------- synchroniser
  // over comes from the window, asynchronous to the oscillator, so it
  // reaches one flip-flop alone, over_meta, and every decision reads the
  // next one, over_sync: two flip-flops on one copy can never disagree.
  // over_meta keeps a sampled 1 until over_sync has taken it, so run, which
  // both of them hold high, never passes from one to the other on an edge.
  // Edges in HOLD sample nothing: hold forces out, and the window's over
  // rises there while it settles after power-up, so TRACK must not read it.
  always @(posedge clk or negedge rstn)
    if (!rstn) begin
      over_meta <= 1'b0;
      over_sync <= 1'b0;
    end else begin
      over_meta <= ~state[2] & (over | (over_meta & ~over_sync));
      over_sync <= over_meta;
    end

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

      // A copy of over read at the last edge of TRACK still wins, since
      // the restore has not held the output.
      TRACK:
        if (over_sync) begin
          state_next = QUALIFY;
          count_next = WIDTH'(1);
        end else if (count == WIDTH'(N_TRACK - 1)) begin
          state_next   = IDLE;
          count_next   = '0;
          repeats_next = '0;
        end

      QUALIFY:
        if (!over_sync) begin
          state_next = IDLE;
          count_next = '0;
        end else if (count == qualify_last) begin
          state_next = HOLD;
          count_next = '0;
          if (repeats != 2'd3)
            repeats_next = repeats + 1'b1;
        end

      IDLE:
        if (over_sync) begin
          state_next = QUALIFY;
          count_next = WIDTH'(1);
        end else
          count_next = '0;

      default:
        begin
          state_next = (state == 3'b010) ? IDLE : HOLD;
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
  // The oscillator runs in every state but IDLE, and in IDLE while over or
  // a copy of it is pending, so no register can stop the clock before the
  // state that it leads to has been reached.
  assign hold  = state[2];
  assign track = state[1];
  assign run   = (|state) | over | over_meta | over_sync;

endmodule
