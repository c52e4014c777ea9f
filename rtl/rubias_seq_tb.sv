// ============================================================================
// rubias_seq_tb.sv - self-checking testbench of the restore sequencer
// ============================================================================
`timescale 1us / 1ns

module rubias_seq_tb;

  localparam int  N_HOLD         = 2;
  localparam int  N_TRACK        = 100;
  localparam int  N_QUALIFY      = 32;
  localparam int  N_QUALIFY_LONG = 256;
  localparam int  N_SYNC         = 2;    // edges from over to the copy that decides
  localparam real PERIOD         = 2000.0;
  localparam real SETTLE         = 0.001;
  localparam int  MAX_EDGES      = 2000;
  localparam int  SHOWN          = 20;

  // Window thresholds in volts from ref
  localparam real OUTER = 0.375;
  localparam real INNER = 0.125;

  logic clk  = 1'b0;
  logic rstn;
  logic over = 1'b0;
  logic hold;
  logic track;
  logic run;

  logic fresh_hold;
  logic fresh_track;
  logic fresh_run;

  int failures       = 0;
  int reset_unknowns = 0;
  int checks         = 0;
  int restores       = 0;

  rubias_seq #(
    .N_HOLD(N_HOLD), .N_TRACK(N_TRACK),
    .N_QUALIFY(N_QUALIFY), .N_QUALIFY_LONG(N_QUALIFY_LONG)
  ) dut (
    .clk(clk), .rstn(rstn), .over(over),
    .hold(hold), .track(track), .run(run)
  );

  // Never reset and never clocked: shows the state before any reset
  rubias_seq fresh (
    .clk(1'b0), .rstn(1'b1), .over(1'b0),
    .hold(fresh_hold), .track(fresh_track), .run(fresh_run)
  );

  // rstn low from time zero and never clocked: no edge reaches the reset,
  // as in an ngspice transient that starts with rstn low
  logic held_hold;
  logic held_track;
  logic held_run;

  rubias_seq held (
    .clk(1'b0), .rstn(1'b0), .over(1'b0),
    .hold(held_hold), .track(held_track), .run(held_run)
  );

  // ---------------------------------------------------------------- gated oscillator
  // The first rising edge comes half a period after run rises, and the
  // clock stops as soon as run falls.
  initial forever begin
    wait (run === 1'b1);
    #(PERIOD / 2);
    if (run === 1'b1) begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
    end
  end

  // ---------------------------------------------------------------- reference model
  typedef enum {M_HOLD, M_TRACK, M_IDLE, M_QUALIFY} model_state_t;

  model_state_t model_state   = M_IDLE;
  int           model_cycles  = 0;
  int           model_repeats = 0;

  // The model decides on over as sampled N_SYNC edges before; a 1 that only
  // one edge samples is held for two edges of that copy, and edges in HOLD
  // sample a 0.
  bit model_meta = 1'b0;
  bit model_sync = 1'b0;

  function automatic int qualify_cycles();
    return (model_repeats >= 3) ? N_QUALIFY_LONG : N_QUALIFY;
  endfunction

  always @(posedge clk or negedge rstn)
    if (rstn !== 1'b1) begin
      model_state   <= M_HOLD;
      model_cycles  <= 0;
      model_repeats <= 0;
      model_meta    <= 1'b0;
      model_sync    <= 1'b0;
    end else begin
      model_meta <= (model_state != M_HOLD) &&
                    ((over === 1'b1) || (model_meta && !model_sync));
      model_sync <= model_meta;
      case (model_state)
        M_HOLD:
          if (model_cycles + 1 == N_HOLD) begin
            model_state  <= M_TRACK;
            model_cycles <= 0;
          end else
            model_cycles <= model_cycles + 1;

        M_TRACK:
          if (model_sync) begin
            model_state  <= M_QUALIFY;
            model_cycles <= 1;
          end else if (model_cycles + 1 == N_TRACK) begin
            model_state   <= M_IDLE;
            model_cycles  <= 0;
            model_repeats <= 0;
          end else
            model_cycles <= model_cycles + 1;

        M_IDLE:
          if (model_sync) begin
            model_state  <= M_QUALIFY;
            model_cycles <= 1;
          end

        M_QUALIFY:
          if (!model_sync) begin
            model_state  <= M_IDLE;
            model_cycles <= 0;
          end else if (model_cycles + 1 == qualify_cycles()) begin
            model_state   <= M_HOLD;
            model_cycles  <= 0;
            model_repeats <= (model_repeats < 3) ? model_repeats + 1 : 3;
          end else
            model_cycles <= model_cycles + 1;
      endcase
    end

  // ---------------------------------------------------------------- checks
  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= SHOWN)
        $display("FAIL at %t: %s", $realtime, what);
    end
  endfunction

  function automatic void compare(input string where);
    logic [2:0] want;
    want = {model_state == M_HOLD, model_state == M_TRACK,
            (model_state != M_IDLE) || (over === 1'b1) || model_meta || model_sync};
    check({hold, track, run} === want,
          $sformatf("%s: hold track run %b, model %b (%s)",
                    where, {hold, track, run}, want, model_state.name()));
  endfunction

  function automatic int unknown_bits(input logic [2:0] outputs);
    int count = 0;
    for (int i = 0; i < 3; i++)
      if ($isunknown(outputs[i]))
        count++;
    return count;
  endfunction

  // Off while a case places the state register, which the model cannot
  // follow; a reset brings the two together again.
  bit model_on = 1'b1;

  always @(posedge clk) begin
    #(SETTLE);
    if (model_on)
      compare("clock edge");
  end

  always @(over or rstn) begin
    #(SETTLE);
    if (model_on)
      compare("input change");
  end

  // Restores are rises of hold outside a reset: entries to HOLD from
  // QUALIFY, and the placed codes with hold high
  always @(posedge hold)
    if (rstn === 1'b1)
      restores++;

  // ---------------------------------------------------------------- stimulus tasks
  task automatic next_edge(output bit stalled);
    fork
      begin @(posedge clk); stalled = 1'b0; end
      begin #(3 * PERIOD); stalled = 1'b1; end
    join_any
    disable fork;
  endtask

  task automatic edges(input int count);
    bit stalled;
    for (int i = 0; i < count; i++) begin
      next_edge(stalled);
      if (stalled) begin
        check(1'b0, "clock stopped while edges were expected");
        return;
      end
    end
  endtask

  // Rising edges until the watched output settles at level, at most MAX_EDGES
  typedef enum {HOLD_OUT, TRACK_OUT} watched_t;

  task automatic edges_until(input string what, input watched_t watched,
                             input logic level, output int count);
    bit stalled;
    count = 0;
    for (int i = 0; i < MAX_EDGES; i++) begin
      next_edge(stalled);
      if (stalled) begin
        check(1'b0, {what, ": clock stopped"});
        return;
      end
      count++;
      #(SETTLE);
      if (((watched == HOLD_OUT) ? hold : track) === level)
        return;
    end
    check(1'b0, {what, ": no change within the edge limit"});
  endtask

  task automatic mid_cycle();
    bit stalled;
    fork
      begin @(negedge clk); stalled = 1'b0; end
      begin #(3 * PERIOD); stalled = 1'b1; end
    join_any
    disable fork;
    check(!stalled, "clock stopped before mid-cycle");
  endtask

  // Output of the channel in volts from ref, through the window's hysteresis
  task automatic set_out(input real volts);
    if (volts > OUTER || volts < -OUTER)
      over = 1'b1;
    else if (volts < INNER && volts > -INNER)
      over = 1'b0;
  endtask

  task automatic reset_pulse(input real length);
    rstn = 1'b0;
    #(SETTLE);
    check(hold === 1'b1 && track === 1'b0 && run === 1'b1, "HOLD at once on reset");
    reset_unknowns += unknown_bits({hold, track, run});
    #(length - SETTLE);
    rstn = 1'b1;
    #(SETTLE);
    reset_unknowns += unknown_bits({hold, track, run});
  endtask

  task automatic expect_idle(input string what);
    int seen;
    check(hold === 1'b0 && track === 1'b0 && run === 1'b0, {what, ": IDLE with run low"});
    seen = 0;
    fork
      begin forever begin @(posedge clk); seen++; end end
      #(5 * PERIOD);
    join_any
    disable fork;
    check(seen == 0, {what, ": clock stopped in IDLE"});
  endtask

  // From the start of a HOLD: N_HOLD cycles, then a full TRACK to IDLE
  task automatic expect_sequence(input string what);
    int count;
    edges_until({what, ": HOLD"}, TRACK_OUT, 1'b1, count);
    check(count == N_HOLD, $sformatf("%s: HOLD lasted %0d cycles", what, count));
    check(hold === 1'b0, {what, ": hold low in TRACK"});
    edges_until({what, ": TRACK"}, TRACK_OUT, 1'b0, count);
    check(count == N_TRACK, $sformatf("%s: TRACK lasted %0d cycles", what, count));
    expect_idle(what);
  endtask

  // over from IDLE for exactly count rising edges, falling mid-cycle after
  task automatic over_edges(input int count);
    over = 1'b1;
    edges(count);
    mid_cycle();
    over = 1'b0;
  endtask

  // ---------------------------------------------------------------- cases
  int cycles;
  int earlier;

  initial begin
    $timeformat(-3, 3, " ms", 12);

    // time zero
    rstn <= 1'b0;
    #(SETTLE);
    reset_unknowns += unknown_bits({fresh_hold, fresh_track, fresh_run});
    reset_unknowns += unknown_bits({hold, track, run});
    check({fresh_hold, fresh_track, fresh_run} === 3'b000, "IDLE before any reset");
    check({hold, track, run} === 3'b101, "HOLD with rstn low from time zero");
    #(10 * SETTLE);
    reset_unknowns += unknown_bits({held_hold, held_track, held_run});
    check({held_hold, held_track, held_run} === 3'b101, "HOLD on the level of rstn alone");

    // power-up
    #(2.3 * PERIOD);
    rstn = 1'b1;
    #(SETTLE);
    reset_unknowns += unknown_bits({hold, track, run});
    expect_sequence("power-up");

    // en pulses in IDLE, shorter than a cycle and of one cycle
    #(3.7 * PERIOD);
    reset_pulse(10.0);
    expect_sequence("10 us pulse in IDLE");
    #(2.2 * PERIOD);
    reset_pulse(PERIOD);
    expect_sequence("one-cycle pulse in IDLE");

    // en pulse in HOLD, after two of its cycles
    reset_pulse(PERIOD);
    edges(2);
    mid_cycle();
    reset_pulse(PERIOD);
    expect_sequence("one-cycle pulse in HOLD");

    // en pulse of many cycles in TRACK
    reset_pulse(PERIOD);
    edges(N_HOLD + N_TRACK / 2);
    mid_cycle();
    reset_pulse(30 * PERIOD);
    expect_sequence("30-cycle pulse in TRACK");

    // over shorter than N_QUALIFY: a QRS peak that returns to its baseline
    earlier = restores;
    #(4.1 * PERIOD);
    set_out(0.5);
    edges(N_QUALIFY / 2);
    mid_cycle();
    set_out(0.0);
    edges(1 + N_SYNC);
    #(SETTLE);
    expect_idle("over of half N_QUALIFY");
    over_edges(N_QUALIFY - 1);
    edges(1 + N_SYNC);
    #(SETTLE);
    expect_idle("over one cycle short of N_QUALIFY");
    check(restores == earlier, "no restore after a short over");

    // over longer than N_QUALIFY, falling once the restore holds the output
    earlier = restores;
    #(2.9 * PERIOD);
    set_out(-0.5);
    edges_until("long over", HOLD_OUT, 1'b1, cycles);
    check(cycles == N_QUALIFY + N_SYNC, $sformatf("long over: restore after %0d cycles", cycles));
    mid_cycle();
    set_out(0.0);
    edges_until("long over: HOLD", TRACK_OUT, 1'b1, cycles);
    check(cycles == N_HOLD, $sformatf("long over: HOLD lasted %0d cycles", cycles));
    edges_until("long over: TRACK", TRACK_OUT, 1'b0, cycles);
    check(cycles == N_TRACK, $sformatf("long over: TRACK lasted %0d cycles", cycles));
    expect_idle("long over");
    check(restores == earlier + 1, "exactly one restore after a long over");

    // over across a single edge: its copy holds for two edges, so QUALIFY
    // lasts two edges and the clock stops after them
    earlier = restores;
    #(1.9 * PERIOD);
    over_edges(1);
    edges(N_SYNC + 2);
    #(SETTLE);
    expect_idle("over across one edge");
    check(restores == earlier, "no restore after over across one edge");

    // A dip of over across one edge in QUALIFY restarts its count
    earlier = restores;
    #(2.3 * PERIOD);
    over = 1'b1;
    edges(N_QUALIFY / 2);
    mid_cycle();
    over = 1'b0;
    edges(1);
    mid_cycle();
    over = 1'b1;
    edges_until("dip in QUALIFY", HOLD_OUT, 1'b1, cycles);
    check(cycles == N_QUALIFY + N_SYNC,
          $sformatf("dip in QUALIFY: restore %0d cycles after over's return", cycles));
    mid_cycle();
    over = 1'b0;
    expect_sequence_from_hold("dip in QUALIFY");
    check(restores == earlier + 1, "exactly one restore after a dip in QUALIFY");

    // Back only into the hysteresis band: over stays high and a restore follows
    earlier = restores;
    #(1.3 * PERIOD);
    set_out(0.6);
    edges(N_QUALIFY / 4);
    mid_cycle();
    set_out(0.2);
    check(over === 1'b1, "over stays high in the hysteresis band");
    edges_until("hysteresis band", HOLD_OUT, 1'b1, cycles);
    check(cycles == N_QUALIFY + N_SYNC - N_QUALIFY / 4, $sformatf("hysteresis band: restore after %0d cycles", cycles + N_QUALIFY / 4));
    mid_cycle();
    set_out(0.05);
    expect_sequence_from_hold("hysteresis band");
    check(restores == earlier + 1, "exactly one restore after the hysteresis band");

    // over starting in TRACK, short: QUALIFY, then IDLE with no restore
    earlier = restores;
    reset_pulse(PERIOD);
    edges(N_HOLD + N_TRACK / 4);
    mid_cycle();
    check(track === 1'b1, "TRACK before over");
    over = 1'b1;
    edges(1 + N_SYNC);
    #(SETTLE);
    check({hold, track, run} === 3'b001, "QUALIFY at the edge after over's copy rises in TRACK");
    edges(9);
    mid_cycle();
    over = 1'b0;
    edges(1 + N_SYNC);
    #(SETTLE);
    expect_idle("short over in TRACK");
    check(restores == earlier, "no restore after a short over in TRACK");

    // over starting in TRACK, long: restore after N_QUALIFY from its first edge
    earlier = restores;
    reset_pulse(PERIOD);
    edges(N_HOLD + N_TRACK / 2);
    mid_cycle();
    over = 1'b1;
    edges_until("long over in TRACK", HOLD_OUT, 1'b1, cycles);
    check(cycles == N_QUALIFY + N_SYNC, $sformatf("long over in TRACK: restore after %0d cycles", cycles));
    mid_cycle();
    over = 1'b0;
    expect_sequence_from_hold("long over in TRACK");
    check(restores == earlier + 1, "exactly one restore after a long over in TRACK");

    // over high in HOLD alone, as while the window settles after power-up:
    // HOLD's edges sample nothing, so TRACK runs its whole count
    reset_pulse(PERIOD);
    edges(1);
    mid_cycle();
    over = 1'b1;
    edges_until("over in HOLD alone: HOLD", TRACK_OUT, 1'b1, cycles);
    mid_cycle();
    over = 1'b0;
    edges_until("over in HOLD alone: TRACK", TRACK_OUT, 1'b0, cycles);
    check(cycles == N_TRACK, $sformatf("over in HOLD alone: TRACK lasted %0d cycles", cycles));
    expect_idle("over in HOLD alone");

    // over's copy arriving at the last edge of TRACK still goes to QUALIFY
    reset_pulse(PERIOD);
    edges(N_HOLD + N_TRACK - 1 - N_SYNC);
    mid_cycle();
    check(track === 1'b1, "TRACK 1 + N_SYNC cycles before its end");
    over = 1'b1;
    edges(1 + N_SYNC);
    #(SETTLE);
    check({hold, track, run} === 3'b001, "QUALIFY when over's copy meets the last TRACK edge");
    mid_cycle();
    over = 1'b0;
    edges(1 + N_SYNC);
    #(SETTLE);
    expect_idle("over at the last TRACK edge");

    // Persistent over: three restores N_QUALIFY apart, then N_QUALIFY_LONG
    reset_pulse(PERIOD);
    expect_sequence("reset before the persistent over");
    earlier = restores;
    over = 1'b1;
    edges_until("persistent over 1", HOLD_OUT, 1'b1, cycles);
    check(cycles == N_QUALIFY + N_SYNC, $sformatf("persistent over 1: restore after %0d cycles", cycles));
    for (int i = 2; i <= 5; i++) begin
      edges_until($sformatf("persistent over %0d: HOLD", i), TRACK_OUT, 1'b1, cycles);
      check(cycles == N_HOLD, $sformatf("persistent over %0d: HOLD lasted %0d cycles", i, cycles));
      edges_until($sformatf("persistent over %0d: TRACK", i), TRACK_OUT, 1'b0, cycles);
      check(cycles == 1 + N_SYNC, $sformatf("persistent over %0d: TRACK lasted %0d cycles", i, cycles));
      edges_until($sformatf("persistent over %0d: QUALIFY", i), HOLD_OUT, 1'b1, cycles);
      check(cycles + 1 == ((i <= 3) ? N_QUALIFY : N_QUALIFY_LONG),
            $sformatf("persistent over %0d: restore after %0d cycles", i, cycles + 1));
    end
    check(restores == earlier + 5, $sformatf("persistent over: %0d restores", restores - earlier));

    // A reset clears the repeat cycles even while over stays high
    edges(N_HOLD);
    edges(1);
    edges(100);
    mid_cycle();
    check({hold, track, run} === 3'b001, "QUALIFY in the long cycles");
    reset_pulse(20 * PERIOD);
    edges_until("over through a reset", HOLD_OUT, 1'b0, cycles);
    edges_until("over through a reset: TRACK", TRACK_OUT, 1'b0, cycles);
    edges_until("over through a reset: QUALIFY", HOLD_OUT, 1'b1, cycles);
    check(cycles + 1 == N_QUALIFY,
          $sformatf("over through a reset: restore after %0d cycles", cycles + 1));
    mid_cycle();
    over = 1'b0;
    expect_sequence_from_hold("over through a reset");

    // A finished TRACK clears the repeat cycles
    reset_pulse(PERIOD);
    edges(N_HOLD + 20);
    mid_cycle();
    over = 1'b1;
    // over falls in the third HOLD, as out follows x there
    for (int i = 1; i <= 3; i++) begin
      edges_until("saturate", HOLD_OUT, 1'b1, cycles);
      if (i == 3) begin
        mid_cycle();
        over = 1'b0;
      end
      edges_until("saturate: HOLD", TRACK_OUT, 1'b1, cycles);
    end
    edges_until("saturate: TRACK", TRACK_OUT, 1'b0, cycles);
    check(cycles == N_TRACK, $sformatf("saturate: TRACK lasted %0d cycles", cycles));
    expect_idle("finished TRACK after saturation");
    #(1.7 * PERIOD);
    over = 1'b1;
    edges_until("over after a finished TRACK", HOLD_OUT, 1'b1, cycles);
    check(cycles == N_QUALIFY + N_SYNC,
          $sformatf("over after a finished TRACK: restore after %0d cycles", cycles));
    mid_cycle();
    over = 1'b0;
    expect_sequence_from_hold("over after a finished TRACK");

    // Both outcomes of a decision split between the state bits at
    // QUALIFY's last edge, with over falling just before it
    split_at_last_qualify(3'b100);
    split_at_last_qualify(3'b001);

    // Every combination of the state register and the synchroniser, placed
    // with the clock stopped in IDLE, with over held low, and with over held
    // high until HOLD; the unused codes 100, 010, 110 and 111 with both
    // copies low and over low are among them
    for (int level = 0; level <= 1; level++)
      for (int regs = 0; regs < 32; regs++) begin
        reset_pulse(PERIOD);
        expect_sequence($sformatf("reset before registers %b", regs[4:0]));
        model_on = 1'b0;
        {dut.state, dut.over_meta, dut.over_sync} = regs[4:0];
        dut.count = '0;
        from_placed(level[0], $sformatf("registers %b placed, over %0d",
                                        regs[4:0], level));
        over = 1'b0;
        model_on = 1'b1;
      end

    // ---------------------------------------------------------------- figures
    $display("seq bench: %0d checks, %0d restores seen", checks, restores);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish(0);
  end

  // From mid-cycle of the first HOLD cycle: the rest of HOLD, a full TRACK
  task automatic expect_sequence_from_hold(input string what);
    int count;
    edges_until({what, ": HOLD"}, TRACK_OUT, 1'b1, count);
    check(count == N_HOLD, $sformatf("%s: HOLD lasted %0d cycles", what, count));
    edges_until({what, ": TRACK"}, TRACK_OUT, 1'b0, count);
    check(count == N_TRACK, $sformatf("%s: TRACK lasted %0d cycles", what, count));
    expect_idle(what);
  endtask

  // ---------------------------------------------------------------- placed registers
  // A split decision on an asynchronous over, or an upset, can leave the
  // state register at any code. From there the sequencer must reach IDLE
  // with the clock stopped, or HOLD and then the whole restore, with run
  // high until it gets there.

  // The next rising edge and the settling after it; false, with a failed
  // check, if the clock has stopped
  task automatic advance(input string what, output bit ok);
    bit stalled;
    next_edge(stalled);
    ok = !stalled;
    if (stalled)
      check(1'b0, {what, ": clock stopped"});
    #(SETTLE);
  endtask

  // From placed registers, with over at level until HOLD and low after it,
  // the sequencer must reach IDLE with the clock stopped, or HOLD and then
  // the whole restore, with run high while a state bit, over or a copy of
  // it is high.
  task automatic from_placed(input logic level, input string what);
    bit ok;
    over = level;
    #(SETTLE);
    for (int i = 0; i < MAX_EDGES; i++) begin
      if (!((|dut.state) || over || dut.over_meta || dut.over_sync)) begin
        expect_idle(what);
        return;
      end
      if (run !== 1'b1) begin
        check(1'b0, $sformatf("%s: run low at registers %b", what,
                              {dut.state, dut.over_meta, dut.over_sync}));
        return;
      end
      if (dut.state === 3'b101) begin
        over = 1'b0;
        expect_sequence_from_hold(what);
        return;
      end
      advance(what, ok);
      if (!ok)
        return;
    end
    check(1'b0, {what, ": neither IDLE nor HOLD within the edge limit"});
  endtask

  task automatic split_at_last_qualify(input logic [2:0] outcome);
    string what;
    bit    ok;
    bit    found;
    what = $sformatf("code %b after QUALIFY's last edge", outcome);
    reset_pulse(PERIOD);
    expect_sequence({what, ": reset"});
    over = 1'b1;
    found = 1'b0;
    for (int i = 0; i < MAX_EDGES && !found; i++) begin
      advance({what, ": before QUALIFY's last edge"}, ok);
      if (!ok)
        return;
      found = (dut.state === 3'b001 && dut.count === dut.qualify_last);
    end
    if (!found) begin
      check(1'b0, {what, ": QUALIFY's last count not reached"});
      return;
    end
    mid_cycle();
    model_on = 1'b0;
    over = 1'b0;
    @(posedge clk);
    #(SETTLE / 2);
    dut.state = outcome;
    from_placed(1'b0, what);
    model_on = 1'b1;
  endtask

  // Bounds the whole run in simulated time
  initial begin
    #(200000.0 * PERIOD);
    $fatal(1, "testbench did not finish within its simulated time");
  end

endmodule
