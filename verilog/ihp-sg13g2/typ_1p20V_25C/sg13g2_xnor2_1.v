// Written by ivory-span verilog from ivory_ihp_sg13g2_typ_1p20V_25C; edit the generator, not this file
// Kit ihp-sg13g2, corner typ_1p20V_25C
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sg13g2_xnor2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ((A & B) | (~A & ~B));

  specify
    (A => Y) = (0.106699, 0.113202);  // 0.0576 ns, 0.0066 pF
    if ((B == 1'b0)) (A -=> Y) = (0.102652, 0.086794);  // 0.0576 ns, 0.0066 pF
    if ((B == 1'b1)) (A +=> Y) = (0.106699, 0.113202);  // 0.0576 ns, 0.0066 pF
    (B => Y) = (0.0912479, 0.0960157);  // 0.0576 ns, 0.0038 pF
    if ((A == 1'b0)) (B -=> Y) = (0.0785224, 0.0671699);  // 0.0576 ns, 0.0038 pF
    if ((A == 1'b1)) (B +=> Y) = (0.0912479, 0.0960157);  // 0.0576 ns, 0.0038 pF
  endspecify
endmodule
