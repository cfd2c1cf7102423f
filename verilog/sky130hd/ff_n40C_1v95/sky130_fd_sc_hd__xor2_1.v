// Written by ivory-span verilog from ivory_sky130hd_ff_n40C_1v95; edit the generator, not this file
// Kit sky130hd, corner ff_n40C_1v95
// Delays in ns are cell_rise and cell_fall at input transition 0.0230506 ns and load 0.00122134 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__xor2_1 (A, B, X);
  input A;
  input B;
  output X;

  assign X = ((A & ~B) | (B & ~A));

  specify
    (A => X) = (0.0690065, 0.0779431);
    if ((B == 1'b0)) (A +=> X) = (0.0546141, 0.0779431);
    if ((B == 1'b1)) (A -=> X) = (0.0690065, 0.0238239);
    (B => X) = (0.0627492, 0.0667856);
    if ((A == 1'b0)) (B +=> X) = (0.0627492, 0.0667856);
    if ((A == 1'b1)) (B -=> X) = (0.0541498, 0.0219551);
  endspecify
endmodule
