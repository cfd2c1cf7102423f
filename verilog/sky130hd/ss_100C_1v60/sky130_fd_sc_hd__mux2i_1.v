// Written by ivory-span verilog from ivory_sky130hd_ss_100C_1v60; edit the generator, not this file
// Kit sky130hd, corner ss_100C_1v60
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sky130_fd_sc_hd__mux2i_1 (A0, A1, S, Y);
  input A0;
  input A1;
  input S;
  output Y;

  assign Y = ((S & ~A1) | (~A0 & ~S));

  specify
    (A0 -=> Y) = (0.09598, 0.0482528);  // 0.0281727 ns, 0.000695733 pF
    if ((A1 == 1'b0 && S == 1'b0)) (A0 -=> Y) = (0.0690003, 0.0482528);  // 0.0281727 ns, 0.000695733 pF
    if ((A1 == 1'b1 && S == 1'b0)) (A0 -=> Y) = (0.09598, 0.0367949);  // 0.0281727 ns, 0.000695733 pF
    (A1 -=> Y) = (0.100589, 0.0504485);  // 0.0281727 ns, 0.000891465 pF
    if ((A0 == 1'b0 && S == 1'b1)) (A1 -=> Y) = (0.0736815, 0.0504485);  // 0.0281727 ns, 0.000891465 pF
    if ((A0 == 1'b1 && S == 1'b1)) (A1 -=> Y) = (0.100589, 0.0389516);  // 0.0281727 ns, 0.000891465 pF
    (S => Y) = (0.15017, 0.108929);  // 0.0281727 ns, 0.00128293 pF
    if ((A0 == 1'b0 && A1 == 1'b1)) (S -=> Y) = (0.12332, 0.0582784);  // 0.0281727 ns, 0.00128293 pF
    if ((A0 == 1'b1 && A1 == 1'b0)) (S +=> Y) = (0.15017, 0.108929);  // 0.0281727 ns, 0.00128293 pF
  endspecify
endmodule
