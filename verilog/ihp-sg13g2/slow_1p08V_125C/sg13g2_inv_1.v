// Written by ivory-span verilog from ivory_ihp_sg13g2_slow_1p08V_125C; edit the generator, not this file
// Kit ihp-sg13g2, corner slow_1p08V_125C
// Delays in ns are cell_rise and cell_fall at input transition 0.0381 ns and load 0.0024 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sg13g2_inv_1 (A, Y);
  input A;
  output Y;

  assign Y = ~A;

  specify
    (A -=> Y) = (0.041547, 0.0390604);
  endspecify
endmodule
