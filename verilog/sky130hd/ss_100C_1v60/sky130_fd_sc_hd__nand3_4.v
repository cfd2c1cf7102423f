// Written by ivory-span verilog from ivory_sky130hd_ss_100C_1v60; edit the generator, not this file
// Kit sky130hd, corner ss_100C_1v60
// Delays in ns are cell_rise and cell_fall at input transition 0.0281727 ns and load 0.00170268 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__nand3_4 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;

  assign Y = (~A | ~B | ~C);

  specify
    (A -=> Y) = (0.0372664, 0.0401511);
    (B -=> Y) = (0.0490466, 0.052929);
    (C -=> Y) = (0.0556715, 0.0579577);
  endspecify
endmodule
