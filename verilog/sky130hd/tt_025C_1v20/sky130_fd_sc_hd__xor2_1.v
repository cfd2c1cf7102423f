// Written by ivory-span verilog from ivory_sky130hd_tt_025C_1v20; edit the generator, not this file
// Kit sky130hd, corner tt_025C_1v20
// Delays in ns are cell_rise and cell_fall at input transition 0.0288723 ns and load 0.00114004 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__xor2_1 (A, B, X);
  input A;
  input B;
  output X;

  assign X = ((A & ~B) | (B & ~A));

  specify
    (A => X) = (0.276311, 0.359253);
    if ((B == 1'b0)) (A +=> X) = (0.22603, 0.359253);
    if ((B == 1'b1)) (A -=> X) = (0.276311, 0.0701666);
    (B => X) = (0.265401, 0.3305);
    if ((A == 1'b0)) (B +=> X) = (0.265401, 0.3305);
    if ((A == 1'b1)) (B -=> X) = (0.223991, 0.0630641);
  endspecify
endmodule
