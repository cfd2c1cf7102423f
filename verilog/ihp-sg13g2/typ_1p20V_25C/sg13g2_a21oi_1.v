// Written by ivory-span verilog from ivory_ihp_sg13g2_typ_1p20V_25C; edit the generator, not this file
// Kit ihp-sg13g2, corner typ_1p20V_25C
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sg13g2_a21oi_1 (A1, A2, B1, Y);
  input A1;
  input A2;
  input B1;
  output Y;

  assign Y = ((~A1 & ~B1) | (~A2 & ~B1));

  specify
    (A1 -=> Y) = (0.0764554, 0.0653607);  // 0.0576 ns, 0.0038 pF
    (A2 -=> Y) = (0.0857996, 0.0710233);  // 0.0576 ns, 0.0038 pF
    (B1 -=> Y) = (0.0681672, 0.0355374);  // 0.0381 ns, 0.0038 pF
    if ((A1 == 1'b0 && A2 == 1'b0)) (B1 -=> Y) = (0.0478449, 0.0351234);  // 0.0381 ns, 0.0038 pF
    if ((A1 == 1'b0 && A2 == 1'b1)) (B1 -=> Y) = (0.0578593, 0.0353479);  // 0.0381 ns, 0.0038 pF
    if ((A1 == 1'b1 && A2 == 1'b0)) (B1 -=> Y) = (0.0681672, 0.0355374);  // 0.0381 ns, 0.0038 pF
  endspecify
endmodule
