// Written by ivory-span verilog from ivory_sky130hd_ff_n40C_1v95; edit the generator, not this file
// Kit sky130hd, corner ff_n40C_1v95
// Delays in ns are cell_rise and cell_fall at input transition 0.0230506 ns and load 0.000940285 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__nand2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = (~A | ~B);

  specify
    (A -=> Y) = (0.0253067, 0.0162562);
    (B -=> Y) = (0.0332027, 0.0184942);
  endspecify
endmodule
