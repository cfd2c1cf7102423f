// Written by ivory-span verilog from ivory_ihp_sg13g2_typ_1p20V_25C; edit the generator, not this file
// Kit ihp-sg13g2, corner typ_1p20V_25C
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sg13g2_mux2_1 (A0, A1, S, X);
  input A0;
  input A1;
  input S;
  output X;

  assign X = ((A0 & ~S) | (A1 & S));

  specify
    (A0 +=> X) = (0.1106, 0.134478);  // 0.0966 ns, 0.0024 pF
    if ((A1 == 1'b0 && S == 1'b0)) (A0 +=> X) = (0.1106, 0.128291);  // 0.0966 ns, 0.0024 pF
    if ((A1 == 1'b1 && S == 1'b0)) (A0 +=> X) = (0.106542, 0.134478);  // 0.0966 ns, 0.0024 pF
    (A1 +=> X) = (0.110445, 0.13457);  // 0.0966 ns, 0.0024 pF
    if ((A0 == 1'b0 && S == 1'b1)) (A1 +=> X) = (0.110445, 0.128257);  // 0.0966 ns, 0.0024 pF
    if ((A0 == 1'b1 && S == 1'b1)) (A1 +=> X) = (0.106588, 0.13457);  // 0.0966 ns, 0.0024 pF
    (S => X) = (0.151862, 0.17769);  // 0.0966 ns, 0.0038 pF
    if ((A0 == 1'b0 && A1 == 1'b1)) (S +=> X) = (0.119145, 0.145113);  // 0.0966 ns, 0.0038 pF
    if ((A0 == 1'b1 && A1 == 1'b0)) (S -=> X) = (0.151862, 0.17769);  // 0.0966 ns, 0.0038 pF
  endspecify
endmodule
