// Written by ivory-span verilog from ivory_ihp_sg13g2_fast_1p32V_m40C; edit the generator, not this file
// Kit ihp-sg13g2, corner fast_1p32V_m40C
// Delays in ns are cell_rise and cell_fall at input transition 0.0966 ns and load 0.0066 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sg13g2_mux2_1 (A0, A1, S, X);
  input A0;
  input A1;
  input S;
  output X;

  assign X = ((A0 & ~S) | (A1 & S));

  specify
    (A0 +=> X) = (0.0936767, 0.10647);
    if ((A1 == 1'b0 && S == 1'b0)) (A0 +=> X) = (0.0936767, 0.103742);
    if ((A1 == 1'b1 && S == 1'b0)) (A0 +=> X) = (0.0909837, 0.10647);
    (A1 +=> X) = (0.0935932, 0.106519);
    if ((A0 == 1'b0 && S == 1'b1)) (A1 +=> X) = (0.0935932, 0.103738);
    if ((A0 == 1'b1 && S == 1'b1)) (A1 +=> X) = (0.0909963, 0.106519);
    (S => X) = (0.11318, 0.128385);
    if ((A0 == 1'b0 && A1 == 1'b1)) (S +=> X) = (0.0931222, 0.106135);
    if ((A0 == 1'b1 && A1 == 1'b0)) (S -=> X) = (0.11318, 0.128385);
  endspecify
endmodule
