// Written by ivory-span verilog from ivory_ihp_sg13g2_slow_1p08V_125C; edit the generator, not this file
// Kit ihp-sg13g2, corner slow_1p08V_125C
// Delays in ns are cell_rise and cell_fall at input transition 0.0966 ns and load 0.0038 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sg13g2_mux2_1 (A0, A1, S, X);
  input A0;
  input A1;
  input S;
  output X;

  assign X = ((A0 & ~S) | (A1 & S));

  specify
    (A0 +=> X) = (0.166243, 0.203466);
    if ((A1 == 1'b0 && S == 1'b0)) (A0 +=> X) = (0.166243, 0.196226);
    if ((A1 == 1'b1 && S == 1'b0)) (A0 +=> X) = (0.161486, 0.203466);
    (A1 +=> X) = (0.165831, 0.20369);
    if ((A0 == 1'b0 && S == 1'b1)) (A1 +=> X) = (0.165831, 0.196183);
    if ((A0 == 1'b1 && S == 1'b1)) (A1 +=> X) = (0.161594, 0.20369);
    (S => X) = (0.22435, 0.263099);
    if ((A0 == 1'b0 && A1 == 1'b1)) (S +=> X) = (0.174646, 0.214513);
    if ((A0 == 1'b1 && A1 == 1'b0)) (S -=> X) = (0.22435, 0.263099);
  endspecify
endmodule
