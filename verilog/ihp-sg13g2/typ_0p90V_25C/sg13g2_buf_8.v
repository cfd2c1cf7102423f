// Written by ivory-span verilog from ivory_ihp_sg13g2_typ_0p90V_25C; edit the generator, not this file
// Kit ihp-sg13g2, corner typ_0p90V_25C
// Delays in ns are cell_rise and cell_fall at input transition 0.125017 ns and load 0.024275 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sg13g2_buf_8 (A, X);
  input A;
  output X;

  assign X = A;

  specify
    (A +=> X) = (0.162136, 0.172859);
  endspecify
endmodule
