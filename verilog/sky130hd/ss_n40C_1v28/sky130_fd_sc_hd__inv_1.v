// Written by ivory-span verilog from ivory_sky130hd_ss_n40C_1v28; edit the generator, not this file
// Kit sky130hd, corner ss_n40C_1v28
// Delays in ns are cell_rise and cell_fall at input transition 0.0281727 ns and load 0.00124608 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A -=> Y) = (0.137697, 0.0334123);
  endspecify
endmodule
