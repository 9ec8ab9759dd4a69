// ============================================================================
// arosh_seq_cosim.sv  Sequencer wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ns / 1ps

// Verilator's vlnggen reorders ports, so the wrapper has one input vector
// and one output vector. d_cosim connects the first node of a bracketed list
// to the most significant bit, so the deck lists clk first and cfg_shd last.
module arosh_seq_cosim (
  input  logic [28:0] in,
  output logic [3:0]  out
);

  arosh_seq sequencer (
    .clk         (in[28]),
    .rst_n       (in[27]),
    .pd          (in[26]),
    .disc        (in[25]),
    .cfg_fast    (in[24:16]),
    .cfg_settle  (in[15:7]),
    .cfg_lockout (in[6:1]),
    .cfg_shd     (in[0]),
    .fast_csa    (out[3]),
    .fast_shaper (out[2]),
    .shift       (out[1]),
    .gate        (out[0])
  );

endmodule
