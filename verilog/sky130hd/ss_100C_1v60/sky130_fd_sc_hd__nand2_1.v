// Written by ivory-span verilog from ivory_sky130hd_ss_100C_1v60; edit the generator, not this file
// Kit sky130hd, corner ss_100C_1v60
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sky130_fd_sc_hd__nand2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = (~A | ~B);

  specify
    (A -=> Y) = (0.0377288, 0.0332275);  // 0.0281727 ns, 0.00074189 pF
    (B -=> Y) = (0.0514044, 0.0416683);  // 0.0281727 ns, 0.00098378 pF
  endspecify
endmodule
