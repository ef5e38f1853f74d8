// Gain-code sequencer

`timescale 1ns / 1ps

module sequencer (
    input  logic       EN,
    input  logic       TEST,
    input  logic       TCLK,
    input  logic       LINEAR,
    input  logic [3:0] GAIN,
    output logic [3:0] CODE,
    output logic       LNAON,
    output logic       LNALIN,
    output logic       TESTON
);

  logic       reset_n;
  logic       release_rise;
  logic       release_fall;
  logic [3:0] count;

  // Assert the reset asynchronously
  assign reset_n = EN & TEST;

  // Release on a rising edge, then on the next falling edge.
  // Code 0 then owns the first full TCLK period whatever the TCLK level when TEST or EN rose,
  // and the counter sees its reset removed half a period before its next edge.
  always_ff @(posedge TCLK or negedge reset_n)
    if (!reset_n) release_rise <= 1'b0;
    else release_rise <= 1'b1;

  always_ff @(negedge TCLK or negedge reset_n)
    if (!reset_n) release_fall <= 1'b0;
    else release_fall <= release_rise;

  // Step the code
  always_ff @(posedge TCLK or negedge release_fall)
    if (!release_fall) count <= 4'd0;
    else count <= count + 4'd1;

  // Decode the mode; the LNA's high-IIP3 mode, asked for by LINEAR, belongs to normal mode alone
  assign LNAON  = EN & ~TEST;
  assign LNALIN = EN & ~TEST & LINEAR;
  assign TESTON = EN & TEST;
  assign CODE   = TESTON ? count : (LNAON ? GAIN : 4'd0);

endmodule
