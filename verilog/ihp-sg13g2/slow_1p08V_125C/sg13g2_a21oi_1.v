// Written by ivory-span verilog from ivory_ihp_sg13g2_slow_1p08V_125C; edit the generator, not this file
// Kit ihp-sg13g2, corner slow_1p08V_125C
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sg13g2_a21oi_1 (A1, A2, B1, Y);
  input A1;
  input A2;
  input B1;
  output Y;

  assign Y = ((~A1 & ~B1) | (~A2 & ~B1));

  specify
    (A1 -=> Y) = (0.110845, 0.0944392);  // 0.0576 ns, 0.0038 pF
    (A2 -=> Y) = (0.139713, 0.120068);  // 0.0966 ns, 0.0038 pF
    (B1 -=> Y) = (0.100527, 0.0481817);  // 0.0381 ns, 0.0038 pF
    if ((A1 == 1'b0 && A2 == 1'b0)) (B1 -=> Y) = (0.0680844, 0.0476328);  // 0.0381 ns, 0.0038 pF
    if ((A1 == 1'b0 && A2 == 1'b1)) (B1 -=> Y) = (0.0848483, 0.0479574);  // 0.0381 ns, 0.0038 pF
    if ((A1 == 1'b1 && A2 == 1'b0)) (B1 -=> Y) = (0.100527, 0.0481817);  // 0.0381 ns, 0.0038 pF
  endspecify
endmodule
