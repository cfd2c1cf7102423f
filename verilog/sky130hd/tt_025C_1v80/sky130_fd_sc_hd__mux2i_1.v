// Written by ivory-span verilog from ivory_sky130hd_tt_025C_1v80; edit the generator, not this file
// Kit sky130hd, corner tt_025C_1v80
// Delays in ns are cell_rise and cell_fall at the second index_1 and index_2 point of each table, whose input transition and load follow each path
`timescale 1ns/1ps

module sky130_fd_sc_hd__mux2i_1 (A0, A1, S, Y);
  input A0;
  input A1;
  input S;
  output Y;

  assign Y = ((S & ~A1) | (~A0 & ~S));

  specify
    (A0 -=> Y) = (0.0734986, 0.0330922);  // 0.0230506 ns, 0.00113573 pF
    if ((A1 == 1'b0 && S == 1'b0)) (A0 -=> Y) = (0.0543399, 0.0330922);  // 0.0230506 ns, 0.00113573 pF
    if ((A1 == 1'b1 && S == 1'b0)) (A0 -=> Y) = (0.0734986, 0.0262927);  // 0.0230506 ns, 0.00113573 pF
    (A1 -=> Y) = (0.0681348, 0.0311967);  // 0.0230506 ns, 0.000817865 pF
    if ((A0 == 1'b0 && S == 1'b1)) (A1 -=> Y) = (0.0488252, 0.0311967);  // 0.0230506 ns, 0.000817865 pF
    if ((A0 == 1'b1 && S == 1'b1)) (A1 -=> Y) = (0.0681348, 0.0244403);  // 0.0230506 ns, 0.000817865 pF
    (S => Y) = (0.0994553, 0.0713014);  // 0.0230506 ns, 0.00113573 pF
    if ((A0 == 1'b0 && A1 == 1'b1)) (S -=> Y) = (0.083303, 0.0351937);  // 0.0230506 ns, 0.00113573 pF
    if ((A0 == 1'b1 && A1 == 1'b0)) (S +=> Y) = (0.0994553, 0.0713014);  // 0.0230506 ns, 0.00113573 pF
  endspecify
endmodule
