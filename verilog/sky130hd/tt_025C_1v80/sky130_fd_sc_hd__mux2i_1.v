// Written by ivory-span verilog from ivory_sky130hd_tt_025C_1v80; edit the generator, not this file
// Kit sky130hd, corner tt_025C_1v80
// Delays in ns are cell_rise and cell_fall at input transition 0.0230506 ns and load 0.00113573 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__mux2i_1 (A0, A1, S, Y);
  input A0;
  input A1;
  input S;
  output Y;

  assign Y = ((S & ~A1) | (~A0 & ~S));

  specify
    (A0 -=> Y) = (0.0734986, 0.0330922);
    if ((A1 == 1'b0 && S == 1'b0)) (A0 -=> Y) = (0.0543399, 0.0330922);
    if ((A1 == 1'b1 && S == 1'b0)) (A0 -=> Y) = (0.0734986, 0.0262927);
    (A1 -=> Y) = (0.0734278, 0.0331804);
    if ((A0 == 1'b0 && S == 1'b1)) (A1 -=> Y) = (0.0542217, 0.0331804);
    if ((A0 == 1'b1 && S == 1'b1)) (A1 -=> Y) = (0.0734278, 0.0263663);
    (S => Y) = (0.0994553, 0.0713014);
    if ((A0 == 1'b0 && A1 == 1'b1)) (S -=> Y) = (0.083303, 0.0351937);
    if ((A0 == 1'b1 && A1 == 1'b0)) (S +=> Y) = (0.0994553, 0.0713014);
  endspecify
endmodule
