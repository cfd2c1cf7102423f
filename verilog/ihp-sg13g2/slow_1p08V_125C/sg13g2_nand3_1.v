// Written by ivory-span verilog from ivory_ihp_sg13g2_slow_1p08V_125C; edit the generator, not this file
// Kit ihp-sg13g2, corner slow_1p08V_125C
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sg13g2_nand3_1 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;

  assign Y = (~A | ~B | ~C);

  specify
    (A -=> Y) = (0.0564793, 0.103452);  // 0.0381 ns, 0.0038 pF
    (B -=> Y) = (0.0714446, 0.128598);  // 0.0576 ns, 0.0038 pF
    (C -=> Y) = (0.0751204, 0.137508);  // 0.0576 ns, 0.0038 pF
  endspecify
endmodule
