// Written by ivory-span verilog from ivory_ihp_sg13g2_typ_1p20V_25C; edit the generator, not this file
// Kit ihp-sg13g2, corner typ_1p20V_25C
// Delays in ns are cell_rise and cell_fall at input transition 0.0381 ns and load 0.0038 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sg13g2_nand3_1 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;

  assign Y = (~A | ~B | ~C);

  specify
    (A -=> Y) = (0.0411604, 0.0666685);
    (B -=> Y) = (0.0453415, 0.0781891);
    (C -=> Y) = (0.0477838, 0.083413);
  endspecify
endmodule
