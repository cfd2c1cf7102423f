// Written by ivory-span verilog from ivory_sky130hd_tt_025C_1v20; edit the generator, not this file
// Kit sky130hd, corner tt_025C_1v20
// Delays in ns are cell_rise and cell_fall at input transition 0.0288723 ns and load 0.00126022 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__a21oi_2 (A1, A2, B1, Y);
  input A1;
  input A2;
  input B1;
  output Y;

  assign Y = ((~A1 & ~B1) | (~A2 & ~B1));

  specify
    (A1 -=> Y) = (0.190961, 0.0554522);
    (A2 -=> Y) = (0.244899, 0.0625153);
    (B1 -=> Y) = (0.207882, 0.0316506);
    if ((A1 == 1'b0 && A2 == 1'b0)) (B1 -=> Y) = (0.109646, 0.0314237);
    if ((A1 == 1'b0 && A2 == 1'b1)) (B1 -=> Y) = (0.146808, 0.0315462);
    if ((A1 == 1'b1 && A2 == 1'b0)) (B1 -=> Y) = (0.207882, 0.0316506);
  endspecify
endmodule
