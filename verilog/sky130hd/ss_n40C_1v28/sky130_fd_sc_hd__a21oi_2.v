// Written by ivory-span verilog from ivory_sky130hd_ss_n40C_1v28; edit the generator, not this file
// Kit sky130hd, corner ss_n40C_1v28
// Delays in ns are cell_rise and cell_fall at input transition 0.0281727 ns and load 0.0010839 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__a21oi_2 (A1, A2, B1, Y);
  input A1;
  input A2;
  input B1;
  output Y;

  assign Y = ((~A1 & ~B1) | (~A2 & ~B1));

  specify
    (A1 -=> Y) = (0.324262, 0.0480916);
    (A2 -=> Y) = (0.431231, 0.054554);
    (B1 -=> Y) = (0.383124, 0.0304976);
    if ((A1 == 1'b0 && A2 == 1'b0)) (B1 -=> Y) = (0.190131, 0.0304135);
    if ((A1 == 1'b0 && A2 == 1'b1)) (B1 -=> Y) = (0.263184, 0.0304637);
    if ((A1 == 1'b1 && A2 == 1'b0)) (B1 -=> Y) = (0.383124, 0.0304976);
  endspecify
endmodule
