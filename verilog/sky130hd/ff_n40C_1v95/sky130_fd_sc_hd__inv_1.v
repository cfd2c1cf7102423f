// Written by ivory-span verilog from ivory_sky130hd_ff_n40C_1v95; edit the generator, not this file
// Kit sky130hd, corner ff_n40C_1v95
// Delays in ns are cell_rise and cell_fall at input transition 0.0230506 ns and load 0.00139628 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A -=> Y) = (0.0266844, 0.0131476);
  endspecify
endmodule
