// Written by ivory-span verilog from ivory_sky130hd_ff_n40C_1v95; edit the generator, not this file
// Kit sky130hd, corner ff_n40C_1v95
// Delays in ns are cell_rise and cell_fall at input transition 0.0230506 ns and load 0.00164753 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__nand3_4 (A, B, C, Y);
  input A;
  input B;
  input C;
  output Y;

  assign Y = (~A | ~B | ~C);

  specify
    (A -=> Y) = (0.023264, 0.0174313);
    (B -=> Y) = (0.0314898, 0.0216607);
    (C -=> Y) = (0.0375977, 0.0231864);
  endspecify
endmodule
