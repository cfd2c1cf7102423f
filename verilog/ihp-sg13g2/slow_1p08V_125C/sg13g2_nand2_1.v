// Written by ivory-span verilog from ivory_ihp_sg13g2_slow_1p08V_125C; edit the generator, not this file
// Kit ihp-sg13g2, corner slow_1p08V_125C
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sg13g2_nand2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = (~A | ~B);

  specify
    (A -=> Y) = (0.0523714, 0.0713987);  // 0.0381 ns, 0.0038 pF
    (B -=> Y) = (0.0670002, 0.0892867);  // 0.0576 ns, 0.0038 pF
  endspecify
endmodule
