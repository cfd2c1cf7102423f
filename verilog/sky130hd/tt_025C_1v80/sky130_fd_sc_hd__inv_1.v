// Written by ivory-span verilog from ivory_sky130hd_tt_025C_1v80; edit the generator, not this file
// Kit sky130hd, corner tt_025C_1v80
// Delays in ns are cell_rise and cell_fall at input transition 0.0230506 ns and load 0.000917585 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A -=> Y) = (0.0263414, 0.0160055);
  endspecify
endmodule
