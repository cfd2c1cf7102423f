// Written by ivory-span verilog from ivory_sky130hd_tt_025C_1v20; edit the generator, not this file
// Kit sky130hd, corner tt_025C_1v20
// Delays in ns are cell_rise and cell_fall at input transition 0.0288723 ns and load 0.00113573 pF, the second index_1 and index_2 point of every table
`timescale 1ns/1ps

module sky130_fd_sc_hd__mux2i_1 (A0, A1, S, Y);
  input A0;
  input A1;
  input S;
  output Y;

  assign Y = ((S & ~A1) | (~A0 & ~S));

  specify
    (A0 -=> Y) = (0.264726, 0.06725);
    if ((A1 == 1'b0 && S == 1'b0)) (A0 -=> Y) = (0.203446, 0.06725);
    if ((A1 == 1'b1 && S == 1'b0)) (A0 -=> Y) = (0.264726, 0.0570864);
    (A1 -=> Y) = (0.264764, 0.0677416);
    if ((A0 == 1'b0 && S == 1'b1)) (A1 -=> Y) = (0.202798, 0.0677416);
    if ((A0 == 1'b1 && S == 1'b1)) (A1 -=> Y) = (0.264764, 0.0576089);
    (S => Y) = (0.330492, 0.198349);
    if ((A0 == 1'b0 && A1 == 1'b1)) (S -=> Y) = (0.285305, 0.0737485);
    if ((A0 == 1'b1 && A1 == 1'b0)) (S +=> Y) = (0.330492, 0.198349);
  endspecify
endmodule
