// Written by ivory-span verilog from ivory_ihp_sg13g2_fast_1p32V_m40C; edit the generator, not this file
// Kit ihp-sg13g2, corner fast_1p32V_m40C
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sg13g2_nand2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = (~A | ~B);

  specify
    (A -=> Y) = (0.0258284, 0.0327613);  // 0.0381 ns, 0.0024 pF
    (B -=> Y) = (0.0320284, 0.040175);  // 0.0381 ns, 0.0038 pF
  endspecify
endmodule
