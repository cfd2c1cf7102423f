// Written by ivory-span verilog from ivory_ihp_sg13g2_typ_1p20V_25C; edit the generator, not this file
// Kit ihp-sg13g2, corner typ_1p20V_25C
// Delays in ns are cell_rise and cell_fall at input transition 0.0381 ns and load 0.0038 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sg13g2_nand2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = (~A | ~B);

  specify
    (A -=> Y) = (0.038559, 0.0483735);
    (B -=> Y) = (0.0425898, 0.0545142);
  endspecify
endmodule
