// Written by tests/cases/design/write_design.py; edit the generator, not this file
module ivory_design (in, nand_b, nand_c, xor_b, mux_a1, mux_s, g1, g2, y_nand, y_xor, y_aoi);
  input in;
  input nand_b;
  input nand_c;
  input xor_b;
  input mux_a1;
  input mux_s;
  input g1;
  input g2;
  output y_nand;
  output y_xor;
  output y_aoi;
  wire fan;
  wire mux_out;
  wire glue;

  assign glue = ~(g1 & g2);

  sky130_fd_sc_hd__buf_8 u_buf (.A(in), .X(fan));
  sky130_fd_sc_hd__nand3_4 u_nand3 (.A(fan), .B(nand_b), .C(nand_c), .Y(y_nand));
  sky130_fd_sc_hd__xor2_1 u_xor (.A(fan), .B(xor_b), .X(y_xor));
  sky130_fd_sc_hd__mux2i_1 u_mux (.A0(fan), .A1(mux_a1), .S(mux_s), .Y(mux_out));
  sky130_fd_sc_hd__a21oi_2 u_aoi (.A1(y_nand), .A2(glue), .B1(mux_out), .Y(y_aoi));
endmodule
