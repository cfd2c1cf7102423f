// Written by ivory-span verilog from ivory_sky130hd_tt_025C_1v20; edit the generator, not this file
// Kit sky130hd, corner tt_025C_1v20
// Delays in ns are cell_rise and cell_fall at input transition 0.0288723 ns and load 0.00130791 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__nand2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = (~A | ~B);

  specify
    (A -=> Y) = (0.0919277, 0.0554671);
    (B -=> Y) = (0.113357, 0.0627897);
  endspecify
endmodule
