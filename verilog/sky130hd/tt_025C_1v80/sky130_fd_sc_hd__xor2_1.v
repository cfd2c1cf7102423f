// Written by ivory-span verilog from ivory_sky130hd_tt_025C_1v80; edit the generator, not this file
// Kit sky130hd, corner tt_025C_1v80
// Delays in ns are cell_rise and cell_fall at input transition 0.0230506 ns and load 0.00115738 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__xor2_1 (A, B, X);
  input A;
  input B;
  output X;

  assign X = ((A & ~B) | (B & ~A));

  specify
    (A => X) = (0.082164, 0.0993866);
    if ((B == 1'b0)) (A +=> X) = (0.0699199, 0.0993866);
    if ((B == 1'b1)) (A -=> X) = (0.082164, 0.0339619);
    (B => X) = (0.0804335, 0.0868532);
    if ((A == 1'b0)) (B +=> X) = (0.0804335, 0.0868532);
    if ((A == 1'b1)) (B -=> X) = (0.0647632, 0.0308487);
  endspecify
endmodule
