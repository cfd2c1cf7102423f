// Written by ivory-span verilog from ivory_ihp_sg13g2_typ_0p90V_25C; edit the generator, not this file
// Kit ihp-sg13g2, corner typ_0p90V_25C
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sg13g2_nand3_1 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;

  assign Y = (~A | ~B | ~C);

  specify
    (A -=> Y) = (0.0830415, 0.150267);  // 0.0718085 ns, 0.0038 pF
    (B -=> Y) = (0.0898793, 0.175258);  // 0.0718085 ns, 0.0038 pF
    (C -=> Y) = (0.109198, 0.2249);  // 0.0718085 ns, 0.0066 pF
  endspecify
endmodule
