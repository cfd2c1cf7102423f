// Written by ivory-span verilog from ivory_ihp_sg13g2_slow_1p08V_125C; edit the generator, not this file
// Kit ihp-sg13g2, corner slow_1p08V_125C
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sg13g2_xnor2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ((A & B) | (~A & ~B));

  specify
    (A => Y) = (0.176302, 0.184816);  // 0.0966 ns, 0.0066 pF
    if ((B == 1'b0)) (A -=> Y) = (0.167708, 0.145814);  // 0.0966 ns, 0.0066 pF
    if ((B == 1'b1)) (A +=> Y) = (0.176302, 0.184816);  // 0.0966 ns, 0.0066 pF
    (B => Y) = (0.15063, 0.157273);  // 0.0966 ns, 0.0038 pF
    if ((A == 1'b0)) (B -=> Y) = (0.127425, 0.113405);  // 0.0966 ns, 0.0038 pF
    if ((A == 1'b1)) (B +=> Y) = (0.15063, 0.157273);  // 0.0966 ns, 0.0038 pF
  endspecify
endmodule
