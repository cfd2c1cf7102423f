// Written by ivory-span verilog from ivory_sky130hd_ss_n40C_1v28; edit the generator, not this file
// Kit sky130hd, corner ss_n40C_1v28
// Delays in ns are cell_rise and cell_fall at input transition 0.0281727 ns and load 0.00140236 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__nand3_4 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;

  assign Y = (~A | ~B | ~C);

  specify
    (A -=> Y) = (0.121258, 0.0570411);
    (B -=> Y) = (0.166405, 0.0710016);
    (C -=> Y) = (0.197997, 0.0767148);
  endspecify
endmodule
