// Written by ivory-span verilog from ivory_ihp_sg13g2_fast_1p32V_m40C; edit the generator, not this file
// Kit ihp-sg13g2, corner fast_1p32V_m40C
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sg13g2_nand3_1 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;

  assign Y = (~A | ~B | ~C);

  specify
    (A -=> Y) = (0.027929, 0.0428148);  // 0.0381 ns, 0.0024 pF
    (B -=> Y) = (0.0337383, 0.0564637);  // 0.0381 ns, 0.0038 pF
    (C -=> Y) = (0.0352761, 0.0597314);  // 0.0381 ns, 0.0038 pF
  endspecify
endmodule
