// Written by ivory-span verilog from ivory_ihp_sg13g2_fast_1p32V_m40C; edit the generator, not this file
// Kit ihp-sg13g2, corner fast_1p32V_m40C
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sg13g2_a21oi_1 (A1, A2, B1, Y);
  input A1;
  input A2;
  input B1;
  output Y;

  assign Y = ((~A1 & ~B1) | (~A2 & ~B1));

  specify
    (A1 -=> Y) = (0.0476572, 0.0436529);  // 0.0381 ns, 0.0038 pF
    (A2 -=> Y) = (0.0592693, 0.053131);  // 0.0576 ns, 0.0038 pF
    (B1 -=> Y) = (0.0471345, 0.0281257);  // 0.0381 ns, 0.0038 pF
    if ((A1 == 1'b0 && A2 == 1'b0)) (B1 -=> Y) = (0.0347769, 0.0276447);  // 0.0381 ns, 0.0038 pF
    if ((A1 == 1'b0 && A2 == 1'b1)) (B1 -=> Y) = (0.0405219, 0.0278664);  // 0.0381 ns, 0.0038 pF
    if ((A1 == 1'b1 && A2 == 1'b0)) (B1 -=> Y) = (0.0471345, 0.0281257);  // 0.0381 ns, 0.0038 pF
  endspecify
endmodule
