// Case: a Yosys gate left as an expression
module yosys_gate (clk, rst_n, a, y, z);
  input clk, rst_n, a;
  output y, z;
  wire one, a_n, d, q;
  TIEHI tie (.Y(one));
  INV_S1 inv (.A(a), .Y(a_n));
  NAND2_S1 nand2 (.A(a_n), .B(one), .Y(d));
  DFFR_S1 flop (.CLK(clk), .D(d), .RN(rst_n), .Q(q));
  DFFR_N1 start (.CLK(clk), .D(one), .RN(rst_n), .Q(y));
  assign z = q & a;
endmodule
