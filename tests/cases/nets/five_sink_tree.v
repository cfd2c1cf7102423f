// Written by tests/cases/nets/write_cases.py; edit the generator, not this file
module five_sink_tree (in, out1, out2, out3, out4, out5);
  input in;
  output out1;
  output out2;
  output out3;
  output out4;
  output out5;
  wire tree;

  sky130_fd_sc_hd__inv_1 ud (.A(in), .Y(tree));
  sky130_fd_sc_hd__inv_1 u1 (.A(tree), .Y(out1));
  sky130_fd_sc_hd__inv_1 u2 (.A(tree), .Y(out2));
  sky130_fd_sc_hd__inv_1 u3 (.A(tree), .Y(out3));
  sky130_fd_sc_hd__inv_1 u4 (.A(tree), .Y(out4));
  sky130_fd_sc_hd__inv_1 u5 (.A(tree), .Y(out5));
endmodule
