// Written by ivory-span verilog from ivory_ihp_sg13g2_fast_1p32V_m40C; edit the generator, not this file
// Kit ihp-sg13g2, corner fast_1p32V_m40C
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sg13g2_xnor2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ((A & B) | (~A & ~B));

  specify
    (A => Y) = (0.0699279, 0.0729382);  // 0.0576 ns, 0.0038 pF
    if ((B == 1'b0)) (A -=> Y) = (0.0590026, 0.0551463);  // 0.0576 ns, 0.0038 pF
    if ((B == 1'b1)) (A +=> Y) = (0.0699279, 0.0729382);  // 0.0576 ns, 0.0038 pF
    (B => Y) = (0.0601114, 0.0630082);  // 0.0381 ns, 0.0038 pF
    if ((A == 1'b0)) (B -=> Y) = (0.049245, 0.0437415);  // 0.0381 ns, 0.0038 pF
    if ((A == 1'b1)) (B +=> Y) = (0.0601114, 0.0630082);  // 0.0381 ns, 0.0038 pF
  endspecify
endmodule
