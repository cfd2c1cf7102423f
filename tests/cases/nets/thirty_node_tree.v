// Written by tests/cases/nets/write_cases.py; edit the generator, not this file
module thirty_node_tree (in, out1, out2, out3);
  input in;
  output out1;
  output out2;
  output out3;
  wire tree;

  sky130_fd_sc_hd__inv_1 ud (.A(in), .Y(tree));
  sky130_fd_sc_hd__inv_1 u1 (.A(tree), .Y(out1));
  sky130_fd_sc_hd__inv_1 u2 (.A(tree), .Y(out2));
  sky130_fd_sc_hd__inv_1 u3 (.A(tree), .Y(out3));
endmodule
