// Written by ivory-span verilog from ivory_ihp_sg13g2_fast_1p32V_m40C; edit the generator, not this file
// Kit ihp-sg13g2, corner fast_1p32V_m40C
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sg13g2_mux2_1 (A0, A1, S, X);
  input A0;
  input A1;
  input S;
  output X;

  assign X = ((A0 & ~S) | (A1 & S));

  specify
    (A0 +=> X) = (0.0873706, 0.100034);  // 0.0966 ns, 0.0038 pF
    if ((A1 == 1'b0 && S == 1'b0)) (A0 +=> X) = (0.0873706, 0.096319);  // 0.0966 ns, 0.0038 pF
    if ((A1 == 1'b1 && S == 1'b0)) (A0 +=> X) = (0.0839413, 0.100034);  // 0.0966 ns, 0.0038 pF
    (A1 +=> X) = (0.0873023, 0.100074);  // 0.0966 ns, 0.0038 pF
    if ((A0 == 1'b0 && S == 1'b1)) (A1 +=> X) = (0.0873023, 0.0963158);  // 0.0966 ns, 0.0038 pF
    if ((A0 == 1'b1 && S == 1'b1)) (A1 +=> X) = (0.0839525, 0.100074);  // 0.0966 ns, 0.0038 pF
    (S => X) = (0.0967615, 0.111286);  // 0.0576 ns, 0.0038 pF
    if ((A0 == 1'b0 && A1 == 1'b1)) (S +=> X) = (0.0754023, 0.0892036);  // 0.0576 ns, 0.0038 pF
    if ((A0 == 1'b1 && A1 == 1'b0)) (S -=> X) = (0.0967615, 0.111286);  // 0.0576 ns, 0.0038 pF
  endspecify
endmodule
