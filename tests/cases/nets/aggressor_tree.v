// Written by tests/cases/nets/write_cases.py; edit the generator, not this file
module aggressor_tree (in, ina, out1, out2, out3, outa1);
  input in;
  input ina;
  output out1;
  output out2;
  output out3;
  output outa1;
  wire victim;
  wire aggressor;

  sky130_fd_sc_hd__inv_1 ud (.A(in), .Y(victim));
  sky130_fd_sc_hd__inv_1 u1 (.A(victim), .Y(out1));
  sky130_fd_sc_hd__inv_1 u2 (.A(victim), .Y(out2));
  sky130_fd_sc_hd__inv_1 u3 (.A(victim), .Y(out3));
  sky130_fd_sc_hd__inv_1 ua (.A(ina), .Y(aggressor));
  sky130_fd_sc_hd__inv_1 ua1 (.A(aggressor), .Y(outa1));
endmodule
