// Written by ivory-span verilog from ivory_sky130hd_ss_100C_1v60; edit the generator, not this file
// Kit sky130hd, corner ss_100C_1v60
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sky130_fd_sc_hd__a21oi_2 (A1, A2, B1, Y);
  input A1;
  input A2;
  input B1;
  output Y;

  assign Y = ((~A1 & ~B1) | (~A2 & ~B1));

  specify
    (A1 -=> Y) = (0.0820244, 0.0448863);  // 0.0281727 ns, 0.00142623 pF
    (A2 -=> Y) = (0.106319, 0.0504143);  // 0.0281727 ns, 0.00142623 pF
    (B1 -=> Y) = (0.0811795, 0.0235764);  // 0.0281727 ns, 0.000963115 pF
    if ((A1 == 1'b0 && A2 == 1'b0)) (B1 -=> Y) = (0.0443746, 0.023074);  // 0.0281727 ns, 0.000963115 pF
    if ((A1 == 1'b0 && A2 == 1'b1)) (B1 -=> Y) = (0.0540107, 0.0233326);  // 0.0281727 ns, 0.000963115 pF
    if ((A1 == 1'b1 && A2 == 1'b0)) (B1 -=> Y) = (0.0811795, 0.0235764);  // 0.0281727 ns, 0.000963115 pF
  endspecify
endmodule
