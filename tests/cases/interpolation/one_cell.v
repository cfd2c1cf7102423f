// One-cell netlist for the interpolation case
module one_cell (a, y);
  input a;
  output y;
  table_inv u1 (.A(a), .Y(y));
endmodule
