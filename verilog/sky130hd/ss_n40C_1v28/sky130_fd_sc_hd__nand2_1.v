// Written by ivory-span verilog from ivory_sky130hd_ss_n40C_1v28; edit the generator, not this file
// Kit sky130hd, corner ss_n40C_1v28
// Delays in ns are cell_rise and cell_fall at input transition 0.0281727 ns and load 0.00119803 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__nand2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = (~A | ~B);

  specify
    (A -=> Y) = (0.151552, 0.0519134);
    (B -=> Y) = (0.192961, 0.0584957);
  endspecify
endmodule
