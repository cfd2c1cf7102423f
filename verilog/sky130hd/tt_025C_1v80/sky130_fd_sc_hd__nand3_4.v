// Written by ivory-span verilog from ivory_sky130hd_tt_025C_1v80; edit the generator, not this file
// Kit sky130hd, corner tt_025C_1v80
// Delays in ns are cell_rise and cell_fall at input transition 0.0230506 ns and load 0.00156474 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__nand3_4 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;

  assign Y = (~A | ~B | ~C);

  specify
    (A -=> Y) = (0.0264841, 0.0244321);
    (B -=> Y) = (0.0353949, 0.0315379);
    (C -=> Y) = (0.040991, 0.0343698);
  endspecify
endmodule
