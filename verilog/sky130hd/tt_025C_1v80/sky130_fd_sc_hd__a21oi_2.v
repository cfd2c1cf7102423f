// Written by ivory-span verilog from ivory_sky130hd_tt_025C_1v80; edit the generator, not this file
// Kit sky130hd, corner tt_025C_1v80
// Delays in ns are cell_rise and cell_fall at input transition 0.0230506 ns and load 0.00126022 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__a21oi_2 (A1, A2, B1, Y);
  input A1;
  input A2;
  input B1;
  output Y;

  assign Y = ((~A1 & ~B1) | (~A2 & ~B1));

  specify
    (A1 -=> Y) = (0.0551142, 0.027589);
    (A2 -=> Y) = (0.0729072, 0.0306917);
    (B1 -=> Y) = (0.0587827, 0.0165791);
    if ((A1 == 1'b0 && A2 == 1'b0)) (B1 -=> Y) = (0.0327662, 0.0161114);
    if ((A1 == 1'b0 && A2 == 1'b1)) (B1 -=> Y) = (0.039484, 0.0163552);
    if ((A1 == 1'b1 && A2 == 1'b0)) (B1 -=> Y) = (0.0587827, 0.0165791);
  endspecify
endmodule
