// Written by ivory-span verilog from ivory_sky130hd_ss_n40C_1v28; edit the generator, not this file
// Kit sky130hd, corner ss_n40C_1v28
// Delays in ns are cell_rise and cell_fall at input transition 0.0281727 ns and load 0.000960884 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__mux2i_1 (A0, A1, S, Y);
  input A0;
  input A1;
  input S;
  output Y;

  assign Y = ((S & ~A1) | (~A0 & ~S));

  specify
    (A0 -=> Y) = (0.481823, 0.0580828);
    if ((A1 == 1'b0 && S == 1'b0)) (A0 -=> Y) = (0.360784, 0.0580828);
    if ((A1 == 1'b1 && S == 1'b0)) (A0 -=> Y) = (0.481823, 0.052103);
    (A1 -=> Y) = (0.482038, 0.0586024);
    if ((A0 == 1'b0 && S == 1'b1)) (A1 -=> Y) = (0.359801, 0.0586024);
    if ((A0 == 1'b1 && S == 1'b1)) (A1 -=> Y) = (0.482038, 0.0525803);
    (S => Y) = (0.55771, 0.280023);
    if ((A0 == 1'b0 && A1 == 1'b1)) (S -=> Y) = (0.501459, 0.0645223);
    if ((A0 == 1'b1 && A1 == 1'b0)) (S +=> Y) = (0.55771, 0.280023);
  endspecify
endmodule
