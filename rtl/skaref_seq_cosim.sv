// Sequencer with its ports packed into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module skaref_seq_cosim #(
  parameter int unsigned CYCLE = 500
) (
  input  logic [1:0] inputs,   // clk, en
  output logic [4:0] outputs   // on, conn, smp, byp, ready
);

  logic clk, en, on, conn, smp, byp, ready;

  // d_cosim puts the first node of its list on the top bit, as a concatenation does
  assign {clk, en} = inputs;
  assign outputs = {on, conn, smp, byp, ready};

  skaref_seq #(.CYCLE(CYCLE)) seq (
    .clk,
    .en,
    .on,
    .conn,
    .smp,
    .byp,
    .ready
  );

endmodule
