// Written by ivory-span verilog from ivory_sky130hd_ss_100C_1v60; edit the generator, not this file
// Kit sky130hd, corner ss_100C_1v60
// Delays in ns are cell_rise and cell_fall at input transition 0.0281727 ns and load 0.00131004 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__xor2_1 (A, B, X);
  input A;
  input B;
  output X;

  assign X = ((A & ~B) | (B & ~A));

  specify
    (A => X) = (0.121652, 0.150613);
    if ((B == 1'b0)) (A +=> X) = (0.108642, 0.150613);
    if ((B == 1'b1)) (A -=> X) = (0.121652, 0.0564179);
    (B => X) = (0.122379, 0.133269);
    if ((A == 1'b0)) (B +=> X) = (0.122379, 0.133269);
    if ((A == 1'b1)) (B -=> X) = (0.097892, 0.0508768);
  endspecify
endmodule
