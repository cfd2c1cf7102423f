// Written by ivory-span verilog from ivory_ihp_sg13g2_typ_0p90V_25C; edit the generator, not this file
// Kit ihp-sg13g2, corner typ_0p90V_25C
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sg13g2_xnor2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ((A & B) | (~A & ~B));

  specify
    (A => Y) = (0.221814, 0.217988);  // 0.125017 ns, 0.0038 pF
    if ((B == 1'b0)) (A -=> Y) = (0.18098, 0.17243);  // 0.125017 ns, 0.0038 pF
    if ((B == 1'b1)) (A +=> Y) = (0.221814, 0.217988);  // 0.125017 ns, 0.0038 pF
    (B => Y) = (0.196331, 0.197258);  // 0.125017 ns, 0.0024 pF
    if ((A == 1'b0)) (B -=> Y) = (0.14727, 0.143408);  // 0.125017 ns, 0.0024 pF
    if ((A == 1'b1)) (B +=> Y) = (0.196331, 0.197258);  // 0.125017 ns, 0.0024 pF
  endspecify
endmodule
