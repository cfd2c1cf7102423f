// Written by ivory-span verilog from ivory_sky130hd_tt_025C_1v20; edit the generator, not this file
// Kit sky130hd, corner tt_025C_1v20
// Delays in ns are cell_rise and cell_fall at input transition 0.0288723 ns and load 0.00156474 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__nand3_4 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;

  assign Y = (~A | ~B | ~C);

  specify
    (A -=> Y) = (0.0737273, 0.0603787);
    (B -=> Y) = (0.0972576, 0.0763977);
    (C -=> Y) = (0.112208, 0.0827779);
  endspecify
endmodule
