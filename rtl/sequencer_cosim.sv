// Sequencer with vector ports for d_cosim

`timescale 1ns / 1ps

// Keep one input and one output vector: the cosimulation maps bits by position.
// in = {LINEAR, GAIN[3:0], TCLK, TEST, EN}, out = {CODE[3:0], LNALIN, LNAON, TESTON}
module sequencer_cosim (
    input  logic [7:0] in,
    output logic [6:0] out
);

  sequencer core (
      .EN    (in[0]),
      .TEST  (in[1]),
      .TCLK  (in[2]),
      .GAIN  (in[6:3]),
      .LINEAR(in[7]),
      .CODE  (out[6:3]),
      .LNALIN(out[2]),
      .LNAON (out[1]),
      .TESTON(out[0])
  );

endmodule
