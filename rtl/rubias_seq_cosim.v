// ============================================================================
// rubias_seq_cosim.v - sequencer wrapper for ngspice's d_cosim
// ============================================================================
`timescale 1ns / 1ps

// The port list that d_cosim reads from a Verilated model does not keep the
// module's order, so the wrapper has one input and one output vector, most
// significant bit first.
module rubias_seq_cosim (
  input  logic [2:0] inputs,    // clk, rstn, over
  output logic [2:0] outputs    // hold, track, run
);

  rubias_seq sequencer (
    .clk   (inputs[2]),
    .rstn  (inputs[1]),
    .over  (inputs[0]),
    .hold  (outputs[2]),
    .track (outputs[1]),
    .run   (outputs[0])
  );

endmodule
