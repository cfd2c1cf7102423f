// Written by ivory-span verilog from ivory_ihp_sg13g2_typ_1p20V_25C; edit the generator, not this file
// Kit ihp-sg13g2, corner typ_1p20V_25C
// Delays in ns are cell_rise and cell_fall at input transition 0.0576 ns and load 0.0038 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sg13g2_xnor2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = ((A & B) | (~A & ~B));

  specify
    (A => Y) = (0.0977448, 0.100838);
    if ((B == 1'b0)) (A -=> Y) = (0.0858876, 0.0746519);
    if ((B == 1'b1)) (A +=> Y) = (0.0977448, 0.100838);
    (B => Y) = (0.0912479, 0.0960157);
    if ((A == 1'b0)) (B -=> Y) = (0.0785224, 0.0671699);
    if ((A == 1'b1)) (B +=> Y) = (0.0912479, 0.0960157);
  endspecify
endmodule
