// Written by ivory-span verilog from ivory_sky130hd_ff_n40C_1v95; edit the generator, not this file
// Kit sky130hd, corner ff_n40C_1v95
// Delays in ns are cell_rise and cell_fall at input transition 0.0230506 ns and load 0.00120688 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__mux2i_1 (A0, A1, S, Y);
  input A0;
  input A1;
  input S;
  output Y;

  assign Y = ((S & ~A1) | (~A0 & ~S));

  specify
    (A0 -=> Y) = (0.0608382, 0.0235726);
    if ((A1 == 1'b0 && S == 1'b0)) (A0 -=> Y) = (0.0449343, 0.0235726);
    if ((A1 == 1'b1 && S == 1'b0)) (A0 -=> Y) = (0.0608382, 0.0194194);
    (A1 -=> Y) = (0.0607975, 0.0236197);
    if ((A0 == 1'b0 && S == 1'b1)) (A1 -=> Y) = (0.0448735, 0.0236197);
    if ((A0 == 1'b1 && S == 1'b1)) (A1 -=> Y) = (0.0607975, 0.019442);
    (S => Y) = (0.0801311, 0.0563054);
    if ((A0 == 1'b0 && A1 == 1'b1)) (S -=> Y) = (0.0697921, 0.0247093);
    if ((A0 == 1'b1 && A1 == 1'b0)) (S +=> Y) = (0.0801311, 0.0563054);
  endspecify
endmodule
