// Written by tests/cases/nets/write_cases.py; edit the generator, not this file
module bus_3 (in0, in1, in2, out0_1, out0_2, out1_1, out2_1, out2_2);
  input in0;
  input in1;
  input in2;
  output out0_1;
  output out0_2;
  output out1_1;
  output out2_1;
  output out2_2;
  wire bit0;
  wire bit1;
  wire bit2;

  sky130_fd_sc_hd__inv_1 ud0 (.A(in0), .Y(bit0));
  sky130_fd_sc_hd__inv_1 u0_1 (.A(bit0), .Y(out0_1));
  sky130_fd_sc_hd__inv_1 u0_2 (.A(bit0), .Y(out0_2));
  sky130_fd_sc_hd__inv_1 ud1 (.A(in1), .Y(bit1));
  sky130_fd_sc_hd__inv_1 u1_1 (.A(bit1), .Y(out1_1));
  sky130_fd_sc_hd__inv_1 ud2 (.A(in2), .Y(bit2));
  sky130_fd_sc_hd__inv_1 u2_1 (.A(bit2), .Y(out2_1));
  sky130_fd_sc_hd__inv_1 u2_2 (.A(bit2), .Y(out2_2));
endmodule
