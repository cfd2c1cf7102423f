// Written by ivory-span verilog from ivory_sky130hd_ff_n40C_1v95; edit the generator, not this file
// Kit sky130hd, corner ff_n40C_1v95
// Delays in ns are cell_rise and cell_fall at input transition 0.0230506 ns and load 0.00132718 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__a21oi_2 (A1, A2, B1, Y);
  input A1;
  input A2;
  input B1;
  output Y;

  assign Y = ((~A1 & ~B1) | (~A2 & ~B1));

  specify
    (A1 -=> Y) = (0.0460241, 0.0197499);
    (A2 -=> Y) = (0.0612176, 0.0215167);
    (B1 -=> Y) = (0.0486791, 0.0120177);
    if ((A1 == 1'b0 && A2 == 1'b0)) (B1 -=> Y) = (0.0278424, 0.0115175);
    if ((A1 == 1'b0 && A2 == 1'b1)) (B1 -=> Y) = (0.0327291, 0.0117589);
    if ((A1 == 1'b1 && A2 == 1'b0)) (B1 -=> Y) = (0.0486791, 0.0120177);
  endspecify
endmodule
