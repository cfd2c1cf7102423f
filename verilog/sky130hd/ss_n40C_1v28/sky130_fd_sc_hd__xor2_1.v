// Written by ivory-span verilog from ivory_sky130hd_ss_n40C_1v28; edit the generator, not this file
// Kit sky130hd, corner ss_n40C_1v28
// Delays in ns are cell_rise and cell_fall at input transition 0.0281727 ns and load 0.00102278 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__xor2_1 (A, B, X);
  input A;
  input B;
  output X;

  assign X = ((A & ~B) | (B & ~A));

  specify
    (A => X) = (0.487108, 0.607558);
    if ((B == 1'b0)) (A +=> X) = (0.370049, 0.607558);
    if ((B == 1'b1)) (A -=> X) = (0.487108, 0.061417);
    (B => X) = (0.455463, 0.571873);
    if ((A == 1'b0)) (B +=> X) = (0.455463, 0.571873);
    if ((A == 1'b1)) (B -=> X) = (0.379415, 0.0549578);
  endspecify
endmodule
