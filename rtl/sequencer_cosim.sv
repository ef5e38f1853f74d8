// Sequencer with vector ports for d_cosim

`timescale 1ns / 1ps

// Keep one input and one output vector: the cosimulation maps bits by position.
// in = {GAIN[3:0], TCLK, TEST, EN}, out = {CODE[3:0], LNAON, TESTON}
module sequencer_cosim (
    input  logic [6:0] in,
    output logic [5:0] out
);

  sequencer core (
      .EN    (in[0]),
      .TEST  (in[1]),
      .TCLK  (in[2]),
      .GAIN  (in[6:3]),
      .CODE  (out[5:2]),
      .LNAON (out[1]),
      .TESTON(out[0])
  );

endmodule
