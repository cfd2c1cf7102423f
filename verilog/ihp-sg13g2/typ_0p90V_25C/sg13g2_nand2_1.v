// Written by ivory-span verilog from ivory_ihp_sg13g2_typ_0p90V_25C; edit the generator, not this file
// Kit ihp-sg13g2, corner typ_0p90V_25C
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sg13g2_nand2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = (~A | ~B);

  specify
    (A -=> Y) = (0.0651624, 0.0946863);  // 0.0452043 ns, 0.0038 pF
    (B -=> Y) = (0.0847135, 0.119983);  // 0.0718085 ns, 0.0038 pF
  endspecify
endmodule
