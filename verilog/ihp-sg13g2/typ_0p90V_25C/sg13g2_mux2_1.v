// Written by ivory-span verilog from ivory_ihp_sg13g2_typ_0p90V_25C; edit the generator, not this file
// Kit ihp-sg13g2, corner typ_0p90V_25C
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sg13g2_mux2_1 (A0, A1, S, X);
  input A0;
  input A1;
  input S;
  output X;

  assign X = ((A0 & ~S) | (A1 & S));

  specify
    (A0 +=> X) = (0.214702, 0.256572);  // 0.125017 ns, 0.0024 pF
    if ((A1 == 1'b0 && S == 1'b0)) (A0 +=> X) = (0.214702, 0.249426);  // 0.125017 ns, 0.0024 pF
    if ((A1 == 1'b1 && S == 1'b0)) (A0 +=> X) = (0.208691, 0.256572);  // 0.125017 ns, 0.0024 pF
    (A1 +=> X) = (0.213996, 0.256953);  // 0.125017 ns, 0.0024 pF
    if ((A0 == 1'b0 && S == 1'b1)) (A1 +=> X) = (0.213996, 0.24935);  // 0.125017 ns, 0.0024 pF
    if ((A0 == 1'b1 && S == 1'b1)) (A1 +=> X) = (0.208828, 0.256953);  // 0.125017 ns, 0.0024 pF
    (S => X) = (0.315226, 0.36418);  // 0.125017 ns, 0.0066 pF
    if ((A0 == 1'b0 && A1 == 1'b1)) (S +=> X) = (0.254575, 0.29969);  // 0.125017 ns, 0.0066 pF
    if ((A0 == 1'b1 && A1 == 1'b0)) (S -=> X) = (0.315226, 0.36418);  // 0.125017 ns, 0.0066 pF
  endspecify
endmodule
