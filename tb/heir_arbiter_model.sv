`timescale 1ns / 1ps

// Mutual exclusion on two rising edges: lead is 1 when node rose first, and holds until
// the next decision.
module heir_arbiter_model (
  input  logic node,
  input  logic reference,
  output logic lead
);

  initial lead = 1'b0;

  always @(posedge node or posedge reference)
    if (node && !reference)
      lead <= 1'b1;
    else if (reference && !node)
      lead <= 1'b0;

endmodule
