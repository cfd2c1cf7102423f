// Written by tests/cases/nets/write_cases.py; edit the generator, not this file
module mesh_32x32_0p1 (in, out1, out2, out3);
  input in;
  output out1;
  output out2;
  output out3;
  wire mesh;

  sky130_fd_sc_hd__inv_1 ud (.A(in), .Y(mesh));
  sky130_fd_sc_hd__inv_1 u1 (.A(mesh), .Y(out1));
  sky130_fd_sc_hd__inv_1 u2 (.A(mesh), .Y(out2));
  sky130_fd_sc_hd__inv_1 u3 (.A(mesh), .Y(out3));
endmodule
